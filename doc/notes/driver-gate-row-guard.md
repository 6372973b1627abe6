# Guard ring of a one-sided gate row

## Seen
The redrawn clamp_driver first failed DRC in `signoff run signoff/clamp_core.toml --only drc,lvs`, while its LVS matched. The errors were 72 of pSD.i (pSD enclosure of a PFET gate, 0.3 um) and 10 of pSD.j (pSD space to an NFET gate, 0.3 um), all at y = 2.81, the lower edge of the gates of every transistor.

## Cause
The driver's transistors have their gate row on top only (`botc 0`), so that the source strips can run down to the rail on Metal2. Without the bottom row the kit's Magic generator moves the channel 0.095 um down and shrinks the guard ring around it, which leaves the ring's tap diffusion 0.25 um below the gates. The pSD edge between the channel and the tap then lies closer to the gate than the 0.3 um that both rules ask for.

## Fix
layout/clamp_driver.tcl passes `set_y_to_guard 0.4` to the generator. Its default for these devices is 0.22, so the ring moves out by 0.18 um and the tap ends 0.43 um below the gates. The device rows were raised by the same 0.18 um to keep the ring on the rail. The next run passed DRC once a Metal3 spacing error of the new routing was mended, and LVS still matched.
