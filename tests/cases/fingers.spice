* A small extracted netlist written for tests/test_merge_fingers.py: one switch as three
* fingers (the middle one drawn the other way round), a shorted dummy transistor, a
* shorted dummy resistor, a resistor unit, two capacitors, and a continuation line.
.subckt core VDD VSS D S G
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=10 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=4 ps=40 w=10 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8 ad=5 pd=50
+ as=6 ps=60 w=10 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15
X4 VDD D VSS sky130_fd_pr__res_high_po_5p73 l=21.5
X5 VDD VDD VSS sky130_fd_pr__res_high_po_5p73 l=21.5
Cw0 D S 1e-15
Cw1 G VSS 2e-15
.ends core
