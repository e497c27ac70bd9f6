# The model's ring table missed the centre by 11 MHz

The first characterisation ran the ring at six control currents spread evenly between the ends of the OTA's range and
joined them with straight lines. At typical (`signoff sim signoff/azolock.toml model`, 2026-12-24) fp = fn then gave
794.6 MHz, where the tuning bench gives 806 MHz and the transistor release locks at fp - fn = -2 mV. Started from the
release run's state, the model pulled the frequency up where the transistors pull it down, and missed the transistor
run by 64 MHz. The ring's frequency is concave in its current, so straight lines between points 31 uA apart fall about
4 MHz short in the middle, and a 40% step down had not settled in 15 ns.

A second cut with points dense around the centre reached 805.6 MHz at the centre, but the ring did not run at the
lowest current (11.9 uA, 121 MHz) for long enough to give five edges in its 30 ns window.

Fix: the ring runs at 1.0, 1.05, 1.12 and 1.25 times the centre current, then at 0.95, 0.88, 0.75 and 0.5, each held
45 ns (80 ns after the step down) and measured over its last 30 ns in two halves, which the bench prints. A monotone
cubic joins the points, straight beyond them, and the frequency is kept above 1 MHz below the lowest point.
