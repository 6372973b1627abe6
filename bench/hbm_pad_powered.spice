* hbm_pad_powered   2 kV HBM from PAD to VSS, domain at vdd behind a header
* =====================================================================
.include $ROOT/bench/hbm_fixture.spice
.include $ROOT/design/ain_esd.spice
.include $ROOT/bench/loads.spice

.param zap=2000 rise=2 header=1 idle=0

* supply and header
* header = 0 stands for an open header, as just after the domain is switched
* off. Its resistor is then 1 Tohm, and .ic keeps the rail at vdd for the
* operating point, which the run starts from.
v_supply supply 0 {vdd}
r_header supply vdd {header > 0 ? header : 1e12}
.ic v(vdd)={vdd}

* pad idle level
* idle = 1 holds the pad at VDD and idle = -1 at VSS, each through the 1 MOhm
* of an electrode. idle = 0 leaves it where the leakages settle it (about
* 0.57 V). The electrode's source is the supply value, the rail's level
* before the zap.
v_electrode electrode 0 {idle > 0.5 ? vdd : 0}
r_electrode pad electrode {abs(idle) > 0.5 ? 1e6 : 1e15}

* start levels for bench/start_check.spice
.csparam supply_level={vdd}
.csparam idle_held={abs(idle) > 0.5 ? 1 : 0}
.csparam idle_level={idle > 0.5 ? vdd : 0}

* tester and device
* The step comes at 100 ns, after the settled operating point. The post line
* of the configuration takes the idle current from the time before it.
x_zap   pad 0 hbm_step zap={zap} rise={rise} start=100n
x_dut   pad core vdd 0 ain_esd

.control
save v(pad) v(core) v(vdd) v(x_dut.x_steer.pmos_mid) v(x_dut.x_steer.follow)
+ v(x_dut.x_steer.nmos_upper) v(x_dut.x_steer.nmos_lower) v(x_dut.x_steer.vdd_slow) v(x_dut.x_secondary.sg) v_supply#branch
+ v(x_dut.x_steer.follow_upper) v(x_dut.x_steer.follow_lower)
+ @r.x_dut.rps[i] @r.x_dut.rpc[i] @r.x_dut.rns[i] @r.x_dut.rnc[i]
save v(x_dut.x_secondary.tslow)
tran 0.1n 2.1u

let core_magnitude = abs(v(core))
let pad_magnitude  = abs(v(pad))
meas tran gate_peak max core_magnitude
meas tran pad_peak  max pad_magnitude
meas tran vdd_peak  max v(vdd)
meas tran pad_idle  find v(pad) at=99n
.include $ROOT/bench/start_check.spice

* supply current for the charge, secondary gate for the hold
let i_supply = -v_supply#branch
wrdata hbm_pad_powered.txt i_supply v(vdd) v(x_dut.x_secondary.sg)

* steering stress
.include $ROOT/bench/steer_stress.spice

* detector and secondary oxides
* MDET has its gate on TSLOW, source and well on CORE and drain on SG. MSEC
* has its gate on SG, drain on CORE and source on VSS.
let tslow           = v(x_dut.x_secondary.tslow)
let sg              = v(x_dut.x_secondary.sg)
let detector_gd     = abs(tslow - sg)
let detector_gs     = abs(tslow - v(core))
let secondary_gd    = abs(sg - v(core))
let secondary_gs    = abs(sg)
meas tran detector_gd_peak  max detector_gd
meas tran detector_gs_peak  max detector_gs
meas tran secondary_gd_peak max secondary_gd
meas tran secondary_gs_peak max secondary_gs
meas tran sg_low            min sg
let secondary_oxide = 0.5 * (detector_gd + detector_gs + abs(detector_gd - detector_gs))
let secondary_oxide = 0.5 * (secondary_oxide + secondary_gd + abs(secondary_oxide - secondary_gd))
let secondary_oxide = 0.5 * (secondary_oxide + secondary_gs + abs(secondary_oxide - secondary_gs))
meas tran secondary_oxide max secondary_oxide
.endc

.end
