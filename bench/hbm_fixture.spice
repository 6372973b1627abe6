* ============================================================================
* hbm_fixture.spice   human body model tester network
* ============================================================================

* ----------------------------------------------------------------------------
* Discharge path, shared by both forms
* ----------------------------------------------------------------------------
.subckt hbm_network CHARGE OUT RET rise=2

* series resistor
rhbm    CHARGE  series  1500

* edge inductor
* L/R alone gives L = rise*1500/2.2 nH, but the 150 ns tail cuts the 10-90 %
* edge short (8 ns at rise = 10), so L is stretched by 1 + 0.03*rise.
lhbm    series  OUT     {rise*1500/2.2*(1+0.03*rise)*1n}

* test board stray
cstray  OUT     RET     5p

.ends hbm_network

* ----------------------------------------------------------------------------
* Charged form, for runs that start from uic
* ----------------------------------------------------------------------------
.subckt hbm_source OUT RET zap=2000 rise=2

* charged capacitor
chbm    charge  RET     100p    ic={zap}

x_path  charge  OUT     RET     hbm_network rise={rise}

.ends hbm_source

* ----------------------------------------------------------------------------
* Step form, for runs that start from an operating point
* ----------------------------------------------------------------------------
* An uncharged capacitor behind a step of zap is the charged capacitor seen
* from the device, and it leaves the operating point untouched until start.
.subckt hbm_step OUT RET zap=2000 rise=2 start=100n

* step in series with the capacitor
vstep   drive   RET     pwl(0 0 {start} 0 {start+10p} {zap})
cstep   charge  drive   100p

x_path  charge  OUT     RET     hbm_network rise={rise}

.ends hbm_step
