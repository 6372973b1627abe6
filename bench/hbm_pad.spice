* hbm_pad   2 kV HBM from PAD to VSS, VDD open
* ============================================================================

.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param zap=2000 rise=2

* tester and device
x_zap   pad 0 hbm_source zap={zap} rise={rise}
x_dut   pad core vdd 0 ain_esd

.control
save v(pad) v(core) v(vdd) v(x_dut.x_steer.pmos_mid) v(x_dut.x_steer.follow)
+ v(x_dut.x_steer.nmos_upper) v(x_dut.x_steer.nmos_lower) v(x_dut.x_steer.vdd_slow)
+ v(x_dut.x_steer.follow_upper) v(x_dut.x_steer.follow_lower)
+ @r.x_dut.rps[i] @r.x_dut.rpc[i] @r.x_dut.rns[i] @r.x_dut.rnc[i]
tran 0.1n 2u uic

let core_magnitude = abs(v(core))
let pad_magnitude  = abs(v(pad))
meas tran gate_peak max core_magnitude
meas tran pad_peak  max pad_magnitude
meas tran vdd_peak  max v(vdd)

* steering stress
.include $ROOT/bench/steer_stress.spice
.endc

.end
