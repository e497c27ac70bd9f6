# Single-comparator converters gave a wide pin spread

One differential comparator per converter, with ph(k) and ph(k+6) both taken from its outputs, would let each ring node
drive only the next stage and one comparator input. Three forms were run against the first cut's 264 ps chain and
6.4 ps spread of the ph(k) delay over 20 mismatched instances at typical.

| Form | Chain (ps) | ph(k) and ph(k+6) delay spread (ps) |
|---|---|---|
| 8/0.2 PMOS pair, 60 uA, NMOS diode loads with a weaker cross-coupled pair, two inverters a side | 448 | 11.0 and 12.2 |
| each side's current mirrored onto a node against a PMOS source of half the tail | 37 and 15 without mismatch | 36 and 56 |
| crossed mirrors as in a symmetric OTA, 40 uA tail | no clean edge | over 40 |

The cross-coupled load is slow, because the load devices' gates sit on the comparator outputs. In the second form the
trip point is where a side's current equals the source's, not where the two sides are equal. Any difference between
the tail and twice the source moves the trip away from the crossing, to where the pair is steered and the current
changes slowly. In the third form, with 2/1 NMOS loads, the pair ran with 0.14 V across it,
in triode, because the diode loads and the PMOS mirrors needed more headroom than the 0.67 V tail node leaves on a 0.2 V
input common mode. Wider loads (5/0.5 and 3/0.3) did not give clean edges either, and the cause was not found. The first
cut's two comparators with swapped inputs are kept.
