* ============================================================================
* steer_stress.spice   stress figures of the pad steering devices
* ============================================================================

* Included inside .control by the pad benches, after their tran line. The
* figures read pad, vdd, VSS and the steering cell's x_dut.x_steer nets.

* Stress is read between the nets of the steering units, so it includes the
* drop on each unit's series resistance. The gates sit on VDD (PMOS, upper
* NMOS) and VSS (lower NMOS), and the oxide figure takes both diffusion edges.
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
