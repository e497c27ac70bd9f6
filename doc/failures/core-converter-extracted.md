# The extracted converters stopped toggling, then split ph(k) from ph(k+6)

In the first drawn converter the inverter pullups sat in the tail row and the pulldowns in the load row, about 40 um
apart, so bufp and bufn each carried about 15 fF of wire. With that wire the weak first pullup (0.4 um) could not lift
bufp past 0.67 V at 767 MHz, and ph0 stayed high from 112 uA of control current upward, so the phase bench counted no
edges. The four inverters were moved into a block of their own, pulldowns facing pullups across one channel, which
brought bufp and bufn down to about 5 to 7 fF. The pins then toggled fully at 767 MHz.

`signoff sim signoff/ring.toml phase --corner typ_1p20V_25C` on that core then gave 9.93 degrees, with every spacing
near 30 degrees except ph5 to ph6 (39.0) and ph11 to ph0 (20.4). The phn comparator of every converter was slower,
because its devices sat at the right of the rows while all jumpers sat at the left, so mirn carried 14.5 fF against
10.6 fF on mirp and bufn 7.5 fF against 4.5 fF. The comparators were then mirrored about the converter centre, rows and
jumpers alike.
