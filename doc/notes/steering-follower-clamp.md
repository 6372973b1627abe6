# Pad follower held too low

## Seen
In the first trial of the stacked steering PMOS, follow (the MPP gate) was fed from PAD through 1 kOhm of rppd and held by a 0.1 um2 n+ junction to the NMOS p-well tap. In a powered -2 kV zap (ff_cold, 1 ohm header, rise 2 ns) follow went to -1.26 V with the pad at -1.39 V, MPP pulled pmos_mid down to -0.83 V, and MPS had 2.15 V from drain to source against 2.2 V. The run was a scratch copy of the hbm_pad_powered run deck of `signoff sim` with pad_steer replaced (extracted core, schematic pad).

## Cause
The p-well tap sits behind the NMOS series resistance and falls to -0.3 V in that zap. The small junction then needed about 0.95 V at the 0.13 mA that 1 kOhm let through, so follow only stopped 1.26 V below VSS, and pmos_mid follows it a PMOS threshold higher.

## Fix
The clamp junction (MFC) is four 1 um2 n+ diffusions with their own tap to VSS, and RF is 10 kOhm, which cuts the current to about 0.05 mA. In the same scratch run follow then stops near -0.89 V, pmos_mid near -0.5 V, and MPS has 1.87 V. With MPP at 0.4 um the built cell gives MPS 1.84 V (steer_pmos_vds, hbm_pad_powered, ff_cold, header 1, rise 2 ns, -2 kV, `signoff sim`, extracted core, schematic pad). RF with the MPP gates still follows a 2 ns edge, since their time constant is about 0.3 ns.

MFC was later replaced by a three-high NMOS stack from follow to VSS (MFU, MFM, MFL), which stops follow about 0.8 V below VSS (design note "Steering gate window").
