* toy OTA: ideal fully differential VCVS (gain 1e4 a side about 0.9 V); a 1 Gohm noisy
* resistor across the inputs (negligible) keeps the block's noise above zero
.subckt pqm_ota VDD VSS INP INN OUTP OUTN SNP SNN HG IB
VCM CM VSS 0.9
EOP OUTP CM INP INN 1e4
EON OUTN CM INN INP 1e4
RNI INP INN 1G
RIB IB VSS 10k noisy=0
.ends pqm_ota
