# Clamp fired late from a charged rail

## Seen
With the domain powered and its header open, a 2 kV zap into VDD took the rail to 3.32 V at tt, rise 2 ns, against 2.4 V (first-cut driver, extracted core, a scratch deck built as hbm_vdd_powered is now). GATE passed 1.2 V about 1.7 ns after the zap step, where the unpowered run (hbm_vdd) needs 0.33 ns from the rail's 0.5 V crossing. Behind a 1 ohm header the same zap reached 2.21 V, because the header itself returns about 1 A into the supply.

## Cause
From the powered state TRIG, N2 and GATE start at their off levels, a full supply away from firing. The capacitors that preset the firing state from 0 V did nothing from there. CN2 (0.6 pF) lost to the gate coupling of MP3, so N2 rose with the rail, the 12 um second-stage PMOS kept pulling N2 up until N1 flipped, CH (0.6 pF) made N1 slow to flip, and the 20 um last-stage NMOS held GATE down against MP3.

## Fix
The driver was reworked so that each stage moves toward firing on a rail step from either state, within the limits set by the other rows. The attempts, all schematic, zap into VDD at ss_hot, rise 2 ns, with the header open and at 10 ohm:

| Attempt | Change | Open (V) | 10 ohm (V) | Cost |
|---|---|---|---|---|
| 0 | first cut | 3.32 (tt) | 3.16 (tt) | |
| 1 | last-stage NMOS 0.3 um by 8 um, no CH, MP1 60 um, CN2 3 pF, CB 5.4 pF | 2.41 | | ramp supply current 7.7 mA at ff_hot, clamp leakage 1.94 uA at ff_hot |
| 2 | hold moved to N2 (1 MOhm rhigh, CN2 0.6 pF), MN2 32 um, MP3 300 um, CB 9.6 pF | 2.40 | | clamp leakage 2.40 uA at ff_hot, since MN2 leakage through the resistor leaves N2 below VDD |
| 3 | as 2 with 250 kOhm, CN2 2.4 pF and MN1 1 um | 2.41 | | ramp supply current 1.48 mA at ff_cold, hold 812 ns at ss_hot |
| 4 | hold back on N1 (CN1 0.6 pF, MN1 0.3 um by 40 um), N2 timer 250 kOhm with CN2 0.6 pF, MN2 16 um, MP3 300 um, CB 9.6 pF | 2.69 | 2.58 | the first stage trips on the 5 us ramp at the ff_hot_low_wcs crossing (120 mA, make crossings) |
| 5 (built) | as 4 with CN1 1.18 pF and MN1 0.6 um by 40 um | see the datasheet | | none on the locked rows |
| 6 | as 5 with two 600 um by 0.13 um PMOS in series from VDD to GATE beside MP3, both gates on TRIG | 2.64 (ff_hot) | | GATE passes the starting rail 0.73 ns after the step; clamp leakage 2.48 uA at ff_cold (driver 1.22 uA) |
| 7 | as 5 with CN2 4.8 pF (40 by 80 um), R2 31 kOhm (11.5 um) so that N2 keeps its constant, MP3 400 um | 2.54 (ff_hot) | | 0.68 ns; clamp leakage 1.70 uA at ff_cold |
| 8 | as 5 with CN2 7.2 pF (60 by 80 um), R2 21 kOhm (7.7 um), MP3 500 um | 2.48 (ff_hot), 2.48 (ff_cold), 2.44 (tt), 2.42 (ss_hot), 2.38 (ss_cold) | 2.41 (ff_hot) | 0.67 ns (ff_hot), 0.74 ns (ff_cold); clamp leakage 1.77 uA at ff_cold; none on the other rows tried |

Attempt 5 meets every locked row at the schematic corners tried (the sign-off run and make crossings, quoted in the datasheet) and the powered rail behind 1 ohm. The charged rail with the header open or behind 10 ohm stays above 2.4 V. Every lever that brought it lower cost ramp_current or clamp_leakage, which are the specification's rows, so those two cases stand in signoff/pending with the figures of the sign-off run.

## Charged-rail turn-on

