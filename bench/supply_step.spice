* supply_step   powered domain, supply stepped up to vdd behind a header
* ============================================================================

.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param step=0.24 edge=10 header=1

* supply and header
* The supply sits step volts below vdd for 5 us, long enough for the trigger
* and both driver timers to settle, and then rises to vdd in edge ns.
.param start=5u
.csparam start={start} stop={start + edge*1n + 3u} settled={start - 1u}
v_supply supply 0 pwl(0 {vdd-step} {start} {vdd-step} {start+edge*1n} {vdd})
r_header supply vdd {header}

* electrode of 1 Mohm to VSS
r_electrode pad 0 1meg
x_dut       pad core vdd 0 ain_esd

* A firing lifts GATE above half the rail, and the release that follows is
* over within the 3 us after the edge.
.control
save v(vdd) v(x_dut.gate) v_supply#branch
tran 1n $&stop
let margin   = v(x_dut.gate) - 0.5 * v(vdd)
let i_supply = -v_supply#branch
meas tran gate_margin max margin     from=$&start
meas tran i_idle      avg i_supply   from=$&settled to=$&start
meas tran i_peak      max i_supply   from=$&start
let i_peak_ma = (i_peak - i_idle) * 1e3
print i_peak_ma
.endc

.end
