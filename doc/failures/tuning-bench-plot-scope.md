# Tuning bench compared every point with zero

The tuning bench kept the previous frequency of its sweep in a vector made before the first analysis. Every tran starts
a new plot, and a vector that the current plot does not hold is read from the constant plot, so each point was compared
with the first value, 0, and monotonic was 1 whatever the sweep did. A centre figure taken the same way was missing.

The bench now carries the previous frequency, the flag and the centre in shell variables (`set`), which every plot
shares. The headroom and supply benches do the same for values that cross an analysis.
