# Tuning bench too short for the -0.3 V point at ff with wcs passives

The tuning bench's lower run stopped at 270 ns, so the -0.3 V point, measured over 4 periods from 240 ns, needed the
ring above about 165 MHz. At ff with wcs passives, 1.32 V, 100 C, the ring runs at 130 MHz there (ph0 counted by hand
in the run's trace), only two or three rising edges fell in the window, and the bench reported 0 MHz and monotonic 0
(`signoff sim bench/crossings.toml tuning`, 2026-12-26). The ring was running; the window was too short.

The lower run now stops at 290 ns, which holds 5 rising edges from 240 ns down to 100 MHz. The deck is otherwise
unchanged.
