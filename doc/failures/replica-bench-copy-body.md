# Replica bench's own copy kept the old body connection

The replica bench breaks the loop in a copy of the replica cell and checks the copy's nbn against the real cell at each
control current. When the amplifier pair's bodies moved from its tail to avss (so that the drawn core needs no isolated
p-well), the copy kept the bodies on the tail. At fast_1p32V_100C and 16 uA the copy then sat 6.3 mV from the cell, over
the bench's 2 mV check, so no phase margin was printed and replica_phase_margin failed in the CI run of 2026-12-23. The
two ff crossings failed the same way.

The copy now has the same body connection. `signoff sim signoff/azolock.toml replica` then gave 71.7, 63.9 and 54.8
degrees at fast, typical and slow, and 73.3 and 74.4 degrees at the ff crossings.
