* ============================================================================
* rail_clamp.spice   RC-triggered BigFET rail clamp
* ============================================================================

.subckt rail_clamp VDD VSS GATE TRIG

* estimated bus resistance, pad to clamp
* Extraction is capacitance only, so the drawn BigFET buses are carried here.
* Typical values of the SG13G2 Process Specification (sections Resistances,
* Line Width Deltas, Temperature Coefficients and Contact & Via Resistances),
* VDD with VSS in parentheses:
*   Metal3 stripes   16 (17) of 2.02 um, 88 mohm/sq, 1.03 ohm each   64 (61) mohm
*   Via2             3646 (3740) cuts at 9 ohm                        2.5 (2.4) mohm
*   Via1             1346 (1300) cuts at 9 ohm                        6.7 (6.9) mohm
*   Contacts         3365 (3250) cuts at 17 ohm                       5.1 (5.2) mohm
*   Metal1, Metal2   columns and lines                                0.3 mohm
*   Metal3 bus       3.6 um by 80.5 um, landed along its length       4 mohm
*   Total                                                              83 (79) mohm
* The maximum values give 107 (103) mohm. An rc extraction (make bus-check)
* of a copy with 60 um tall buses gave 88 (86) mohm, and the drawn buses fed
* at one point 179 (172) mohm. 0.1 ohm per net stays, so the level above must
* land on the buses along their length, leaving about 20 mohm for the route
* from the pad.
rvdd_bus VDD vdd_clamp 0.1
rvss_bus VSS vss_clamp 0.1

x_trigger vdd_clamp vss_clamp TRIG      clamp_trigger
x_driver  vdd_clamp vss_clamp TRIG GATE clamp_driver
x_bigfet  vdd_clamp vss_clamp GATE      clamp_bigfet

.ends rail_clamp
