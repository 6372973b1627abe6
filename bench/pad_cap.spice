* pad_cap   added pad capacitance, pad at mid-supply
* ============================================================================

.include $ROOT/design/ain_esd.spice

* The front-end gate is the protected load, not part of the IP, so CORE is
* left open here. The domain is read powered and unpowered, and the
* datasheet figure is taken at vdd = 1.32 V (make pad-cap).
v_supply vdd 0 dc {vdd}
v_pad    pad 0 dc {vdd/2} ac 1
x_dut    pad core vdd 0 ain_esd

.control
op
ac lin 1 1meg 1meg
let pad_cap_pf = -imag(i(v_pad)) / (2 * pi * real(frequency)) * 1e12
print pad_cap_pf

alter v_supply dc = 0
op
ac lin 1 1meg 1meg
let pad_cap_unpowered_pf = -imag(i(v_pad)) / (2 * pi * real(frequency)) * 1e12
print pad_cap_unpowered_pf
.endc

.end
