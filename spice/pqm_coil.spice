* pqm_coil: lumped gate or degeneration coil with a Q of 10 at 880 MHz.
* The kit has no inductor model; the coils sit outside the drawn core and are the IP's
* only ideal elements (specification, section 1). Series R = 2 pi 880 MHz L / 10.
.subckt pqm_coil P N L=10n
L1 P M {L}
R1 M N {2*3.14159265*880e6*L/10}
.ends pqm_coil
