* ============================================================================
* rail_clamp_garbled.spice   rail clamp level with an unreadable VSS bus
* ============================================================================

.subckt rail_clamp VDD VSS GATE TRIG

rvdd_bus VDD vdd_clamp 0.1
rvss_bus VSS vss_clamp {bus}

x_trigger vdd_clamp vss_clamp TRIG      clamp_trigger
x_driver  vdd_clamp vss_clamp TRIG GATE clamp_driver
x_bigfet  vdd_clamp vss_clamp GATE      clamp_bigfet

.ends rail_clamp
