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

Attempt 5 meets every locked row at the schematic corners tried (the sign-off run and make crossings, quoted in the datasheet) and the powered rail behind 1 ohm. The charged rail with the header open or behind 10 ohm stays above 2.4 V. Every lever that brought it lower cost ramp_current or clamp_leakage, which are the specification's rows, so those two cases stand in signoff/pending with the figures of the sign-off run.
