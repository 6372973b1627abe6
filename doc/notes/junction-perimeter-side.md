# Junction perimeter read on one side only

## Seen
With the steering cell extracted, the rows steer_pmos_perimeter and steer_nmos_perimeter read 1540.1 and 1344.6 um (junction bench of the CI run on 21d4f27), against 1620 and 1424 um on the schematic, although the drawn drains hold 27.38 and 59.76 um per unit.

## Cause
bench/junction.py counted pd of devices whose drain net is PAD. Magic names PAD the source of every extracted MPP and MNU, so the slicing step leaves a sixteenth of each drain on the host's ps, and only the 15 slice instances, which have their drain on PAD, were counted.

## Fix
The bench counts one junction on PAD for each device: its drain where the drain is on PAD, else its source. The slices keep their drain, since their source on PAD is a stub of 1e-18 m2. The rows read 1644.1 and 1435.5 um in the final CI run (tests/test_junction.py has a device with its source on PAD).
