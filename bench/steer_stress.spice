* ============================================================================
* steer_stress.spice   stress figures of the pad steering devices
* ============================================================================

* Included inside .control by the pad benches, after their tran line. The benches save pad, vdd, the steering
* nets and the currents of the four series resistors read below.

* Stress is read between the nets of the steering units, so it includes the
* drop on each unit's series resistance. Every oxide figure takes the larger
* of both diffusion edges.

* steering nets
let p_mid       = v(x_dut.x_steer.pmos_mid)
let p_gate      = v(x_dut.x_steer.follow)
let n_upper     = v(x_dut.x_steer.nmos_upper)
let n_lower     = v(x_dut.x_steer.nmos_lower)
let n_gate      = v(x_dut.x_steer.vdd_slow)
let f_upper     = v(x_dut.x_steer.follow_upper)
let f_lower     = v(x_dut.x_steer.follow_lower)

* PMOS stack, MPP on PAD and MPS on VDD
let mpp_vds     = abs(v(pad) - p_mid)
let mps_vds     = abs(v(vdd) - p_mid)
let mpp_gd      = abs(p_gate - v(pad))
let mpp_gs      = abs(p_gate - p_mid)

* gate window, MFP and MFQ from PAD to follow, MFD from follow to VDD
* MFP, MFQ and MFN are diode-connected between PAD and follow, so mpp_gd
* stands for the vds and oxide of each. MFD has its gate on VDD, so its vds
* is also its gate-to-drain voltage.
let mfd_vds     = abs(p_gate - v(vdd))

* NMOS stack, MNU on PAD, MNM, MNL on VSS
let mnu_vds     = abs(v(pad) - n_upper)
let mnm_vds     = abs(n_upper - n_lower)
let mnl_vds     = abs(n_lower)
let mnu_gd      = abs(v(vdd) - v(pad))
let mnu_gs      = abs(v(vdd) - n_upper)
let mnm_gd      = abs(n_gate - n_upper)
let mnm_gs      = abs(n_gate - n_lower)

* gate window floor, MFU on follow, MFM, MFL on VSS
let mfu_vds     = abs(p_gate - f_upper)
let mfm_vds     = abs(f_upper - f_lower)
let mfl_vds     = abs(f_lower)
let mfu_gd      = abs(v(vdd) - p_gate)
let mfu_gs      = abs(v(vdd) - f_upper)
let mfm_gd      = abs(n_gate - f_upper)
let mfm_gs      = abs(n_gate - f_lower)

* largest by type
let pmos_vds    = 0.5 * (mpp_vds + mps_vds + abs(mpp_vds - mps_vds))
let pmos_vds    = 0.5 * (pmos_vds + mpp_gd + abs(pmos_vds - mpp_gd))
let pmos_vds    = 0.5 * (pmos_vds + mfd_vds + abs(pmos_vds - mfd_vds))
let nmos_vds    = 0.5 * (mnu_vds + mnm_vds + abs(mnu_vds - mnm_vds))
let nmos_vds    = 0.5 * (nmos_vds + mnl_vds + abs(nmos_vds - mnl_vds))
let nmos_vds    = 0.5 * (nmos_vds + mpp_gd + abs(nmos_vds - mpp_gd))
let nmos_vds    = 0.5 * (nmos_vds + mfu_vds + abs(nmos_vds - mfu_vds))
let nmos_vds    = 0.5 * (nmos_vds + mfm_vds + abs(nmos_vds - mfm_vds))
let nmos_vds    = 0.5 * (nmos_vds + mfl_vds + abs(nmos_vds - mfl_vds))

* MPS reads its gate-to-drain as its vds, and MNL and MFL as their vds
let oxide       = 0.5 * (mpp_gd + mpp_gs + abs(mpp_gd - mpp_gs))
let oxide       = 0.5 * (oxide + mps_vds + abs(oxide - mps_vds))
let oxide       = 0.5 * (oxide + mfd_vds + abs(oxide - mfd_vds))
let oxide       = 0.5 * (oxide + mnu_gd + abs(oxide - mnu_gd))
let oxide       = 0.5 * (oxide + mnu_gs + abs(oxide - mnu_gs))
let oxide       = 0.5 * (oxide + mnm_gd + abs(oxide - mnm_gd))
let oxide       = 0.5 * (oxide + mnm_gs + abs(oxide - mnm_gs))
let oxide       = 0.5 * (oxide + mnl_vds + abs(oxide - mnl_vds))
let oxide       = 0.5 * (oxide + mfu_gd + abs(oxide - mfu_gd))
let oxide       = 0.5 * (oxide + mfu_gs + abs(oxide - mfu_gs))
let oxide       = 0.5 * (oxide + mfm_gd + abs(oxide - mfm_gd))
let oxide       = 0.5 * (oxide + mfm_gs + abs(oxide - mfm_gs))
let oxide       = 0.5 * (oxide + mfl_vds + abs(oxide - mfl_vds))

meas tran steer_oxide    max oxide
meas tran steer_nmos_vds max nmos_vds
meas tran steer_pmos_vds max pmos_vds

* channel and junction currents at the pad peak
* The junction current leaves each unit through its well or substrate
* resistor and the channel current through the resistor of its rail-side
* source, so both are read from the resistor currents (mA). PMOS currents
* flow into VDD and NMOS currents out of VSS, so each reads positive in its
* own zap.
let i_pmos_channel  = 1e3 * @r.x_dut.rpc[i]
let i_pmos_junction = 1e3 * @r.x_dut.rps[i]
let i_nmos_channel  = -1e3 * @r.x_dut.rnc[i]
let i_nmos_junction = -1e3 * @r.x_dut.rns[i]
let mpp_source_gate = v(pad) - p_gate

* The peak is the pad's largest swing from its level before the zap, since a
* powered pad idling at VDD can start above the magnitude of its negative
* peak.
let pad_swing       = abs(v(pad) - v(pad)[0])
meas tran swing_peak max pad_swing
let peak_level      = 0.999 * swing_peak
meas tran peak_time when pad_swing=$&peak_level rise=1
meas tran steer_pmos_channel_ma  find i_pmos_channel  at=$&peak_time
meas tran steer_pmos_junction_ma find i_pmos_junction at=$&peak_time
meas tran steer_nmos_channel_ma  find i_nmos_channel  at=$&peak_time
meas tran steer_nmos_junction_ma find i_nmos_junction at=$&peak_time
meas tran mpp_vsg_peak           find mpp_source_gate at=$&peak_time
