# Cascoded bias core was slow to start

After the cascodes were added, the bias core took 170 to 390 ns to reach 2% of its final current at the typical corner, against a limit of 200 ns.

The cascode gate biases are fed by copies of the core current, so they stay off while the core is off. The start-up kick moved pcore and ncore, but pcasc stayed near avdd and starved the PMOS side. The start-up leg also turned off while ncore was still near 0.3 V.

The leg now also pulls pcasc to avss, and its sense device is weaker (w=0.5u l=4u), so it stays on until ncore is close to its final level. The start-up time is now 65 to 156 ns over the three corners.