Attempts 6 to 8 aimed at GATE passing the starting rail within 0.3 ns of the step at ff_hot and ff_cold. They were run with `--schematic`, so the trigger and the BigFET came from their schematics as well, 2 kV into VDD with the header open and a 2 ns edge. The rail figure is hbm_vdd_powered's vdd_peak and the delay its gate_step_delay_ns. The ff_hot runs of attempts 7 and 8 used a scratch copy of that bench which also saved TRIG, N1 and N2, and their delay was taken from its record with the same measurement. The leakage is the leakage bench at 1.32 V and 85 C. The built driver gives 2.794 V, 0.680 ns and 1.764 uA there (ff_hot for the rail and delay, ff_cold for the leakage), and extracted 2.803 V, 0.679 ns (ff_hot), 2.793 V, 0.734 ns (ff_cold) and 1.753 uA.

Attempt 6 put a fast path on TRIG, which holds the old rail. Its 1200 um of gate coupled TRIG from 1.31 to 1.83 V by 0.6 ns after the step, so the path lost its overdrive, and the stack added 0.72 uA of clamp leakage, 0.37 times what one 600 um device of the length sweep leaks at 0.13 um. Stacking at minimum length therefore frees less width than the BigFET's stack suggested.

Attempts 7 and 8 kept N2 at the old rail instead. CN2 large against MP3's gate holds N2 within 0.06 V of the old rail until 0.3 ns after the step (as built it rises 0.26 V by 0.35 ns, review S1), and a shorter R2 keeps N2's time constant for the cold ramp and the release. MP3 still has only about 0.5 V of overdrive 0.3 ns after the step, when GATE is at 0.42 V. Attempt 8 was also run for the other rows on the schematic: ramp_current 0.033 mA (ff_hot, sample 8, `--samples 8`, every corner), rail_peak 2.084 V (ss_hot, 2 ns), hold and hold_tail 2000 ns at every corner and edge, release_current 1.79 uA and one fall (ff_hot, event 1 and 2, header 1), 2.07 V behind 1 ohm (ff_hot, 2 ns), and gate_peak 1.52 V at +2 kV (hbm_pad, ss_cold, 10 ns edge) with every steering row met. With the header open it gave 2.38 V at ss_cold (2 ns) and 2.18 V at ff_hot with the 10 ns edge. The powered pad bench and the -2 kV pad zap were not run with it.

The delay is set by the charge GATE needs rather than by any one stage. The ideal source of the bound delivers 7.8 pC to take the BigFET's gates to 1.32 V (ff_hot, 0.3 ns, a scratch copy of the bound deck that saved its current). With the driver, CB takes back about 7 pC more, because GATE must rise 1.32 V while the rail rises only 0.57 V. The driver's devices see their first threshold of overdrive about 0.2 ns after the step, so about 15 pC would have to come in about 0.1 ns, some 150 mA, from PMOS with at most 0.6 V of overdrive. That is a width of the BigFET's order, which the leakage row does not allow. No attempt met the target, so the driver stays as built (attempt 5), and powered_rail_peak stays pending. Its best figure is 2.48 V at ff_hot (attempt 8, schematic).

### Bound

The turn-on bound (`make bound`, doc/bound.csv) is an analysis, no part of the IP. A behavioural source drives GATE of the extracted BigFET to the clamp's rail 0, 0.3 or 0.4 ns after the step, switching in 20 ps, with the BigFET's buses and the 100 pF decoupling, the rail charged to vdd, the header open, 2 kV and a 2 ns edge. The peak rail voltage is given below in V.

| Corner | 0 ns | 0.3 ns | 0.4 ns |
|---|---|---|---|
| tt | 1.883 | 1.883 | 2.101 |
| ss_cold | 1.948 | 1.948 | 1.948 |
| ss_hot | 2.085 | 2.085 | 2.085 |
| ff_hot | 1.866 | 1.897 | 2.294 |
| ff_cold | 1.766 | 1.809 | 2.142 |

At the slow corners the peak comes later, on the BigFET's own drop, so a delay up to 0.4 ns does not show. This deck gives lower figures than the bound quoted in the review of the powered rework (2.04 and 2.48 V at ff_hot for 0.30 and 0.40 ns). The deck behind those figures is not in the tree, so the difference was not traced.
