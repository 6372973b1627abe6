# Secondary at the top of the supply and from every idle level

## 1 Seen

In a powered +2 kV pad zap at vdd = 1.32 V with slow or typical process, CORE reached 2.03 to 2.12 V against the 2.0 V of powered_secondary_vds, worst 2.124 V at ss_cold_high_bcs with the header open and the 2 ns edge (make crossings, hbm_pad_powered, extracted core, schematic pad). The locked corners at 1.32 V are both fast, so CI read at most 1.966 V.

The pad was then also started from VDD and from VSS through the 1 MOhm of an electrode (the new idle parameter of hbm_pad_powered). From VDD the old cell was worse still, 2.003 V at ss_cold_high behind 1 ohm with the 10 ns edge, where the 2 ns edge alone had been run before.

## 2 Cause

The detector fires once CORE passes TRIG by a PMOS threshold, and TRIG sits at the supply before the zap, so the CORE peak follows the supply. Two effects added to it. With a 10 ns edge the rail rises for about 6 ns before the clamp fires, TRIG follows it by about 0.12 V, and the threshold moves up with it. When the clamp then fires, the pad falls by about 0.6 V in 0.4 ns and CORE peaks again while the detector catches up. With the pad idling at VDD, CORE starts at the rail and has only the threshold to climb.

## 3 Fix

The detector's gate is now a slowed copy of TRIG (TSLOW), so it keeps the level of the rail before the zap for about 40 ns, and a small capacitor from PAD lifts SG on the zap's edge, before the detector fires. The pull-down of SG is raised to 300 kOhm so that the detector holds SG against it with less overdrive. The cell keeps its ports PAD, CORE, GATE, TRIG and VSS. Its devices are listed below.

| Device | Size | Between | Purpose |
|---|---|---|---|
| RISO | rppd 2 um by 16 um, 2.1 kOhm | PAD, CORE | isolation, unchanged |
| MSEC | sg13_lv_nmos 2.4 um by 0.13 um | CORE, VSS, gate SG | the secondary, unchanged |
| MDET | sg13_lv_pmos 4 um by 0.2 um, well on CORE | CORE to SG, gate TSLOW | detector, now referred to TSLOW |
| RSG | rhigh 0.5 um by 108 um, about 300 kOhm | GATE to SG | was 50 kOhm |
| RTS, CTS | rhigh 0.5 um by 144 um (about 400 kOhm), cap_cmim 8 um by 8 um | TRIG to TSLOW, TSLOW to VSS | new, about 40 ns |
| CSG | cap_cmim 4 um by 4 um, about 25 fF | PAD to SG | new, the kick on the zap's edge |
| MSGD | sg13_lv_nmos 2 um by 0.13 um, gate, source and bulk on VSS | drain on SG | new, n+ diffusion that holds SG a diode below VSS |

No new device sits on CORE, so the CORE capacitance is unchanged. CSG adds about 25 fF at the pad, and CTS about 100 fF at TRIG behind 400 kOhm, against the trigger's 2 pF (both from the drawn area, make pad-cap was not rerun). In operation TSLOW equals TRIG, so the detector is off as before. On the 5 us ramp TSLOW lags TRIG by about 10 mV. RISO is unchanged, so the isolation noise stays at the 72 nV rms from 0.5 to 150 Hz of the design note on the secondary's drain stress (the model bench was not rerun).

CSG pulls SG down whenever the pad falls. In a powered -2 kV zap with the pad idling at VDD, SG would follow the pad's 2.6 V fall, which is the failure of the trial with a capacitor from CORE to SG (SG at -1.82 V, detector gate-to-drain 3.12 V). MSGD's drain junction holds SG at -0.90 V there, and the detector's gate-to-drain reaches 2.19 V (ff_cold, 1 ohm, 2 ns). With a 1 um MSGD the interim cell reached -0.99 V.

## 4 Attempts

Each attempt was run on two cases with the pad idling at VDD (hbm_pad_powered, +2 kV, extracted core, schematic pad): A at ss_cold_high behind 1 ohm with the 10 ns edge, and B at ss_cold_high_bcs with the header open and the 2 ns edge. The crossings are those of make crossings. Rows without an A figure were run on B only.

