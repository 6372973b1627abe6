* leakage   settled idle currents, PAD at mid-supply
* ============================================================================

* The leaf cells stand at the top level here because ngspice gives the
* current of a subcircuit port only there (.probe).

* supply and pad source, ramped as the domain wakes and then held
v_supply vdd 0 pwl(0 0 5u {vdd})
v_pad    pad_source 0 pwl(0 0 5u {vdd/2})
r_pad    pad_source pad 10k

* on-chip decoupling, 100 pF
x_decap vdd 0 cap_cmim w=258.2u l=258.2u

* rail clamp, as in rail_clamp.spice
rvdd_bus    vdd vdd_clamp 0.1
rvss_bus    0   vss_clamp 0.1
x_trigger   vdd_clamp vss_clamp trig      clamp_trigger
x_driver    vdd_clamp vss_clamp trig gate clamp_driver
x_bigfet    vdd_clamp vss_clamp gate      clamp_bigfet

* pad cell and front-end gate
x_steer     pad vdd 0                     pad_steer
x_secondary pad core gate 0               pad_secondary
x_load      0 core 0 0 sg13_lv_nmos w=10u l=1u ng=1

.probe i(x_steer,2) i(x_steer,3) i(x_secondary,4) i(x_trigger,1) i(x_driver,1) i(x_bigfet,1)

* More than twenty trigger constants of the slowest corner (0.3 us) pass
* after the ramp, so TRIG and the hold node settle before the average.
.control
tran 10n 12u uic
let i_p     = x_steer:vdd#branch
let i_n     = x_steer:vss#branch
let i_sec   = x_secondary:vss#branch
let i_vdd   = -v_supply#branch
let i_pad   = -v_pad#branch
let i_clamp = x_trigger:vdd#branch + x_driver:vdd#branch + x_bigfet:vdd#branch
wrdata leakage.txt i_p i_n i_sec i_vdd i_pad i_clamp
.endc

.end
