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

* pad cell
x_steer     pad vdd 0                     pad_steer
x_secondary pad core gate trig 0          pad_secondary

.include loads.spice
