* toy feedback: noiseless R1 = 2.5 kohm, R2 = 15.8 kohm
.subckt pqm_iffb VDD VSS INP INN VGP VGN OUTP OUTN HG
R1P INP VGP 2.5k noisy=0
R1N INN VGN 2.5k noisy=0
R2P VGP OUTP 15.8k noisy=0
R2N VGN OUTN 15.8k noisy=0
.ends pqm_iffb
