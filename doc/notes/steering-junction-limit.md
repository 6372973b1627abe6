# Steering junction limited by the kit's model

## Seen
The first-cut pad cell, with each steering device as one instance of 90 um drain perimeter, gave gate_peak = 4.57 V and pad_peak = 7.09 V at +2 kV, tt, rise 2 ns (`signoff sim signoff/ain_esd.toml hbm_pad --corner tt`, schematic). At -2 kV the pad went to -10.1 V. The rail itself stayed at 1.69 V, so the clamp was not the cause.

## Cause
The kit's MOS junction model (JUNCAP2 in PSP) turns its forward current linear above imax = 1.5 mA per instance, which guards the exponential from overflow. Above that current a single instance behaves like a diode with about 17 ohm in series, whatever its area and perimeter. The steering PMOS therefore dropped 5.4 V at 1.33 A.

## Fix
Each steering device is drawn as 20 units, each with a drain diffusion of its own (4.5 um of perimeter), and netlisted as one instance with m=20, so that each unit's junction is modelled as drawn. The pad then reached 3.55 V and CORE 1.93 V at +2 kV, and -1.87 V and -0.91 V at -2 kV (same bench, tt, schematic).

Note that the model still has no series resistance of diffusion, contacts or metal, so the real drop at 1.33 A can be higher than simulated. The datasheet must say so.

The m=20 units still left the figures on the model's linear slope. The slicing in the note "Steering figures set by the instance count" replaced it.
