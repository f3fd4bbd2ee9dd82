* pqm_polecap: the mixer's output pole. C across the pair sets
* f_p = 1 / (2 pi (RL par R1) 2 C): RL par R1 = 250 par 2500 = 227 ohm, f_p 15 MHz
* -> C = 23.4 pF (design-review R10). The differential cap is split in two halves with
* opposite plates so that each side carries the same bottom-plate parasitic.
.subckt pqm_polecap P N VSS
* 2 x 11.7 pF: MIM 2 fF/um^2, 76.5 x 76.5 um each.
XCA P N sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5
XCB N P sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5
* Common-mode caps to VSS, 1 pF a side (22 x 22 um, bottom plate on VSS): they take the
* 2 f_LO common-mode ripple of the quads off the IF amplifier's inputs.
XCPS P VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCNS N VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends pqm_polecap
