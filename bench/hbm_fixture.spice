* ============================================================================
* hbm_fixture.spice   human body model tester network
* ============================================================================
.subckt hbm_source OUT RET zap=2000 rise=2

* charged capacitor
chbm    charge  RET     100p    ic={zap}

* series resistor
rhbm    charge  series  1500

* edge inductor
* L/R alone gives L = rise*1500/2.2 nH, but the 150 ns tail cuts the 10-90 %
* edge short (8 ns at rise = 10), so L is stretched by 1 + 0.03*rise.
lhbm    series  OUT     {rise*1500/2.2*(1+0.03*rise)*1n}

* test board stray
cstray  OUT     RET     5p

.ends hbm_source
