# Pad leakage over budget at ff and 85 C

## Seen
The pad cell sized from the plan leaked 45 nA at ff_hot with the pad at 0.66 V (`signoff sim signoff/ain_esd.toml leakage --corner ff_hot`, schematic). The steering NMOS gave 21.6 nA, the secondary 15.3 nA and the steering PMOS 8.6 nA.

## Cause
sg13_lv_nmos leaks more at longer length and at narrow width. The secondary at 0.26 um length leaked four times the plan's estimate, and the steering NMOS units at 0.2 um length twice their share.

## Fix
The secondary went to minimum length (3.3 nA), since it conducts whenever the pad is high and only CORE faces it. The steering NMOS units went to 0.15 um wide and 0.15 um long (10.7 nA), still above minimum length, and the steering PMOS to 0.4 um length (6.5 nA). The pad then leaked 20.5 nA at ff_hot (same bench, schematic).
