* hbm_pad_powered   2 kV HBM from PAD to VSS, domain at vdd behind a header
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
* The step comes at 100 ns, after the settled operating point. The post line
* of the configuration takes the idle current from the time before it.
x_zap   pad 0 hbm_step zap={zap} rise={rise} start=100n
x_dut   pad core vdd 0 ain_esd

.control
save v(pad) v(core) v(vdd) v(x_dut.x_steer.pmos_mid) v(x_dut.x_steer.follow)
+ v(x_dut.x_steer.nmos_upper) v(x_dut.x_steer.nmos_lower) v(x_dut.x_steer.vdd_slow) v(x_dut.x_secondary.sg) v_supply#branch
+ v(x_dut.x_steer.follow_upper) v(x_dut.x_steer.follow_lower)
+ @r.x_dut.x_steer.rps[i] @r.x_dut.x_steer.rpc[i] @r.x_dut.x_steer.rns[i] @r.x_dut.x_steer.rnc[i]
tran 0.1n 2.1u

let core_magnitude = abs(v(core))
let pad_magnitude  = abs(v(pad))
meas tran gate_peak max core_magnitude
meas tran pad_peak  max pad_magnitude
meas tran vdd_peak  max v(vdd)

* supply current for the charge, secondary gate for the hold
let i_supply = -v_supply#branch
wrdata hbm_pad_powered.txt i_supply v(vdd) v(x_dut.x_secondary.sg)

* steering stress
.include $ROOT/bench/steer_stress.spice
.endc

.end