| Attempt | A (V) | B (V) |
|---|---|---|
| as built before | 2.003 | 2.124 (own idle) |
| cap_cmim 6 um by 6 um from CORE to SG, rppd 4.2 kOhm, MSGD 1 um | | 1.806 (own idle), 2.171 |
| same, rppd 8.4 kOhm | | 2.112 |
| rppd 4.2 kOhm, detector 8 um, no capacitor | | 2.058 (own idle) |
| CSG 4 um by 4 um from PAD, RSG 50 kOhm, MSGD 2 um | 2.068 | 1.746 |
| same, MSEC 3.2 um or rppd 4.2 kOhm | 2.077, 2.079 | |
| same, RSG 100, 200, 300, 500 kOhm, 1 MOhm | 2.081, 2.067, 1.979, 1.930, 2.007 | 1.730, 1.768, 1.818, 1.908, 2.057 |
| CSG 6 um by 6 um, RSG 500 kOhm | 1.741 | 2.121 |
| CSG 6 um by 6 um behind a diode-connected NMOS, so that it cannot pull SG down, RSG 50 or 500 kOhm | 1.975, 2.006 | 2.024, 2.081 |
| cap_cmim from CORE to VSS, 12 or 16 um square, detector on TSLOW | 1.996, 1.983 | 2.136, 2.105 |
| CSG 4 um, RSG 300 kOhm, detector on TSLOW of 200 kOhm and 6 um square | 1.959 | 1.821 |
| same, TSLOW of 400 kOhm and 8 um square (built) | 1.939 | 1.820 |
| built, MSEC 3.0 um | 1.928 | 1.768 |
| built, detector 6 um | 1.922 | 1.853 |

A larger RSG helps A and hurts B, because a long rhigh loads SG with its own capacitance and the kick divides against it, while a larger CSG helps B and pulls SG further down when the clamp fires. MSEC at 3.0 um would take the secondary's leakage to 4.46 nA at ff_hot, at the edge of its 4.5 nA share, and a wider detector leaks more with the pad at VDD, so neither was kept.

## 5 Results

The binding cases at vdd = 1.32 V were run on the four crossings of make crossings at the top of the supply, +2 kV, every header and both edges, with the pad idling at VDD and at its own level, and at VSS with the 2 ns edge (`signoff sim bench/crossings.toml hbm_pad_powered --corner tt_high,ss_cold_high,ss_hot_high,ss_cold_high_bcs`, 60 runs, extracted core, schematic pad). The worst CORE of each crossing is listed below, with the same runs against a proxy of the reworked steering cell (RPS 27.1 ohm and 6 times the drain junction of XMPP and XMPJ, RNS 11.9 ohm and 8 times that of XMNU and XMNJ, run with the header open and at 1 ohm, the pad at VDD and at its own level, 32 runs).

| Crossing | Before, own idle (V) | Built (V) | Where | Built, steering proxy (V) |
|---|---|---|---|---|
| tt_high | 2.029 | 1.891 | VDD, 1 ohm, 10 ns | 1.857 |
| ss_cold_high | 2.092 | 1.954 | VSS, open, 2 ns | 1.941 (own idle, open, 10 ns) |
| ss_hot_high | 2.085 | 1.925 | VDD, 1 ohm, 10 ns | 1.925 |
| ss_cold_high_bcs | 2.124 | 1.974 | VDD, 1 ohm, 10 ns | 1.982 |

The locked corners were run on signoff/ain_esd.toml with the built cell (extracted core, schematic pad): hbm_pad at every corner, both signs and edges (20 runs), hbm_pad_powered at every corner, edge and header with the pad at VDD and at VSS for +2 kV (60 runs) and at VDD for -2 kV (30 runs), leakage at ff_hot and ff_cold with the pad at mid-supply and at VDD (pad_level 1.32 V), release at ff_hot and ff_cold (both events), and ramp at tt, ff_hot and ff_cold without the mismatch samples. The rows are compared below with the CI run of the cell before, which started every powered zap from the pad's own level.

