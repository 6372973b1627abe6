# Powered firing that never ends

## Seen
With the domain at ff_hot behind a 1 ohm header, a powered firing of the first-cut driver released GATE after about 700 ns and fired again 3 ns later, every 161 ns, drawing 0.32 A from the supply for as long as the run lasted.

## Cause
While the clamp conducts, the header drops the rail to about 1.0 V. The first-cut release was a sharp fall of GATE, so the rail came back through 1 ohm and 100 pF in about 0.1 ns. The trigger saw that 0.32 V step as a new edge, and its weak first-stage NMOS (0.3 um by 20 um) set a trip point of little more than a PMOS threshold.

## Fix
The release is now slow. After the hold, N2 rises through the 250 kOhm rhigh R2 and its 0.6 pF CN2 rather than through a PMOS, the last-stage NMOS is 5 um, and the 9.6 pF boost capacitor CB acts as a Miller capacitance from the rail to GATE, which limits how fast the rail can recover. At ff_hot behind 1 ohm GATE now falls over about 0.5 us, once, for both a supply step and a powered +2 kV pad zap, and the supply current averaged over the last 5 us of 20 us is 1.6 uA (schematic, a scratch deck built as the release bench is now). The header sweep (make header-sweep, doc/header_sweep.csv) records every header from 0.05 ohm to open.
