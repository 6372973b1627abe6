* hbm_vdd   2 kV HBM into VDD, VSS grounded, PAD open
* ============================================================================

.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param zap=2000 rise=2

* tester and device
x_zap   vdd 0 hbm_source zap={zap} rise={rise}
x_dut   pad core vdd 0 ain_esd

.control
save v(vdd) v(x_dut.gate)
tran 0.1n 2u uic
meas tran vdd_peak max v(vdd)
wrdata hbm_vdd.txt v(vdd) v(x_dut.gate)
.endc

.end
