# The release run on the extracted core nears its time limit

The extracted core carries about 720 capacitors and every device finger as its own transistor, so the 500 ns release
run of the whole macro, which took 35.8 minutes of one core on the wire-loaded schematic, was still running after
52 minutes at typical in the first CI run on the extracted core (2026-12-23), against the bench's limit of 60 minutes.
Not fixed yet. The remedies are a shorter window for the model corners, a coarser maximum step outside the lock
window, or merging the parallel dummies of the extraction before simulation.

With the converter of 2026-12-24 (more fingers and four more devices per converter) the bench's maximum step was
raised from 5 to 20 ps (`tran 5p 520n 0 20p`): the ring's edges still take several steps each, and the typical run
took 49 minutes of wall time on a machine running six other benches (53,318 time points), with 0.098% lock error
(`signoff sim signoff/azolock.toml release --corner typ_1p20V_25C`, 2026-12-24). The bench's limit is 75 minutes, so
that a loaded machine does not cut a run that is near its end.
