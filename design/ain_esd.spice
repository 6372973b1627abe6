* ============================================================================
* ain_esd.spice   analog input pad protection, 1.2 V domain
* ============================================================================

.include rail_clamp.spice

.subckt ain_esd PAD CORE VDD VSS

x_clamp     VDD VSS gate trig       rail_clamp
x_steer     PAD VDD VSS steer_nwell steer_pwell steer_psource steer_nsource pad_steer
x_secondary PAD CORE gate trig VSS  pad_secondary

* ----------------------------------------------------------------------------
* Series resistance of the steering units
* ----------------------------------------------------------------------------
* pad_steer brings out the rail side of its units: the n-well with its N+
* ring (steer_nwell), the substrate with its P+ ring (steer_pwell), and the
* channel sources of MPS and MNL. Each resistor below is one unit's
* resistance over the unit count (60 PMOS, 24 NMOS units), since the units
* are identical and in parallel. The junction term is the kit's high-current
* ESD diodes' slope over the unit's drain perimeter (486 ohm um for
* diodevdd, 339 ohm um for diodevss, make kit-diode); no capacitance-only
* extraction sees it. The rest are maximum values of the SG13G2 Process
* Specification (Contact & Via Resistances, and Resistances, Line Width
* Deltas, Temperature Coefficients). The benches read the junction and
* channel currents from these four resistors.
*
* PMOS unit junction (rps), per unit
*   junction, diffusion and well  486 / 27.0 um    18.00
*   drain contacts    32 x 22 ohm in parallel       0.69
*   drain Via1        32 x 20 ohm in parallel       0.63
*   tap contacts      64 x 22 ohm in parallel       0.34
*   tap Via1          64 x 20 ohm in parallel       0.31
*   Metal1 straps      2 x 0.5 sq x 0.135 ohm       0.14
*   Metal2 fingers     2 x 2 sq x 0.103 ohm         0.41
*   total                                          20.52
* NMOS unit junction (rns), per unit
*   junction, diffusion and well  339 / 59.32 um    5.71
*   drain contacts    64 x 22 ohm in parallel       0.34
*   drain Via1        64 x 20 ohm in parallel       0.31
*   tap contacts     128 x 22 ohm in parallel       0.17
*   tap Via1         128 x 20 ohm in parallel       0.16
*   Metal1 straps      2 x 0.5 sq x 0.135 ohm       0.14
*   Metal2 fingers     2 x 2 sq x 0.103 ohm         0.41
*   total                                           7.25
* channels (rpc, rnc), per unit: the same drain contacts, Via1 and metal,
* and 2 source contacts and 2 Via1: 23 ohm (PMOS) and 22.2 ohm (NMOS)
* (design note "Steering series resistance").

rps steer_nwell   VDD {20.5 / 60}
rpc steer_psource VDD {23 / 60}
rns steer_pwell   VSS {7.25 / 24}
rnc steer_nsource VSS {22.2 / 24}

.ends ain_esd
