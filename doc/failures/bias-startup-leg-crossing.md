# Start-up leg not fully off at ss, 0 C, 1.32 V

At the crossing ss, 0 C with avdd at 1.32 V, the start node settled at 0.39 V instead of near 0 V. This partly turns on the device that pulls pcasc low, and vcm ends about 7 mV high (0.638 V).

The sense device (w=0.5u l=4u) is too weak at ss and 0 C to hold the start node low against the pull-up when avdd is high.

With a stronger sense device (l=2u) and a weaker pull-up (l=12u), the node settled at 0.04 V. However, start-up at the slow corner then took 246 ns, which is over the 200 ns limit. The faster version is kept for now. A proper fix is a pull-up that shuts off once the core runs, for example one fed from a copy of the core current.
