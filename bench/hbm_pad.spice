* hbm_pad   2 kV HBM from PAD to VSS, VDD open
* ============================================================================

.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param zap=2000 rise=2

* tester and device
x_zap   pad 0 hbm_source zap={zap} rise={rise}
x_dut   pad core vdd 0 ain_esd

* Stress is read between the nets of the steering units, so it includes the
* drop on each unit's series resistance. The gates sit on VDD (PMOS, upper
* NMOS) and VSS (lower NMOS), and the oxide figure takes both diffusion edges.
.control
save v(pad) v(core) v(vdd) v(x_dut.x_steer.mid)
tran 0.1n 2u uic

let core_magnitude = abs(v(core))
let pad_magnitude  = abs(v(pad))
meas tran gate_peak max core_magnitude
meas tran pad_peak  max pad_magnitude
meas tran vdd_peak  max v(vdd)

* steering stress
let pad_to_vdd  = abs(v(pad) - v(vdd))
let pad_to_mid  = abs(v(pad) - v(x_dut.x_steer.mid))
let mid_to_vss  = abs(v(x_dut.x_steer.mid))
let mid_to_vdd  = abs(v(vdd) - v(x_dut.x_steer.mid))
let nmos_vds    = 0.5 * (pad_to_mid + mid_to_vss + abs(pad_to_mid - mid_to_vss))
let gate_edges  = 0.5 * (mid_to_vss + mid_to_vdd + abs(mid_to_vss - mid_to_vdd))
let oxide       = 0.5 * (pad_to_vdd + gate_edges + abs(pad_to_vdd - gate_edges))
meas tran steer_oxide    max oxide
meas tran steer_nmos_vds max nmos_vds
meas tran steer_pmos_vds max pad_to_vdd
.endc

.end
