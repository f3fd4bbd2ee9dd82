* toy bias: noiseless resistors on the IB pins
.subckt pqm_bias VDD VSS IB_GM IB_LO IB_IFI IB_IFQ
R1 IB_GM VSS 10k noisy=0
R2 IB_LO VSS 10k noisy=0
R3 IB_IFI VSS 10k noisy=0
R4 IB_IFQ VSS 10k noisy=0
.ends pqm_bias
