# The release run on the extracted core nears its time limit

The extracted core carries about 720 capacitors and every device finger as its own transistor, so the 500 ns release
run of the whole macro, which took 35.8 minutes of one core on the wire-loaded schematic, was still running after
52 minutes at typical in the first CI run on the extracted core (2026-12-23), against the bench's limit of 60 minutes.
Not fixed yet. The remedies are a shorter window for the model corners, a coarser maximum step outside the lock
window, or merging the parallel dummies of the extraction before simulation.
