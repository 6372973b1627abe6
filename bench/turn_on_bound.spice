* turn_on_bound   analysis, ideal GATE on the drawn BigFET, charged rail
* ============================================================================

* This deck is an analysis and no part of the IP. A behavioural source stands
* in for the trigger and the driver, so it bounds what any driver can reach.

.include $ROOT/bench/hbm_fixture.spice

.param zap=2000 rise=2 delay=0

* open header, rail charged to vdd
v_supply supply 0 {vdd}
r_header supply vdd 1e12
.ic v(vdd)={vdd}

* tester, BigFET and decoupling
x_zap    vdd 0 hbm_step zap={zap} rise={rise} start=100n
rvdd_bus vdd vdd_clamp 0.1
rvss_bus 0   vss_clamp 0.1
x_bigfet vdd_clamp vss_clamp gate clamp_bigfet
x_decap  vdd 0 cap_cmim w=258.2u l=258.2u

* ideal gate
* GATE follows the clamp's rail from delay ns after the step. The switch is a
* 20 ps tanh in time, since a hard condition can stall the transient. The
* delay enters as a node voltage, because a brace expression in a B source is
* read before the swept value.
v_delay delay_ns 0 {delay}
b_gate  gate vss_clamp v = v(vdd_clamp, vss_clamp) * 0.5 * (1 + tanh((time - 100n - v(delay_ns)*1n) / 20p))

.control
save v(vdd) v(gate)
tran 0.1n 2.1u
meas tran vdd_peak max v(vdd)
.endc

.end
