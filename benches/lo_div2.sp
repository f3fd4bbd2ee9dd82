* lo_div2: the LO path alone (pqm_lo_div2) from .op, divider started by .ic
* Stimulus: the bench clock (benches/inc/clock.spice: 1.76 GHz, 0.6 V pk-pk a side, duty
* 50 %, 40 ps edges, 50 ohm a side; .param ckpp and duty set by --at). IB: 98 uA (IB_LO)
* from an ideal source standing in for pqm_bias (fed from its own supply node so idd_lo_ma is
* the LO path's current alone). Loads: 0.25 pF on each LO line, an estimate of two mixer
* switch gates plus wire.
* Prints, over 100 to 150 ns (the duty corrector settles inside the first 100 ns):
* lo_swing_v (smallest pk-pk of the four lines, one side), lo_vhigh_v (highest maximum),
* lo_vlow_v (lowest minimum), lo_quad_err_deg (lead of Q over I less 90, the mean of rising
* and falling zero crossings of LOIP-LOIN and LOQP-LOQN), lo_quad_ripple_deg (the spread,
* largest less smallest, of that error taken cycle by cycle over 20 LO cycles: what the duty
* corrector's ripple at the clock frequency does to the I/Q phase), lo_freq_mhz, idd_lo_ma
* (mean current into the VDD pin).
Vdd vdd 0 {vdd}
Vm vdd vdd_lo 0
Vb vddb 0 {vdd}
Ib vddb ib 98u
.include benches/inc/clock.spice
Xdut vdd_lo 0 ckp ckn loip loin loqp loqn ib pqm_lo_div2
* mixer switch gates plus wire, estimate
Cl1 loip 0 0.25p
Cl2 loin 0 0.25p
Cl3 loqp 0 0.25p
Cl4 loqn 0 0.25p
* break the divider's symmetry: one latch output held low through the operating point
.ic v(xdut.lqn)=0.9
.save v(loip) v(loin) v(loqp) v(loqn) i(vm)
.include benches/inc/lo_measure.spice
.end
