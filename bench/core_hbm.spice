* core_hbm   2 kV HBM into VDD of the rail clamp alone
* ============================================================================

.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/rail_clamp.spice

.param zap=2000 rise=2

* tester, clamp and its decoupling
x_zap   vdd 0 hbm_source zap={zap} rise={rise}
x_clamp vdd 0 gate trig rail_clamp
x_decap vdd 0 cap_cmim w=258.2u l=258.2u

.control
save v(vdd)
tran 0.1n 2u uic
meas tran vdd_peak max v(vdd)
.endc

.end
