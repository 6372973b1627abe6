# BigFET current early in the supply ramp

## Seen
With the second stage PMOS (MP2) at 4 um, the BigFET drew up to 0.31 mA during the 5 us ramp at ff_hot (`signoff sim signoff/ain_esd.toml ramp --corner ff_hot`, 8 mismatch samples, schematic). The peak came near 1.1 us, with the rail at 0.3 V and GATE at 0.23 V, nearly the whole rail.

## Cause
At a rail of 0.3 V every driver device is below threshold. N2 is held near VSS by its preset capacitor and the gate of the large last-stage PMOS, and the small MP2 could not lift it, so the last stage drove GATE to the rail. The stacked BigFET conducts a few hundred microamperes at that gate voltage at 85 C and the fast corner.

## Fix
MP2 was widened to 12 um (three fingers), so N2 follows the rail from about 0.3 V and the last stage holds GATE low. The peak fell to 0.032 mA at ff_hot, and rail_peak and gate_peak moved by less than 0.02 V (hbm_vdd and hbm_pad, every corner, schematic). The hold at ff_hot and rise 2 ns fell from beyond 2000 ns to 1434 ns.
