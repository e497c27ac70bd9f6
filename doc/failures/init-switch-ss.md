# Pre-charge switches barely conducted near vcm at ss

The first filter had one vcm buffer and a transmission gate from its output to each of fp, fn and the two C1 plates. At ss, 1.08 V, 0 C the filter nodes were still 30 mV below vcm after 60 ns of init.

Near 0.6 V on a 1.08 V supply both halves of a transmission gate are close to threshold (the NMOS has 0.48 V of gate drive less its body effect, the PMOS 0.6 V), so even 24 um wide gates stayed at several kohm.

The switches were removed. Each filter node is now the output of its own follower leg (a PMOS mirror output and a diode-connected NMOS on the shared tail), and the legs are turned off by parking the mirror gate and the tail at avdd outside init. The leg currents follow the node capacitance. The tail was widened to 20 nbias units because at ss it runs with only about 0.15 V across it.
