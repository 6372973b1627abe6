* ============================================================================
* flat_ip.spice   ain_esd with its leaf cells at the top level
* ============================================================================

* The ramp and leakage benches read port currents of the leaf cells, which
* ngspice gives only at the top level (.probe). This file repeats the
* hierarchy of rail_clamp.spice and ain_esd.spice for them.

* estimated bus resistance, pad to clamp
rvdd_bus    vdd vdd_clamp 0.1
rvss_bus    0   vss_clamp 0.1

* rail clamp
x_trigger   vdd_clamp vss_clamp trig      clamp_trigger
x_driver    vdd_clamp vss_clamp trig gate clamp_driver
x_bigfet    vdd_clamp vss_clamp gate      clamp_bigfet

* pad cell, with the steering units' series resistance of ain_esd.spice
x_steer     pad vdd 0 steer_nwell steer_pwell steer_psource steer_nsource pad_steer
rps         steer_nwell   vdd {23.72 / 60}
rpc         steer_psource vdd {624 / 60}
rns         steer_pwell   0   {8.42 / 24}
rnc         steer_nsource 0   {306 / 24}
x_secondary pad core gate trig 0          pad_secondary

.include loads.spice
