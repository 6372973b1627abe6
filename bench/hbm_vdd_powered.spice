* hbm_vdd_powered   2 kV HBM into VDD, domain at vdd behind a header
* ============================================================================

.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param zap=2000 rise=2 header=1

* supply and header
* header = 0 stands for an open header, as just after the domain is switched
* off. Its resistor is then 1 Tohm, and .ic keeps the rail at vdd for the
* operating point, which the run starts from.
v_supply supply 0 {vdd}
r_header supply vdd {header > 0 ? header : 1e12}
.ic v(vdd)={vdd}

* tester and device
* The step comes at 100 ns, after the settled operating point.
x_zap   vdd 0 hbm_step zap={zap} rise={rise} start=100n
x_dut   pad core vdd 0 ain_esd

* start levels for bench/start_check.spice
.csparam supply_level={vdd}
.csparam idle_held=0
.csparam idle_level=0

.control
save v(vdd) v(x_dut.gate)
tran 0.1n 2.1u
meas tran vdd_peak max v(vdd)
.include $ROOT/bench/start_check.spice
wrdata hbm_vdd_powered.txt v(vdd) v(x_dut.gate)
.endc

.end
