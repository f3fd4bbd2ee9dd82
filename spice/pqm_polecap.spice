* pqm_polecap: the mixer's output pole. C across the pair sets
* f_p = 1 / (2 pi (RL par R1) 2 C): RL par R1 = 320 par 2500 = 284 ohm, f_p 15 MHz
* -> C = 18.7 pF (design-review R10; RL raised for F2). The differential cap is split in two halves with
* opposite plates so that each side carries the same bottom-plate parasitic.
.subckt pqm_polecap P N VSS
* 2 x 9.36 pF: MIM 2 fF/um^2, 68.4 x 68.4 um each.
XCA P N sky130_fd_pr__cap_mim_m3_1 w=68.4 l=68.4
XCB N P sky130_fd_pr__cap_mim_m3_1 w=68.4 l=68.4
* Common-mode caps to VSS, 1 pF a side (22 x 22 um, bottom plate on VSS): they take the
* 2 f_LO common-mode ripple of the quads off the IF amplifier's inputs.
XCPS P VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCNS N VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends pqm_polecap
