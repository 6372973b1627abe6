* ============================================================================
* stress_hierarchy.spice   two-level netlist for the stress flattening
* ============================================================================
.subckt inner A B
XM1 A B mid 0 sg13_lv_nmos w=1u l=0.13u ng=1
+ m=4
XC1 mid B cap_cmim w=10u l=10u m=1
.ends inner

.subckt outer P Q
x_in P q_inner inner
R1 q_inner Q 10
.ends outer

x_dut top_p top_q outer
