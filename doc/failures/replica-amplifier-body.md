# The replica amplifier's pair could not be drawn with its bodies on its tail

The replica schematic tied the bodies of the nbn amplifier's NMOS pair (mampsense and mampref) to their common source, amptail. The drawn core has every NMOS in the one p-substrate on avss, so Magic extracted those bodies on avss and LVS found amptail with no body terminals. A body on amptail would need an isolated p-well, which the sg13_lv devices of the kit do not offer.

The pair's bodies were moved to avss in the schematic. The pair runs in weak inversion with amptail a little above avss, so the body effect barely moves it. `signoff sim signoff/azolock.toml replica startup` at typ_1p20V_25C and slow_1p08V_0C then gave a replica phase margin of 55.5 degrees and a replica start-up of 175.7 ns at the slow corner, against 55.5 degrees and 174.7 ns before.
