* ramp   supply ramp 0 to 1.32 V in 5 us, BigFET current
* ============================================================================

.include $ROOT/bench/flat_ip.spice

* supply through 1 ohm
v_supply supply 0 pwl(0 0 5u 1.32)
r_source supply vdd 1

* electrode of 1 Mohm to VSS
r_electrode pad 0 1meg

.probe i(x_bigfet,1)

.control
save x_bigfet:vdd#branch
tran 1n 20u uic
let ibig_ma = x_bigfet:vdd#branch * 1000
meas tran ibig_peak max ibig_ma
.endc

.end
