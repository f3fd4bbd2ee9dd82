* toy bias: noiseless resistors on the IB pins, and on IB_LO the 98 uA that the real
* divider's diode expects (the noise deck measures the LO levels from the real LO path)
.subckt pqm_bias VDD VSS IB_GM IB_LO IB_IFI IB_IFQ
R1 IB_GM VSS 10k noisy=0
I2 VDD IB_LO dc 98u
R3 IB_IFI VSS 10k noisy=0
R4 IB_IFQ VSS 10k noisy=0
.ends pqm_bias
