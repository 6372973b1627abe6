# Steering cell layout

## 1 Floorplan

pad_steer is drawn by layout/pad_steer.tcl (`make build/gds/pad_steer.gds`) in raw geometry, with the kit's generators for RF, RVS and CVS. Two rows of 30 PMOS units sit in one n-well in the upper half, one row of 24 NMOS units in the lower half, and the gate window beside them on the right (doc/plots/pad_steer_layout.png). Every drain is a vertical stripe of the kit diode's width, 1.26 um, with an n+ or p+ tap stripe 1.0 um from each long side (the kit's diodevdd and diodevss cells draw 0.99 and 1.02 um) and the unit's channel stack at the upper end of the stripe. Neighbouring units share their tap stripes, so the unit pitch is 3.76 um (1.26 + 2 x 1.0 + 0.5 um tap).

The cell is 132.6 um wide and 95.9 um high (12,719 um2, the area figure of signoff's LVS). The rework of the middle-node straps (section 3) kept the outline and the area, since the straps and the NSOURCE line moved within the channel stacks and over the NMOS guard ring. The width is set by the 30 PMOS units of a row (112.8 um of pitch), the Metal2 spines and the gate window PMOS at the row ends (about 10 um), the four Metal4 verticals to the port straps (8.6 um) and the rings. The height is set by the two PMOS rows (2 x 15.73 um), the NMOS row (28.37 um stripe and its 2.3 um stack), the rings between the arrays (about 7 um) and the NWELL and PWELL straps, whose height of about 12.3 um on three layers the 33 um cross-section sets (section 5).

The ports and their places are listed below. The level above lands on PAD and NWELL along the top edge, on PWELL along the bottom edge and on the port straps along their length.

| Port | Layers | Place |
|---|---|---|
| PAD | Metal4, Metal5 | plate over both arrays, 123.4 um along the top edge |
| VDD | Metal5 | strap along the bottom, y 0.8 to 2.9 um |
| VSS | Metal5 | strap along the bottom, y 8.9 to 11.0 um |
| NWELL | Metal1 to Metal3 | strap along the top, y 82.4 to 94.7 um |
| PWELL | Metal1 to Metal3 | strap along the bottom, y -1.2 to 11.0 um |
| PSOURCE | Metal5 | strap along the bottom, y 3.5 to 5.6 um |
| NSOURCE | Metal5 | strap along the bottom, y 6.2 to 8.3 um |

The gate window PMOS (MFP and MFQ on one strip, MFD) sit in the PMOS n-well right of the spines. MFN, the MFU, MFM and MFL stack on one strip, RF as six rppd segments of 1 um by 19 um in series, and RVS sit on the substrate right of the NMOS row, with CVS above RF on Metal5 and TopMetal1. The gates of MFU, MFM and MFL reach the Metal3 lines of VDD, vdd_slow and VSS that leave the NMOS row's gate contacts, on Metal2 stubs.

## 2 Units

Each PMOS unit stacks, above its stripe, a 0.25 um neck, MPP (0.3 um by 0.4 um), the contacted pmos_mid diffusion, MPS (0.3 um by 1.0 um) and its PSOURCE contact. Each NMOS unit stacks a 0.25 um neck, MNU (0.15 um by 0.5 um), nmos_upper, MNM and MNL (0.15 um by 0.15 um), nmos_lower and its NSOURCE contact, the 0.15 um channel widening to 0.30 um pads for the contacts 0.07 um clear of each gate. Gate lines run on poly along each row. follow and VDD on the PMOS gates are also strapped on Metal1, with a gate contact between neighbouring units, and the NMOS gates are contacted at the row end. The middle nodes are strapped as section 3 describes.

The stripes are shortened by the neck's area, so that the drawn drain keeps the schematic's area. Magic's perimeter counts the edge under the gate, which puts it 1.4 % and 0.7 % above the schematic's, as the following table shows (`signoff extract signoff/pad_cells.toml pad_steer`, extracted).

| Unit | Schematic drain | Drawn stripe and neck | Magic, extracted |
|---|---|---|---|
| PMOS (MPP) | 15.42 um2, 27.0 um | 1.26 um by 12.18 um, 0.30 um by 0.25 um | 15.42 um2, 27.38 um |
| NMOS (MNU) | 35.78 um2, 59.32 um | 1.26 um by 28.37 um, 0.15 um by 0.25 um | 35.78 um2, 59.76 um |

Magic's netlist holds 60 lines each of MPP and MPS and 24 each of MNU, MNM and MNL, every line of a device with the same sizes, junctions and nets, so they merge into the schematic's m instances. The slices of the schematic (MPJ, MNJ) are not drawn, since the post-extraction step planned in the ain_esd architecture (section 8) adds them, and signoff's LVS drops them as shorted dummies. One `signoff sim` of hbm_pad at ss_cold (+2 kV, 2 ns, 2 us) on the extracted cell takes about 25 s of wall time.

## 3 Middle-node straps

The middle diffusions of every stack are strapped across their row so that the units merge into the schematic's m instances. Each strap is a minimum-width line over the units only, on a layer of its own within the stack, as the table below lists.

| Node | Strap | Via stack in each unit | Length |
|---|---|---|---|
| pmos_mid | Metal3, 0.20 um, at the pmos_mid contact, to a Via2 on the Metal2 spine | Via1 and Via2 | 114 um per row |
| nmos_upper | Metal3, 0.20 um, at the nmos_upper contact, under the PAD plate | Via1 and Via2 | 86.8 um |
| nmos_lower | Metal2, 0.20 um, at the nmos_lower contact | Via1 | 86.8 um |
| NSOURCE | Metal3 line, 1.45 um, over the NMOS guard ring | Via1, a Metal2 riser and Via2 | row and on to its vertical |

The first drawing strapped all three nodes on Metal1 lines between the gate lines (0.16 um for the NMOS nodes, 0.26 um for pmos_mid), with the NSOURCE Metal1 line 0.38 um from nmos_lower and the pmos_mid line between the follow and VDD lines. On the edge of a positive zap nmos_upper is charged by MNU as a follower from VDD and by its coupling to PAD, and every capacitance to the nets near VSS holds it back, which shows directly in MNU's drain-source voltage. The extracted straps loaded their nodes as follows (fF, `signoff extract signoff/pad_cells.toml pad_steer` through `make build/sliced/pad_steer.spice`, extracted, before and after the rework).

| Node | To | First drawing | Reworked |
|---|---|---|---|
| nmos_upper | PAD | 1.66 | 8.70 |
| nmos_upper | PWELL | 3.60 | 4.30 |
| nmos_upper | NSOURCE | 0.18 | 1.60 |
| nmos_upper | nmos_lower | 6.85 | 3.78 |
| nmos_upper | VDD | 1.89 | 0.54 |
| nmos_upper | vdd_slow, VSS | 0.88 | 0.29 |
| nmos_lower | NSOURCE | 8.10 | 3.02 |
| nmos_lower | PWELL | 1.43 | 5.14 |
| nmos_lower | PAD | 0.44 | 2.80 |
| nmos_lower | VDD, VSS, vdd_slow | 1.76 | 1.20 |
| pmos_mid | follow | 50.30 | 8.16 |
| pmos_mid | VDD | 34.33 | 9.08 |
| pmos_mid | NWELL | 8.08 | 19.78 |
| pmos_mid | PSOURCE | 0.52 | 9.82 |
| pmos_mid | PAD | 1.20 | 19.95 |

In Magic's extraction a strap moved away from its neighbours kept most of its capacitance, which went to PWELL or NWELL instead. The reworked nmos_upper carries 10.0 fF to the nets near VSS against 11.5 fF before. Its figure improves because its coupling to the PAD plate above the Metal3 line grew and its coupling to nmos_lower fell by almost half. The junctions of the contacted middle diffusions stay larger than the schematic's (0.0555 um2 and 0.74 um per side against 0.0225 um2 and 0.3 um), because the 0.30 um contact pads keep 0.07 um from each gate. With the schematic's junctions put into the reworked extracted netlist by hand, steer_nmos_vds read 1.913 V in place of 1.965 V (a scratch deck of the hbm_pad case below, cut to 20 ns, on the netlist of step 4), so these junctions hold about 50 mV of the gap to the schematic. The pmos_mid line now crosses the NWELL tap stripes on Metal3 and lies under the PAD plate, and its load on follow fell from 50 to 8 fF, which takes follow's wiring capacitance from 114 to 84 fF.

The steps of the rework and their figures are listed below (hbm_pad at ss_cold, +2 kV, 2 ns, extracted pad_steer, schematic pad_secondary).

| Step | Change | steer_nmos_vds (V) |
|---|---|---|
| 0 | first drawing | 1.984 |
| 1 | nmos_upper on Metal2, nmos_lower on Metal1, NSOURCE Metal1 line removed | 1.984 |
| 2 | nmos_upper on Metal3, nmos_lower on Metal2, NSOURCE Metal3 line 0.95 um above nmos_upper | 1.984 |
| 3 | nmos_lower back on Metal1 | 1.967 |
| 4 | NSOURCE Metal3 line 1.7 um above nmos_upper | 1.965 |
| 5 | NSOURCE line over the guard ring, substrate ties moved onto tap stripes | 1.957 |
| 6 | smaller via pads on nmos_upper | 1.954 |
| 7 | pmos_mid on Metal3, with the TopMetal1 trial of section 6 in place | 1.954 |
| 8 | nmos_upper line 0.32 um lower, over MNU's gate, dropped | 1.956 |
| 9 | nmos_lower on Metal2, TopMetal1 trial in place | 1.943 |
| 10 | nmos_upper's Via2 pads stretched across the row to clear M2.b, TopMetal1 removed | 1.948 |

Step 1 moved the coupling of the straps from their neighbours to the substrate (nmos_upper 5.68 fF to PWELL) and did not change the figure. A first try of step 5 ran the NSOURCE risers into the substrate tie over unit 12 and shorted NSOURCE to PWELL, which LVS reported.

## 4 Rings

The rings are listed below. Every substrate contact is the net PWELL, and the n-well of the PMOS units holds only NWELL taps.

| Ring | Diffusion | Net | Encloses |
|---|---|---|---|
| PMOS guard ring | N+, 0.6 um, in the n-well | NWELL | both PMOS rows, the spines and MFP, MFQ, MFD |
| PMOS outer ring | P+, 0.6 um | PWELL | the PMOS n-well |
| NMOS guard ring | P+, 0.6 um | PWELL | the NMOS row and its gate contacts |
| NMOS outer ring | N+, 0.6 um, in its own n-well | VDD | the NMOS guard ring |

The PMOS outer ring's top side and the NMOS outer ring's bottom side lie under the NWELL and PWELL straps, in slots of the straps' Metal1. Five Metal2 ties join the PMOS outer ring to the NMOS guard ring across the NMOS outer ring.

## 5 Metal for the discharge

Every cross-section that carries a whole discharge holds at least 33 um of metal width summed over its layers, 40 mA per um at 1.33 A, as the drawn BigFET carries. The table below gives them.

| Net | Cross-section | Summed width | Vias |
|---|---|---|---|
| PAD | plate at the top edge, Metal4 and Metal5 | 2 x 123.4 um | 6624 Via3 and 6624 Via4 on the drains |
| PAD | plate between the arrays, to the NMOS row | 2 x 100.8 um | |
| NWELL | strap, Metal1 10.5 um, Metal2 and Metal3 12.3 um | 35.1 um | 1159 Via1 and 1159 Via2 |
| PWELL | strap, Metal1 10.4 um, Metal2 and Metal3 12.2 um | 34.8 um | 1179 Via1 and 1179 Via2 |

A drain stripe carries Metal1 1.06 um wide and Metal2 and Metal3 0.73 um wide, as wide as its two columns of Via1 to Via4 up to the plate. A tap stripe carries Metal1 0.7 um wide with two columns of Via1 and Via2, and Metal2 and Metal3 1.9 um wide to its strap. Within the PMOS channel stacks the tap stripes run on Metal2 alone, which leaves Metal3 free for the PSOURCE line of each row. The PAD plate has 1 um slots over every sixth tap stripe, since the kit's deck asks for slits in metal wider than 30 um.

## 6 Series resistance

The series resistance of each unit was recounted from the drawing with the maximum values of the SG13G2 Process Specification (22 ohm per contact, 20 ohm per via, 0.135 ohm/sq for Metal1 and 0.103 ohm/sq for Metal2 to Metal5), and design/ain_esd.spice and bench/flat_ip.spice carry it. Contacts and vias were counted in the GDS. A tap stripe serves two units, so each unit is given the contacts of one stripe. Metal that several units share counts as many times as it carries units, since the resistor of ain_esd.spice is one unit's over the unit count. The junction term stays 486 and 339 ohm um over the schematic's 27.0 and 59.32 um. The recount is compared with the planned estimate below.

| Term | PMOS unit, drawn (ohm) | NMOS unit, drawn (ohm) |
|---|---|---|
| Junction, diffusion and well | 18.00 | 5.71 |
| Drain contacts (70, 166) | 0.31 | 0.13 |
| Drain Via1 to Via4 (56, 136 each) | 1.43 | 0.59 |
| PAD plate from the top edge | 0.66 | 0.71 |
| Tap contacts (35, 86) | 0.63 | 0.26 |
| Tap Via1 (56, 142) | 0.36 | 0.14 |
| Tap stripes to the strap | 0.97 | 0.27 |
| Strap across to its edge | 0.34 | 0.17 |
| Junction resistor, drawn (RPS, RNS) | 22.70 | 7.98 |
| Junction resistor, planned | 20.5 | 7.25 |
| Channel resistor, drawn (RPC, RNC) | 439 | 243 |
| Channel resistor, planned | 23 | 22.2 |

Both junction resistors stay under the 25.0 and 8.68 ohm at which every steering row held in the resistance sweep of design note "Steering series resistance". They hold only while the level above lands on the NWELL and PWELL straps along their edges. Fed from the two ends of the cell instead, the straps add 2.66 and 1.21 ohm per unit in place of 0.34 and 0.17 ohm, which takes the units to 25.0 and 9.0 ohm.

The channel resistors are set by the shared PSOURCE and NSOURCE wiring (for the PMOS, 107 ohm in the Metal3 line of a row, 167 ohm in the Metal4 vertical and 100 ohm in its Via3 and Via4), since every unit's channel current runs through them. The NSOURCE count holds the Metal2 riser of each unit over the guard ring and the 1.45 um Metal3 line above it (92 ohm), which replaced the Metal1 line beside nmos_lower (section 3). The channels carry about 0.1 % of the discharge (design note "Steering gate window"), so the whole resistors drop about 10 mV at the channels' 1 mA.

An rc extraction of the drawn cell (`make pad-rc`, doc/pad_rc.csv, Magic's typical sheet and via values) spreads 1 A over the units' terminals on each net and gives the figures below per unit. design/ain_esd.spice and bench/flat_ip.spice carry the larger of count and rc extraction on the pad side and on the source lines, and the count on the tap side, since Magic lumps the n-well into one node and treats the substrate as a resistive sheet.

| Path | Count (ohm) | rc extraction (ohm) | Carried (ohm) |
|---|---|---|---|
| PMOS pad side | 2.40 | 3.42 | 3.42 |
| NMOS pad side | 1.43 | 1.87 | 1.87 |
| PSOURCE line | 437 | 621 | 621 |
| NSOURCE line | 242 | 304 | 304 |
| rps, rpc, rns, rnc | | | 23.72, 624, 8.42, 306 |

About 70 % of the rc figure on the pad side is common to every unit and lies in the few resistors by which Magic joins the PAD port to its mesh of the plate. One unit alone sees 0.93 ohm (PMOS) and 0.60 ohm (NMOS) to the port, while the count's plate term assumes the level above along the whole top edge. Two changes that lower the plate's resistance by the count were tried and dropped, because the rc figure, which is carried, did not follow them, as the table below shows.

| Trial | Count, pad side per unit | rc extraction, PMOS and NMOS unit |
|---|---|---|
| reworked cell | 2.40, 1.43 ohm | 3.419, 1.868 ohm |
| TopMetal1 strips of at most 25.2 um over the plate, one TopVia1 array each | about 1.9, 0.95 ohm (estimated, not counted) | 3.408, 1.858 ohm |
| the same, with the PMOS plate slots ended below the NWELL strap | lower still (not counted) | 3.721, 1.990 ohm |
| PAD port label along the whole top edge, with the TopMetal1 strips | | 3.408, 1.858 ohm |

A third column of Via1 to Via4 on each drain, with its Metal1 to Metal3 1.14 um wide, took the rc figures to 3.188 and 1.776 ohm per PMOS and NMOS unit, but the wiring capacitance on PAD to 1.37 pF from 1.13 pF (section 7), and was dropped.

## 7 Pad capacitance

Magic's extraction puts 1.13 pF of wiring capacitance on PAD beside the junctions of the devices (1.11 pF before the strap rework, whose Metal3 lines lie under the plate), 0.57 pF to NWELL and 0.45 pF to PWELL, most of it between the drain stripes' metal and the tap stripes beside them (`signoff extract signoff/pad_cells.toml pad_steer`, extracted). With the drains' Metal2 and Metal3 as wide as their Metal1 (1.06 um) it was 1.28 pF. A trial with PAD strips over the drains in place of the plate took those 1.28 pF to 1.16 pF, but added about 0.9 and 0.5 ohm per PMOS and NMOS unit, and was dropped. The added pad capacitance of the whole extracted cell was not measured (make pad-cap runs on the schematic pad).

## 8 DRC and LVS

The cell has no DRC violation in the kit's KLayout deck and matches the schematic with 17 devices and 7 ports (`signoff run` with `--only drc,lvs` on a scratch copy of signoff/pad_cells.toml that lists pad_steer alone). Density and antenna rules were not run. The failures met on the way are listed below.

| Check | Seen | Cause | Fix |
|---|---|---|---|
| LVS | cap_cmim top plate on a net of its own, apart from vdd_slow | the stack's TopVia1, drawn as a single 0.42 um area, did not join TopMetal1 to Metal5 | 1.0 um TopVia1 area with its Metal5 and TopMetal1 enclosures |
| Cnt.f | MFN's PAD contact 0.07 um from the gate | contact placed for the other side's spacing | contact moved to 0.11 um |
| M1.d, M2.d, M3.d | lone via pads under minimum area | 0.32 um square pads | pads of a lone cut stretched along one axis |
| M3.b | stretched pads 0.145 um from the next Metal3 line | pads stretched across the lines | stretch axis chosen per stack |
| M1.b | pmos_mid contact 0.17 um from the follow line | contact's Metal1 end cap | lines moved by 0.01 to 0.02 um |
| LU.d, LU.d1 | ring sides with no contact for more than 6 um | sides left bare under the straps | sides contacted in slots of the straps' Metal1 |
| Slt.c.M4, Slt.c.M5 | PAD plate wider than 30 um | the deck asks for slits | 1 um slots over every sixth tap stripe |
| LVS | PWELL and NSOURCE shorted | the NSOURCE riser of unit 12 ran into a substrate tie | ties moved onto tap stripes |
| M2.b | 0.18 um from an nmos_upper Via2 pad to an nmos_lower Via1 pad | Via2 pads stretched along the stack | stretched across the row |

A first drawing ran PSOURCE and NSOURCE on the 0.24 and 0.16 um Metal1 lines of the channel stacks, about 600 ohm per unit by the same count, and had its straps landed at one end of the cell, about 9 ohm more per PMOS unit. The Metal3 source lines and the straps landed along the cell edges replaced them.

## 9 Stress figures of the extracted cell

The thin steering figures of the extracted cell were run before and after the strap rework with `signoff sim signoff/ain_esd.toml BENCH --corner C --at ... -D pad_secondary_layout= -j 1`, which simulates pad_steer from build/sliced/pad_steer.spice and pad_secondary from its schematic. The "before" column is the first drawing with its own carried resistors (rnc 290 ohm), the "after" column the reworked drawing with rnc 306 ohm, except the powered +2 kV case, which was run on both drawings with rnc 306 ohm. The table gives them.

| Row | Case | Limit | Before | After |
|---|---|---|---|---|
| steer_nmos_vds | hbm_pad, ss_cold, +2 kV, 2 ns | 2.0 V | 1.984 V | 1.948 V |
| powered_steer_oxide | hbm_pad_powered, ff_cold, -2 kV, 2 ns, header 1 ohm, idle 1 | 2.8 V | 2.775 V | 2.775 V |
| powered_steer_pmos_vds | the same | 2.2 V | 2.154 V | 2.153 V |
| powered_steer_nmos_vds | hbm_pad_powered, ss_cold, +2 kV, 2 ns, header 1 ohm, idle -1 | 2.0 V | 1.970 V | 1.961 V |
| powered_steer_nmos_vds | the same at vdd = 1.32 V | 2.0 V | 1.988 V | 1.979 V |
| powered_steer_nmos_vds | the same, open and 10 ohm headers, at 1.08 and 1.32 V | 2.0 V | | 1.927 to 1.952 V |
| steer_nmos_vds | hbm_pad, ss_hot and tt, +2 kV, 2 ns | 2.0 V | | 1.828 and 1.803 V |
| steer_nmos_vds | hbm_pad, ss_cold, -2 kV, 2 ns | 2.0 V | | 0.957 V |

The schematic view of the powered +2 kV case at 1.08 V (`-D pad_steer_layout= -D pad_steer_sliced=`) reads 1.936 V. The case at 1.32 V, with the pad idling at VSS, keeps the least margin of the cases run, 21 mV. The pad peak of the first three cases did not move (3.467 and -1.455 V), since the strap rework changes no path of the discharge. powered_steer_oxide and powered_steer_pmos_vds are set by the pad's negative excursion (VDD at 1.32 V against the pad near -1.45 V across MNU's oxide, and follow, which goes down with the pad, against VDD across MFD), and so by rns. They keep 25 and 47 mV of margin, and an aim of 2.75 V for the oxide would need the NMOS pad side about 0.47 ohm per unit lower in the carried figure, which section 6 did not reach. steer_pmos_vds of the powered +2 kV case above rose from 1.254 to 1.306 V (limit 2.2 V), most likely through the coupling of pmos_mid to the PAD plate, which was not checked apart. Other corners, headers and edges were not run.

