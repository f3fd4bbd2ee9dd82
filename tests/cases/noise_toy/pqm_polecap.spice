* toy pole capacitor: ideal, noiseless
.subckt pqm_polecap P N VSS
C1 P N 23.4p
C2 P VSS 1p
C3 N VSS 1p
.ends pqm_polecap
