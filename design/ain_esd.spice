* ============================================================================
* ain_esd.spice   analog input pad protection, 1.2 V domain
* ============================================================================

.include rail_clamp.spice

.subckt ain_esd PAD CORE VDD VSS

x_clamp     VDD VSS gate trig       rail_clamp
x_steer     PAD VDD VSS             pad_steer
x_secondary PAD CORE gate trig VSS  pad_secondary

.ends ain_esd
