* Block run with the LO running: the core's output current for each test current at the Gm's
* drains, one test at a time, each at the frequency where the model uses it (M4), the Gm
* biased on XP/XN with its gates quiet (its output impedance shares every test current, M2).
* The four mixer outputs are held at their LO-averaged levels by DC sources (from the
* averaged run of the same sample): the current that each takes, i(VHxx), is the current that
* the core drives into that output when it is shorted for signals, which the averaged run's transfers M carry to the IF outputs in either range. The
* IF amplifiers are not in this run (pqm_top's last instances: every other device keeps its
* draw); their bias outputs are held at the averaged run's levels.
* Tests (drawn from the node, as a drain current is; model/blockruns.py writes the times):
*   conv: differential, +i from XP and -i from XN, at f_LO + f_IF
*   dd:   differential, at f_IF
*   cd:   common mode, +i from both, at f_IF
* Each test is on for its own slot; its window is the slot's last 200 ns (one f_IF period,
* a whole number of LO periods), or 400 ns for a test read at 7.5 or 12.5 MHz (whole
* periods of those too), after 10 ns (30 ns for the first, from the operating point).
@@blocks@@
@@extra@@
VHIP ip 0 dc @@v_ip@@
VHIN in 0 dc @@v_in@@
VHQP qp 0 dc @@v_qp@@
VHQN qn 0 dc @@v_qn@@
VBII ib_ifi 0 dc @@v_ib_ifi@@
VBIQ ib_ifq 0 dc @@v_ib_ifq@@
.param pi = 3.14159265358979
@@tests@@
.ic v(xlo.lqn)=0.9
.save i(vhip) i(vhin) i(vhqp) i(vhqn) v(loip) v(loin) v(loqp) v(loqn) v(ib_gm) v(ib_lo)
.control
set num_threads=1
@@alters@@
op
let sib_gm = v(ib_gm)
let sib_lo = v(ib_lo)
echo "mb static_ib_gm $&sib_gm"
echo "mb static_ib_lo $&sib_lo"
tran 50p @@tstop@@ 0 25p
let jip = i(vhip)
let jin = i(vhin)
let jqp = i(vhqp)
let jqn = i(vhqn)
wrdata @@prefix@@_tran.txt jip jin jqp jqn
echo "mb done 1"
.endc
.end
