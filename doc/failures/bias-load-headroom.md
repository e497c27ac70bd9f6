# Bias core loads left in triode

After the cascode-gate feeds were cascoded, nbias still moved 0.2% per 30 mV of avdd at typical and 0.49% at ss, 1.08 V, 0 C. The PMOS loads of the core (Mcoreload and its copies) had only 0.18 V (typical) and 0.12 V (ss) across them, because pcasc sits one diode drop below avdd and the cascode above the loads adds only its own Vsg. In that region a millivolt of error in pcasc moves the core current.

A lower pcasc (a w=1u l=3u diode) cut the nbias step to 0.11% at typical and 0.18% at ss, but it also lifted the core current from about 10 uA to 12 uA, because the core had been centred with the loads in triode. The diode was put back to w=1u l=2u. The fix is to lower pcasc and re-centre the core current with the degeneration resistor (Rdegen) in the same change, then re-run the startup, pump and cmfb benches.
