* lo_path: the drawn LO path alone into the drawn core's gates, from .op, divider started by .ic
* The LO path (pqm_lo_div2, extracted by signoff/pqm_lo_div2.toml) drives the four LO lines
* of the drawn core (its extraction with the fingers merged, build/extracted/, made by make
* extract): the gate load the chain puts on it, wires included. The core carries its DC: an
* ideal 2.5 mA sink at each of XP and XN stands in for the Gm's drains, and its outputs sit
* on its own loads to VDD. Clock: the bench clock (benches/inc/clock.spice: 1.76 GHz, 0.6 V
* pk-pk a side, 50 %, 40 ps edges, 50 ohm a side). IB: 98 uA from an ideal source standing in
* for pqm_bias. Prints the LO path's measures (benches/inc/lo_measure.spice), among them
* lo_quad_err_deg, the I/Q phase error that the drawn LO path adds.
.include build/extracted/pqm_quad_core_merged.spice
Vdd vdd 0 {vdd}
Vm vdd vdd_lo 0
Vb vddb 0 {vdd}
Ib vddb ib 98u
.include benches/inc/clock.spice
Xdut vdd_lo 0 ckp ckn loip loin loqp loqn ib pqm_lo_div2
* the core: Gm current stood in by sinks, outputs on the core's own loads
Xcore vdd 0 xp xn loip loin loqp loqn ip in qp qn pqm_quad_core
Ixp xp 0 2.5m
Ixn xn 0 2.5m
* break the divider's symmetry: one latch output held low through the operating point
.ic v(xdut.lqn)=0.9
.save v(loip) v(loin) v(loqp) v(loqn) i(vm)
.include benches/inc/lo_measure.spice
.end
