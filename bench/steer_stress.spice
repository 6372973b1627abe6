* ============================================================================
* steer_stress.spice   stress figures of the pad steering devices
* ============================================================================

* Included inside .control by the pad benches, after their tran line. The
* benches save pad, vdd and the steering nets read below.

* Stress is read between the nets of the steering units, so it includes the
* drop on each unit's series resistance. Every oxide figure takes the larger
* of both diffusion edges.

* steering nets
let p_mid       = v(x_dut.x_steer.pmos_mid)
let p_gate      = v(x_dut.x_steer.follow)
let n_upper     = v(x_dut.x_steer.nmos_upper)
let n_lower     = v(x_dut.x_steer.nmos_lower)
let n_gate      = v(x_dut.x_steer.vdd_slow)

* PMOS stack, MPP on PAD and MPS on VDD
let mpp_vds     = abs(v(pad) - p_mid)
let mps_vds     = abs(v(vdd) - p_mid)
let mpp_gd      = abs(p_gate - v(pad))
let mpp_gs      = abs(p_gate - p_mid)

* NMOS stack, MNU on PAD, MNM, MNL on VSS
let mnu_vds     = abs(v(pad) - n_upper)
let mnm_vds     = abs(n_upper - n_lower)
let mnl_vds     = abs(n_lower)
let mnu_gd      = abs(v(vdd) - v(pad))
let mnu_gs      = abs(v(vdd) - n_upper)
let mnm_gd      = abs(n_gate - n_upper)
let mnm_gs      = abs(n_gate - n_lower)

* largest by type
let pmos_vds    = 0.5 * (mpp_vds + mps_vds + abs(mpp_vds - mps_vds))
let nmos_vds    = 0.5 * (mnu_vds + mnm_vds + abs(mnu_vds - mnm_vds))
let nmos_vds    = 0.5 * (nmos_vds + mnl_vds + abs(nmos_vds - mnl_vds))

* MPS reads its gate-to-drain as its vds and MNL as its vds
let oxide       = 0.5 * (mpp_gd + mpp_gs + abs(mpp_gd - mpp_gs))
let oxide       = 0.5 * (oxide + mps_vds + abs(oxide - mps_vds))
let oxide       = 0.5 * (oxide + mnu_gd + abs(oxide - mnu_gd))
let oxide       = 0.5 * (oxide + mnu_gs + abs(oxide - mnu_gs))
let oxide       = 0.5 * (oxide + mnm_gd + abs(oxide - mnm_gd))
let oxide       = 0.5 * (oxide + mnm_gs + abs(oxide - mnm_gs))
let oxide       = 0.5 * (oxide + mnl_vds + abs(oxide - mnl_vds))

meas tran steer_oxide    max oxide
meas tran steer_nmos_vds max nmos_vds
meas tran steer_pmos_vds max pmos_vds
