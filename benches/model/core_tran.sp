* ---------------------------------------------------------------
* core_tran.sp: the model's runs with the LO running (model/blockruns.py fills it)
* ---------------------------------------------------------------
* Two uses, told apart by what the mixer outputs see:
* - the switching run: the four mixer outputs held at their LO-averaged levels by DC sources
*   (from the averaged run of the same sample), so that the current that each takes,
*   i(VHxx), is the core's short-circuit output current, which the averaged run's transfers
*   M carry to the IF outputs in either range. The IF amplifiers are left out (pqm_top's
*   last instances: every other device keeps its draw); their bias outputs are held at the
*   averaged run's levels. Tests at the Gm's drains, one at a time, each at the frequency
*   where the model uses it (drawn from the node, as a drain current is):
*     conv: differential, +i from XP and -i from XN, at f_LO + f_IF
*     dd:   differential, at f_IF
*     cd:   common mode, +i from both, at f_IF
*   each on for its own slot; its window is the slot's last 200 ns (one f_IF period, a whole
*   number of LO periods), or 400 ns for a test read at 7.5 or 12.5 MHz, after 10 ns (30 ns
*   for the first, from the operating point).
* - the front end's two-tone run: the mixer outputs free, on the IF amplifiers and the next
*   stage as in pqm_top, high range, two RF tones from the source; the mixer outputs'
*   voltages and the currents that the core gives them, i(VCxx), are written.
@@blocks@@
@@extra@@
@@outputs@@
.param pi = 3.14159265358979
@@tests@@
.ic v(xlo.lqn)=0.9
.save @@save@@ v(loip) v(loin) v(loqp) v(loqn) v(ib_gm) v(ib_lo)
.control
set num_threads=1
@@alters@@
op
let sib_gm = v(ib_gm)
let sib_lo = v(ib_lo)
echo "mb static_ib_gm $&sib_gm"
echo "mb static_ib_lo $&sib_lo"
tran 50p @@tstop@@ 0 25p
@@record@@
echo "mb done 1"
.endc
.end
