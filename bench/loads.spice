* ============================================================================
* loads.spice   on-chip decoupling and front-end gate
* ============================================================================

* 100 pF of decoupling on VDD
x_decap vdd 0 cap_cmim w=258.2u l=258.2u

* front-end gate on CORE
x_load  0 core 0 0 sg13_lv_nmos w=10u l=1u ng=1
