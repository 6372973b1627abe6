# Steering NMOS under a charged-rail overshoot

## Seen
A +2 kV pad zap with the domain at 1.32 V and the header open put 2.449 V on the lower device of the two-high steering NMOS at ff_hot, rise 2 ns, against the 2.0 V of powered_steer_nmos_vds (hbm_pad_powered, `signoff sim`, extracted core, schematic pad). The peak comes 0.66 ns after the zap step, when the pad reaches 3.88 V and VDD 2.82 V. Five nanoseconds later the pad is at 3.05 V, VDD at 1.86 V and the middle node at 1.99 V.

## Cause
The upper device's gate is on VDD, so the middle node follows VDD less a threshold. While the rail clamp is still off, the charged rail overshoots and takes the middle node to 2.45 V. Two devices can share the 3.88 V of pad only if the middle node sits between 1.88 and 2.0 V, which no gate voltage holds at every corner.

## Fix
Each NMOS unit is three devices high. MNU keeps its gate on VDD and MNL on VSS. MNM, in between, has its gate on vdd_slow, which RVS (rhigh, about 55 kOhm) and CVS (cap_cmim, 0.1 pF) hold at the pre-zap rail for about 6 ns, so nmos_lower stays near 1.0 V through the overshoot. In operation vdd_slow is VDD and MNM is on, so the stack leaks as the two-high stack did. The worst steer_nmos_vds is now 1.595 V (hbm_pad_powered, ff_cold, header open, rise 2 ns, +2 kV, `signoff sim`, extracted core, schematic pad), and 1.574 V in the case that missed. The rail overshoot itself belongs to the clamp's powered turn-on and is not changed here.
