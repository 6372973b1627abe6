# Layout of pad_secondary

## 1 Floorplan

layout/pad_secondary.tcl draws the cell with the kit's Magic device generators and painted metal (`make build/gds/pad_secondary.gds`, which adds the implant layers of rppd and rhigh). The two rhigh resistors are one array of 18 um segments, left to right RTS and RSG, followed by RISO and a column that holds MSEC at the bottom, MSGD and MDET above it. CTS lies over RTS and CSG over the column, on Metal5 and TopMetal1. The plot is doc/plots/pad_secondary_layout.png (`make doc/plots/pad_secondary_layout.png`).

The devices are drawn as listed below, at the schematic's sizes.

| Device | Drawn as | Nets |
|---|---|---|
| RISO | rppd 2 um by 16 um, one segment | PAD at the top head, CORE at the bottom head |
| RSG | rhigh 0.5 um, 6 segments of 18 um in series | GATE and SG, both on bottom heads |
| RTS | rhigh 0.5 um, 8 segments of 18 um in series | TRIG and TSLOW, both on top heads |
| MSEC | sg13_lv_nmos 2.4 um by 0.13 um, P+ ring | drain CORE, gate SG, source and ring VSS |
| MSGD | sg13_lv_nmos 2 um by 0.13 um, P+ ring | drain SG, gate, source and ring VSS |
| MDET | sg13_lv_pmos 4 um by 0.2 um, N+ ring in its n-well | drain SG, gate TSLOW, source and ring CORE |
| CTS | cap_cmim 8 um by 8 um | top plate TSLOW, Metal5 plate VSS |
| CSG | cap_cmim 4 um by 4 um | top plate PAD, Metal5 plate SG |

The 18 um segment divides both resistors and is about as tall as RISO. The segments sit at a pitch of 0.8 um, so that the pSD, nSD, SalBlock and EXTBlock shapes of neighbours overlap instead of leaving gaps under their spacing rules (0.31 um for pSD and EXTBlock, 0.42 um for SalBlock). Neighbouring heads are joined on Metal1 and Metal2. Netgen merges the series segments, and the extracted netlist simulates them as they are drawn: the kit's rhigh model adds 160 ohm at each head (80 ohm um over the 0.5 um width), so the segments add 2.2 kOhm to RTS and 1.6 kOhm to RSG, about 0.5 % of each.

The ports lie on the cell's edge, and the probed nets SG and TSLOW carry labels.

| Port | Layer | Edge | Use |
|---|---|---|---|
| PAD | Metal3, 2 um | top | from the RISO head, with a Via2 array; also the CSG top plate |
| CORE | Metal2, 0.8 um | bottom | a track from the RISO head and the MSEC drain to MDET's ring |
| GATE | Metal2 | bottom | end of RSG |
| TRIG | Metal2 | top | end of RTS |
| VSS | Metal1 | bottom | the cell ring |
| SG (label) | Metal3 | | a track left of the column |
| TSLOW (label) | Metal2 | | from the last RTS head to the MDET gate and the CTS top plate |

## 2 Size

The drawn ring is 23.6 um wide and 24.2 um tall. Its pSD reaches 0.03 um further, so signoff reports 23.66 um by 24.26 um, 573.99 um2. The height is the 18.86 um of a segment with its heads, a 2 um channel below it for GATE and SG, a 2 um channel above it for TRIG, TSLOW and the PAD stack, and the ring. The width is the 14 segments (11.7 um between the outer poly edges), 1.55 um to RISO, RISO's 2 um, the CORE and SG tracks, and the column, whose width is set by MDET's 2.52 um n-well and its 1.14 um to the ring. The column leaves room above MDET. A lower cell would need shorter segments and so more joints, which the design note on the operating point of the extracted secondary cell weighs against.

## 3 Ring and substrate taps

The cell has its own P+ ring on VSS, 0.6 um wide with one contact row and Metal1 over its whole length, and the VSS port is on it. MSEC and MSGD keep the generator's P+ rings, so every N+ diffusion is within 1 um of a substrate tap, far inside the 20 um of the latch-up rule. Both rings are joined to the cell ring by Metal1 2 um wide, and MSEC's source strap runs into that joint, which carries its channel current. MDET's n-well is ringed by the generator's N+ tap, which is tied to MDET's source and joined to the CORE track by a via. The resistors are drawn without the generator's guard ring, because that ring would fall under the nSD that the GDS step adds to rhigh. The cell ring taps the substrate around them instead, at least 0.94 um from the segments' implant. In the extracted netlist every substrate terminal (both NMOS bulks and the bodies of every resistor) is VSS.

## 4 DRC and LVS

The cell was checked with `signoff run` on a scratch copy of signoff/pad_cells.toml that lists pad_secondary alone (`--only drc,lvs -j 1`). LVS matched from the first run (8 devices and 5 ports). DRC failed twice before it passed.

