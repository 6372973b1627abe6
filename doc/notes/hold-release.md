# Hold released during the discharge

## Seen
The first-cut schematic gave hold_ns = 398 ns at tt and rise 2 ns (`signoff sim signoff/ain_esd.toml hbm_vdd --corner tt`, schematic). GATE fell below half the rail at 403 ns, while the tester still drove about 90 mA. The rail then jumped to 1.2 V and the trigger fired again.

## Cause
The release of the hold node was too fast. The release NMOS (MN1, 0.3 um by 8 um) discharged a hold capacitor of 340 fF within a few hundred nanoseconds once TRIG had followed the rail.

## Fix
MN1 was made 20 um long and CH 20 um by 20 um (600 fF). With that, GATE stayed above half the rail to the end of the 2 us window at tt, ss_cold, ss_hot and ff_hot (same bench, schematic), so hold_ns reads 2000.
