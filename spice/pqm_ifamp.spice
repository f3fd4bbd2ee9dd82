* pqm_ifamp: one IF amplifier (I or Q): pqm_ota closed by pqm_iffb.
* The OTA senses its output common mode at SNP/SNN, tied here to OUTP/OUTN (the stab bench
* breaks that tie with its probe). iffb's VGP (INP side, fed back from OUTP) goes to the
* OTA's inverting input INN, so the block is inverting: OUTP - OUTN = -(R2/R1)(INP - INN).
* Ports: VDD VSS INP INN OUTP OUTN HG IB.
.subckt pqm_ifamp VDD VSS INP INN OUTP OUTN HG IB
* the OTA: its inputs take the feedback network's VG nodes (VGP to INN, inverting), its sense pins tie to its outputs, HG switches its compensation
XOTA VDD VSS VGN VGP OUTP OUTN OUTP OUTN HG IB pqm_ota
* R1, R2 and the range switch with its inverter
XFB VDD VSS INP INN VGP VGN OUTP OUTN HG pqm_iffb
.ends pqm_ifamp
