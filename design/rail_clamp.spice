* ============================================================================
* rail_clamp.spice   RC-triggered BigFET rail clamp
* ============================================================================

.subckt rail_clamp VDD VSS GATE

* estimated bus resistance, pad to clamp
rvdd_bus VDD vdd_clamp 0.1
rvss_bus VSS vss_clamp 0.1

x_trigger vdd_clamp vss_clamp trig      clamp_trigger
x_driver  vdd_clamp vss_clamp trig GATE clamp_driver
x_bigfet  vdd_clamp vss_clamp GATE      clamp_bigfet

.ends rail_clamp