| Row | Before | Built | Where |
|---|---|---|---|
| gate_peak, function, secondary_vds | 1.330 V | 1.335 V | ss_hot, +2 kV, 2 ns |
| function_typ | 1.155 V | 1.156 V | tt, +2 kV, 2 ns |
| steer_oxide, steer_nmos_vds, steer_pmos_vds | 1.579, 1.685, 1.020 V | 1.578, 1.685, 1.020 V | unchanged |
| powered_gate_peak, powered_secondary_vds | 1.966 V | 1.870 V | ff_cold, VSS, open, +2 kV, 2 ns |
| the same from VDD | | 1.836 V | ff_cold, open, +2 kV, 2 ns |
| powered_secondary_vds_high (1.32 V, tt, ss_cold, ss_hot) | 2.092 V (crossings) | 1.957 V | ss_cold, VSS, open, 10 ns |
| powered_secondary_oxide | 2.228 V (TRIG to CORE) | 2.190 V (TSLOW to SG) | ff_cold, VDD, 1 ohm, -2 kV, 2 ns |
| powered_steer_oxide | 2.647 V | 2.647 V | ff_cold, VDD, 1 ohm, -2 kV, 2 ns |
| powered_steer_nmos_vds | 1.758 V | 1.759 V | ss_cold, VSS, open, +2 kV, 2 ns |
| powered_steer_pmos_vds | 1.837 V | 1.953 V | ff_cold, VDD, 1 ohm, -2 kV, 2 ns |
| pad_leakage | 22.24 nA | 22.24 nA | ff_cold |
| pad leakage, pad at VDD | | 25.83 nA | ff_cold |
| clamp_leakage | 1.753 uA | 1.753 uA | ff_cold |
| release_current, release_falls | 1.694 uA, 1 | 1.694 uA, 1 | ff_hot, supply step |
| ramp_current | 0.027 mA (sample 5) | 0.025 mA, nominal only | ff_hot |

The secondary's share of the pad leakage (the current into the cell at PAD less the current out at CORE, read from the leakage bench's record) is 3.363 nA at ff_cold and 3.361 nA at ff_hot with the pad at mid-supply, as before, and 9.64 nA at ff_cold with the pad at VDD (9.48 nA before, 25.67 nA in all), most of it the detector at zero gate voltage.

The pad's idle level moves the figures as follows. For +2 kV, CORE peaks highest from VSS with the header open and from VDD behind 1 ohm with the 10 ns edge, and the pad's own level lies between both, or within 1 mV of the higher, in every case that was run from all three. For -2 kV the pad from VDD falls furthest, which binds the steering PMOS (1.953 V against 1.837 V from its own level) and SG. The oxide figures of the detector and the secondary at ff_cold with the 2 ns edge behind 1 ohm are listed below in volts (hbm_pad_powered, extracted core, schematic pad). Every figure of a +2 kV zap is near its idle value, and at 1.32 V the tt corner reaches 2.196 V from TSLOW to SG.

| Zap, idle | TSLOW to SG | TSLOW to CORE | SG to CORE | SG to VSS | Lowest SG |
|---|---|---|---|---|---|
| +2 kV, VDD | 1.313 | 1.010 | 1.301 | 1.317 | 0.00 |
| +2 kV, own level, header open | 1.313 | 1.028 | 1.075 | 1.416 | 0.00 |
| +2 kV, VSS | 1.313 | 1.307 | 1.146 | 1.338 | 0.00 |
| -2 kV, VDD | 2.190 | 2.079 | 1.938 | 0.896 | -0.896 |
| -2 kV, own level | 2.097 | 2.097 | 1.183 | 0.802 | -0.802 |
| -2 kV, VSS | 1.928 | 2.125 | 0.655 | 0.645 | -0.645 |

## 6 Rows

The powered rows now start every pad zap with the pad at VDD, and a second set of rows (names ending in _vss) runs the +2 kV zap from VSS with the header open at both edges, where VSS binds. powered_secondary_oxide and powered_secondary_oxide_vss read the largest of the four oxide figures against 2.8 V. powered_secondary_vds_high and powered_secondary_vds_high_vss hold the top of the supply at tt, ss_cold and ss_hot through vdd = 1.32 V in the row's `at`. Against the rows before, this adds 34 runs of hbm_pad_powered to a sign-off (10 from VSS at the locked corners, 24 at the top of the supply), about 15 CPU-minutes at 25 s a run.

The ss_cold_high_bcs crossing combines res and cap bcs with slow cold process, which no locked corner does, so it stays a record of make crossings (1.974 V, 26 mV under the row). make crossings was later run again with the powered rows' idle levels and the repaired steering cell, and that crossing reads 1.978 V there (pad from VDD, 1 ohm, 10 ns edge, doc/crossings.csv).
