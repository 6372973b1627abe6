# Steering currents timed at a pad idling above its peak

## Seen
The first sign-off run with the pad idling at VDD voided three powered runs (hbm_pad_powered at ff_hot, -2 kV, 10 ns edge, header open, 10 and 1 ohm, pad held at VDD through 1 MOhm, extracted core, schematic pad). The measure peak_time found no crossing, so the channel and junction currents that rest on it, and with them every powered row of those runs, had no value.

## Cause
The include timed the steering currents where the pad magnitude first rose through 0.999 of pad_peak. The pad starts at 1.265 V there and falls to only about -1.2 V with the 10 ns edge at ff_hot, so the largest magnitude is its idle level at the start of the run, and nothing rises through it.

## Fix
The currents are read where the pad's swing from its level before the zap first reaches 0.999 of its largest swing, which is the zap's peak from any idle level and the same point as before for a pad that starts at 0 V. tests/test_steer_stress.py has both signs from a pad idling at 1.3 V, and the negative case fails with the old timing. The same three runs then gave every figure (`signoff sim signoff/ain_esd.toml hbm_pad_powered --corner ff_hot --at idle=1 --at rise=10 --at zap=-2000 --at header=0,10,1`), powered_steer_oxide at most 2.571 V and powered_steer_pmos_vds 2.056 V.
