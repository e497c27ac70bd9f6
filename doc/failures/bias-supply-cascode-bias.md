# Control current still moves with avdd

After the cascode feeds were lengthened, pcasc was lowered and the OTA's floor was cascoded, a 30 mV avdd step still
moved the control current by 0.23% at typical in the supply bench, which is 62.6 MHz/V against a budget of 40 MHz/V
(57.9 MHz/V at the fast corner). The first build gave about 235 MHz/V. A DC sweep split the rest into about 33 MHz/V
from nflat and 21 MHz/V from the OTA at typical, and 82 and 22 MHz/V at the fast corner.

In the bias block pcasc follows avdd by only 0.95 at typical and 0.84 at the fast corner, because the NMOS device that
feeds its diode has its drain on pcasc and runs near the edge of saturation. The loads then see their Vsd change with
avdd. At the fast corner the core current is twice that at typical, so the cascode drops grow and the NMOS cascode of the
wide devices is left with 24 mV of margin. In the OTA the floor sink, cascoded from vcm, and the pair over its L=2u tails
remain.

This is still open. A cascode bias that does not scale with the constant-gm current, for example one fed from nflat
with its feed cascoded, is the next step.
