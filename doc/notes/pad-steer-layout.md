# Steering cell layout

## 1 Floorplan

pad_steer is drawn by layout/pad_steer.tcl (`make build/gds/pad_steer.gds`) in raw geometry, with the kit's generators for RF, RVS and CVS. Two rows of 30 PMOS units sit in one n-well in the upper half, one row of 24 NMOS units in the lower half, and the gate window beside them on the right (doc/plots/pad_steer_layout.png). Every drain is a vertical stripe of the kit diode's width, 1.26 um, with an n+ or p+ tap stripe 1.0 um from each long side (the kit's diodevdd and diodevss cells draw 0.99 and 1.02 um) and the unit's channel stack at the upper end of the stripe. Neighbouring units share their tap stripes, so the unit pitch is 3.76 um (1.26 + 2 x 1.0 + 0.5 um tap).

The cell is 132.6 um wide and 95.9 um high (12,719 um2, the area figure of signoff's LVS). The width is set by the 30 PMOS units of a row (112.8 um of pitch), the Metal2 spines and the gate window PMOS at the row ends (about 10 um), the four Metal4 verticals to the port straps (8.6 um) and the rings. The height is set by the two PMOS rows (2 x 15.73 um), the NMOS row (28.37 um stripe and its 2.3 um stack), the rings between the arrays (about 7 um) and the NWELL and PWELL straps, whose height of about 12.3 um on three layers the 33 um cross-section sets (section 4).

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

Each PMOS unit stacks, above its stripe, a 0.25 um neck, MPP (0.3 um by 0.4 um), the contacted pmos_mid diffusion, MPS (0.3 um by 1.0 um) and its PSOURCE contact. Each NMOS unit stacks a 0.25 um neck, MNU (0.15 um by 0.5 um), nmos_upper, MNM and MNL (0.15 um by 0.15 um), nmos_lower and its NSOURCE contact, the 0.15 um channel widening to 0.30 um pads for the contacts 0.07 um clear of each gate. Gate lines run on poly along each row. follow and VDD on the PMOS gates are also strapped on Metal1, with a gate contact between neighbouring units, and the NMOS gates are contacted at the row end. pmos_mid, nmos_upper and nmos_lower are strapped on Metal1 across their row and pmos_mid across both rows on a Metal2 spine.

The stripes are shortened by the neck's area, so that the drawn drain keeps the schematic's area. Magic's perimeter counts the edge under the gate, which puts it 1.4 % and 0.7 % above the schematic's, as the following table shows (`signoff extract signoff/pad_cells.toml pad_steer`, extracted).

| Unit | Schematic drain | Drawn stripe and neck | Magic, extracted |
|---|---|---|---|
| PMOS (MPP) | 15.42 um2, 27.0 um | 1.26 um by 12.18 um, 0.30 um by 0.25 um | 15.42 um2, 27.38 um |
| NMOS (MNU) | 35.78 um2, 59.32 um | 1.26 um by 28.37 um, 0.15 um by 0.25 um | 35.78 um2, 59.76 um |

Magic's netlist holds 60 lines each of MPP and MPS and 24 each of MNU, MNM and MNL, every line of a device with the same sizes, junctions and nets, so they merge into the schematic's m instances. The slices of the schematic (MPJ, MNJ) are not drawn, since the post-extraction step planned in the ain_esd architecture (section 8) adds them, and signoff's LVS drops them as shorted dummies. The timing of an extracted hbm_pad run was not measured here.

## 3 Rings

The rings are listed below. Every substrate contact is the net PWELL, and the n-well of the PMOS units holds only NWELL taps.

| Ring | Diffusion | Net | Encloses |
|---|---|---|---|
| PMOS guard ring | N+, 0.6 um, in the n-well | NWELL | both PMOS rows, the spines and MFP, MFQ, MFD |
| PMOS outer ring | P+, 0.6 um | PWELL | the PMOS n-well |
| NMOS guard ring | P+, 0.6 um | PWELL | the NMOS row and its gate contacts |
| NMOS outer ring | N+, 0.6 um, in its own n-well | VDD | the NMOS guard ring |

The PMOS outer ring's top side and the NMOS outer ring's bottom side lie under the NWELL and PWELL straps, in slots of the straps' Metal1. Five Metal2 ties join the PMOS outer ring to the NMOS guard ring across the NMOS outer ring.

## 4 Metal for the discharge

Every cross-section that carries a whole discharge holds at least 33 um of metal width summed over its layers, 40 mA per um at 1.33 A, as the drawn BigFET carries. The table below gives them.

| Net | Cross-section | Summed width | Vias |
|---|---|---|---|
| PAD | plate at the top edge, Metal4 and Metal5 | 2 x 123.4 um | 6624 Via3 and 6624 Via4 on the drains |
| PAD | plate between the arrays, to the NMOS row | 2 x 100.8 um | |
| NWELL | strap, Metal1 10.5 um, Metal2 and Metal3 12.3 um | 35.1 um | 1159 Via1 and 1159 Via2 |
| PWELL | strap, Metal1 10.4 um, Metal2 and Metal3 12.2 um | 34.8 um | 1179 Via1 and 1179 Via2 |

A drain stripe carries Metal1 1.06 um wide and Metal2 and Metal3 0.73 um wide, as wide as its two columns of Via1 to Via4 up to the plate. A tap stripe carries Metal1 0.7 um wide with two columns of Via1 and Via2, and Metal2 and Metal3 1.9 um wide to its strap. Within the PMOS channel stacks the tap stripes run on Metal2 alone, which leaves Metal3 free for the PSOURCE line of each row. The PAD plate has 1 um slots over every sixth tap stripe, since the kit's deck asks for slits in metal wider than 30 um.

## 5 Series resistance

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
| Channel resistor, drawn (RPC, RNC) | 439 | 238 |
| Channel resistor, planned | 23 | 22.2 |

Both junction resistors stay under the 25.0 and 8.68 ohm at which every steering row held in the resistance sweep of design note "Steering series resistance". They hold only while the level above lands on the NWELL and PWELL straps along their edges. Fed from the two ends of the cell instead, the straps add 2.66 and 1.21 ohm per unit in place of 0.34 and 0.17 ohm, which takes the units to 25.0 and 9.0 ohm.

The channel resistors are set by the shared PSOURCE and NSOURCE wiring (for the PMOS, 107 ohm in the Metal3 line of a row, 167 ohm in the Metal4 vertical and 100 ohm in its Via3 and Via4), since every unit's channel current runs through them. The channels carry about 0.1 % of the discharge (design note "Steering gate window"), so the 7.3 and 9.9 ohm of the whole resistors drop about 10 mV at the channels' 1 mA. The rows were not rerun with the new values.

## 6 Pad capacitance

Magic's extraction puts 1.11 pF of wiring capacitance on PAD beside the junctions of the devices, 0.57 pF to NWELL and 0.45 pF to PWELL, most of it between the drain stripes' metal and the tap stripes beside them (`signoff extract signoff/pad_cells.toml pad_steer`, extracted). With the drains' Metal2 and Metal3 as wide as their Metal1 (1.06 um) it was 1.28 pF. A trial with PAD strips over the drains in place of the plate took those 1.28 pF to 1.16 pF, but added about 0.9 and 0.5 ohm per PMOS and NMOS unit, and was dropped. The added pad capacitance of the whole extracted cell was not measured (make pad-cap runs on the schematic pad).

## 7 DRC and LVS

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

A first drawing ran PSOURCE and NSOURCE on the 0.24 and 0.16 um Metal1 lines of the channel stacks, about 600 ohm per unit by the same count, and had its straps landed at one end of the cell, about 9 ohm more per PMOS unit. The Metal3 source lines and the straps landed along the cell edges replaced them.
