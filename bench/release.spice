* release   domain behind a header after a supply step or a pad zap, 20 us
* ============================================================================

.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param zap=2000 rise=2 header=1 event=2

* supply and header
* event = 1 switches the domain on by a supply step from 0 to vdd with a 1 ns
* edge, event = 2 zaps the pad of the powered domain. header = 0 stands for
* an open header (1 Tohm), with .ic keeping the rail at vdd for the operating
* point of event 2.
v_supply supply 0 pwl(0 {event == 1 ? 0 : vdd} 100n {event == 1 ? 0 : vdd} 101n {vdd})
r_header supply vdd {header > 0 ? header : 1e12}
.ic v(vdd)={event == 1 ? 0 : vdd}

* electrode of 1 Mohm to VSS
r_electrode pad 0 1meg

* tester and device
* The tester stays on the pad with a step of 0 V for event 1.
x_zap   pad 0 hbm_step zap={event == 2 ? zap : 0} rise={rise} start=100n
x_dut   pad core vdd 0 ain_esd

.control
save v(vdd) v(x_dut.gate) v_supply#branch
tran 1n 20.1u
let i_supply = -v_supply#branch
wrdata release.txt v(vdd) v(x_dut.gate) i_supply
.endc

.end