- The first run gave 25 errors of M2.d (Metal2 area at least 0.144 um2) at the rhigh heads. The segments were joined on Metal1 only, and the generator's own Metal2 pad on a head is 0.36 um by 0.37 um (0.133 um2). The joints are now drawn on Metal2 as well.
- The second run gave one M2.d error at the gate contact of MSGD, whose gate is tied to its ring on Metal1, so that its Metal2 pad has no other metal. The pad is grown to 0.2 um by 0.82 um.

The third run passed DRC with zero errors and LVS with a match. `signoff extract signoff/pad_cells.toml pad_secondary` writes build/extracted/pad_secondary.spice with the 14 rhigh segments, RISO, the three transistors and the two MIMs.

## 5 Extracted wiring capacitance

The wiring capacitance of the inner nets in that netlist is listed below. The resistor bodies also couple to floating body nodes, as in clamp_trigger, and those are left out.

| Net | VSS | CORE | PAD | TSLOW or SG |
|---|---|---|---|---|
| SG | 3.44 fF | 2.79 fF | 0.73 fF | 0.15 fF |
| TSLOW | 4.13 fF | 0.34 fF | 0.84 fF | 0.15 fF |

Most of the coupling from SG to CORE is in MDET, whose drain (SG) lies between its source and its ring, both on CORE. A flattened extraction of the cell with MDET's Metal1 and Metal2 erased left 0.94 fF of it. It is the largest change on SG against the schematic. The lower gate_peak of the extracted cell in the powered +2 kV zap at ss_cold (section 6) agrees with CORE coupling onto SG, but was not traced to it, and in the powered -2 kV zap the lowest SG moved by 7 mV.

## 6 Extracted runs

The runs below compare signoff/ain_esd.toml as it stands (pad_secondary schematic) with a scratch copy that gives pad_secondary its layout, so that pad_secondary is extracted beside the extracted core and pad_steer stays schematic. The extracted cell adds 12 rhigh instances and about 130 capacitors. The run times are those of ngspice alone, rerun with one thread on the deck that signoff wrote, on a machine shared with other jobs.

hbm_pad at ss_hot, rise 2 ns (`signoff sim CONFIG hbm_pad --corner ss_hot --at zap=Z --at rise=2`):

| zap | pad_secondary | gate_peak | pad_peak | Run time |
|---|---|---|---|---|
| 2000 | schematic | 1.3717 V | 3.4239 V | 18.0 s |
| 2000 | extracted | 1.3717 V | 3.4239 V | 18.5 s |
| -2000 | schematic | 0.8172 V | 1.2826 V | 18.5 s |
| -2000 | extracted | 0.8176 V | 1.2826 V | 19.0 s |

hbm_pad_powered at the cases that bind the secondary's rows (`signoff sim CONFIG hbm_pad_powered`, header 0 is the open header):

| Case | pad_secondary | gate_peak | secondary_oxide | Lowest SG |
|---|---|---|---|---|
| ss_cold, vdd 1.32 V, +2 kV, rise 10 ns, open, idle VSS | schematic | 1.9516 V | 1.507 V | 0.00 V |
| same | extracted | 1.8650 V | 1.505 V | 0.00 V |
| ff_cold, -2 kV, rise 2 ns, open, idle VDD | schematic | 1.3007 V | 2.149 V | -0.855 V |
| same | extracted | 1.3007 V | 2.143 V | -0.863 V |

The top-of-supply rows were run on both views at tt, ss_cold and ss_hot, vdd 1.32 V, +2 kV, both edges, every header and the pad idling at VDD and at VSS (36 runs each, `--at vdd=1.32 --at zap=2000 --at rise=2,10 --at header=0,10,1 --at idle=1,-1`). In six extracted runs (ss_cold, pad idling at VDD) the operating point failed and the pad started near VSS, which the design note on the operating point of the extracted secondary cell describes. Those runs are left out of the figures below. In the other 30, gate_peak moved by -0.128 to +0.101 V against the schematic cell, and the worst of each corner is listed below.

| Corner | Schematic cell | Where | Extracted cell | Where |
|---|---|---|---|---|
| tt | 1.8688 V | 1 ohm, idle VDD, 10 ns | 1.8977 V | 1 ohm, idle VDD, 10 ns |
| ss_cold | 1.9516 V | open, idle VSS, 10 ns | 1.8718 V | open, idle VSS, 2 ns |
| ss_hot | 1.9260 V | 1 ohm, idle VDD, 10 ns | 1.9373 V | 1 ohm, idle VDD, 10 ns |

With a valid start (the design note on the operating point of the extracted secondary cell) the six ss_cold cases reach 1.9699 V with the drawn cell (open header, 10 ns) against 1.9124 V with the schematic cell, 30 mV under the 2.0 V of powered_secondary_vds_high. That is the drawn cell's worst figure on the top-of-supply rows.

secondary_oxide peaked at 1.7271 V (schematic) and 1.7223 V (extracted), both at ss_hot with the header open, the pad idling at VSS and the 2 ns edge. The other locked corners and rows were not run with the extracted cell.
