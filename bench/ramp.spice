* ramp   supply ramp 0 to 1.32 V in 5 us, BigFET current
* ============================================================================

* The leaf cells stand at the top level here because ngspice gives the
* current of a subcircuit port only there (.probe).

* supply through 1 ohm
v_supply supply 0 pwl(0 0 5u 1.32)
r_source supply vdd 1

* on-chip decoupling, 100 pF
x_decap vdd 0 cap_cmim w=258.2u l=258.2u

* rail clamp, as in rail_clamp.spice
rvdd_bus    vdd vdd_clamp 0.1
rvss_bus    0   vss_clamp 0.1
x_trigger   vdd_clamp vss_clamp trig      clamp_trigger
x_driver    vdd_clamp vss_clamp trig gate clamp_driver
x_bigfet    vdd_clamp vss_clamp gate      clamp_bigfet

* pad cell, electrode of 1 Mohm to VSS
x_steer     pad vdd 0                     pad_steer
x_secondary pad core gate 0               pad_secondary
r_electrode pad 0 1meg
x_load      0 core 0 0 sg13_lv_nmos w=10u l=1u ng=1

.probe i(x_bigfet,1)

.control
save v(vdd) v(gate) x_bigfet:vdd#branch
tran 1n 20u uic
let ibig_ma = x_bigfet:vdd#branch * 1000
meas tran ibig_peak max ibig_ma
.endc

.end
