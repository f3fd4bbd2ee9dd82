* toy coil for the known-answer check of the noise bench: 1 mohm, noisy (about 1e-5 of the source)
.subckt pqm_coil P N L=10n
R1 P N 1m
.ends pqm_coil
