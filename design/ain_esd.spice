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
* are identical and in parallel, so metal that all units share counts the
* unit count times. The junction term is the kit's high-current ESD diodes'
* slope over the unit's drain perimeter (486 ohm um for diodevdd, 339 ohm um
* for diodevss, make kit-diode); no capacitance-only extraction sees it. The
* rest is counted from layout/pad_steer.tcl with the maximum values of the
* SG13G2 Process Specification (Contact & Via Resistances, and Resistances,
* Line Width Deltas, Temperature Coefficients): 22 ohm per contact, 20 ohm
* per via, 0.135 and 0.103 ohm/sq for Metal1 and Metal2 to Metal5. The
* level above lands on the PAD plate along the top edge, on the NWELL and
* PWELL straps along the top and bottom edges and on the port straps along
* their length (design note "Steering cell layout"). The benches read the
* junction and channel currents from these four resistors.
*
* PMOS unit junction (rps), per unit
*   junction, diffusion and well   486 / 27.0 um                   18.00
*   drain contacts                 70 x 22 ohm in parallel          0.31
*   drain Via1 to Via4             4 levels of 56 x 20 ohm          1.43
*   PAD plate, Metal4 and Metal5   shared, from the top edge        0.66
*   tap contacts                   35 x 22 ohm in parallel          0.63
*   tap Via1                       56 x 20 ohm in parallel          0.36
*   tap stripes, Metal2 and Metal3 shared by two units, to strap    0.97
*   NWELL strap                    shared, across to the top edge   0.34
*   total                                                          22.70
* NMOS unit junction (rns), per unit
*   junction, diffusion and well   339 / 59.32 um                   5.71
*   drain contacts                 166 x 22 ohm in parallel         0.13
*   drain Via1 to Via4             4 levels of 136 x 20 ohm         0.59
*   PAD plate, Metal4 and Metal5   shared, from the top edge        0.71
*   tap contacts                   86 x 22 ohm in parallel          0.26
*   tap Via1                       142 x 20 ohm in parallel         0.14
*   tap stripes, Metal2 and Metal3 shared by two units, to strap    0.27
*   PWELL strap                    shared, across to the bottom     0.17
*   total                                                           7.98
* PMOS unit channel (rpc), per unit: the drain path above (2.40), one source
* contact, Via1 and Via2 (62), the PSOURCE Metal3 line of 30 units fed at
* one end (107), 24 Via3 per row (25), the 2.4 um Metal4 vertical (167) and
* 16 Via4 to the PSOURCE strap (75): 439 ohm.
* NMOS unit channel (rnc), per unit: the drain path above (1.43), one source
* contact, Via1 and Via2 (62), a Metal2 riser over the guard ring (1), the
* 1.45 um NSOURCE Metal3 line of 24 units fed at one end (92), 24 Via3
* (20), the 2.4 um Metal4 vertical (37) and 16 Via4 to the NSOURCE strap
* (30): 243 ohm.
* The shared lines set the channel terms, which carry about 0.1 % of the
* discharge (design note "Steering gate window").
*
* An rc extraction of the drawn cell (make pad-rc, doc/pad_rc.csv) reads the
* pad side at 3.42 ohm per PMOS unit and 1.87 ohm per NMOS unit, against the
* 2.40 and 1.43 ohm counted above, and the channel source lines at 621 and
* 304 ohm, against 437 and 242 ohm. The larger figures are carried. Magic
* lumps the n-well into one node and treats the substrate as a resistive
* sheet, so its tap side is no wiring figure, and the count stands there.
*   rps  18.00 + 3.42 + 2.30        23.72
*   rns   5.71 + 1.87 + 0.84         8.42
*   rpc   3.42 + 621                624
*   rnc   1.87 + 304                306

rps steer_nwell   VDD {23.72 / 60}
rpc steer_psource VDD {624 / 60}
rns steer_pwell   VSS {8.42 / 24}
rnc steer_nsource VSS {306 / 24}

.ends ain_esd
