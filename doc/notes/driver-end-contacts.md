# End contacts of the driver's release NMOS

## Seen
The first drawn clamp_driver failed DRC in `signoff run` of a configuration with the two drawn clamp cells (`--only drc,lvs`): Metal1 and Metal2 below their minimum area (M1.d, M2.d) and below their minimum spacing (M1.b, M2.b) at both ends of MN1. LVS of the same run matched.

## Cause
MN1 is a single finger 0.3 um wide and 20 um long. The kit's Magic generator places a contact pad at each end of the channel that is smaller than the minimum metal area, and with the gate strap switched on it runs the gate contact row over the ends, 0.16 um from those pads.

## Fix
The gate strap is only requested for devices with more than one finger, and the two end pads are grown away from the gate row in layout/clamp_driver.tcl. The same run then passed DRC and LVS on both cells. The extracted driver gave the same hbm_vdd figures as the schematic within 2 ps of gate delay (`signoff sim` of a copy of signoff/ain_esd.toml with layout keys for the trigger and driver, tt and ss_cold, extracted against schematic).
