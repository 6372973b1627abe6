* leakage   settled idle currents, PAD at mid-supply
* ============================================================================

.include $ROOT/bench/flat_ip.spice

.param pad_level={vdd/2}

* supply and pad source, ramped as the domain wakes and then held
v_supply vdd 0 pwl(0 0 5u {vdd})
v_pad    pad_source 0 pwl(0 0 5u {pad_level})
r_pad    pad_source pad 10k

* The secondary's share is what enters at PAD and does not leave at CORE,
* since the detector's current leaves the cell through GATE rather than VSS
* and the front-end gate on CORE is no part of the IP.
* The steering cell's VDD side is its ports VDD, NWELL and PSOURCE (2, 4, 6)
* and its VSS side VSS, PWELL and NSOURCE (3, 5, 7).
.probe i(x_steer,2) i(x_steer,3) i(x_steer,4) i(x_steer,5) i(x_steer,6) i(x_steer,7) i(x_secondary,1) i(x_secondary,2) i(x_trigger,1) i(x_driver,1) i(x_bigfet,1)

* More than twenty trigger constants of the slowest corner (0.3 us) pass
* after the ramp, so TRIG and the hold node settle before the average.
.control
tran 10n 12u uic
let i_p     = x_steer:vdd#branch + x_steer:nwell#branch + x_steer:psource#branch
let i_n     = x_steer:vss#branch + x_steer:pwell#branch + x_steer:nsource#branch
let i_sec   = x_secondary:pad#branch + x_secondary:core#branch
let i_vdd   = -v_supply#branch
let i_pad   = -v_pad#branch
let i_trigger = x_trigger:vdd#branch
let i_driver  = x_driver:vdd#branch
let i_bigfet  = x_bigfet:vdd#branch
let i_clamp   = i_trigger + i_driver + i_bigfet
wrdata leakage.txt i_p i_n i_sec i_vdd i_pad i_clamp i_trigger i_driver i_bigfet
.endc

.end
