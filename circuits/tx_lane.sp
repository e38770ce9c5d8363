* ============================================================================
* tx_lane.sp  transmitter slice, clock input to pads
* ============================================================================

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck_p ck_n iref code0 code1 code2 code3 code4 code5 swing0 swing1 swing2 bias_en idle
+ post0 post1 post2 post3 pre0 pre1 dcd_sel0 dcd_sel1 swap strobe dcd_out clk187
+ txp txn vdd vss

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------

xclkbuf  ck_p ck_n ckb_p ckb_n vdd vss                                        tx_clkbuf
xdcc     ckb_p ckb_n code0 code1 code2 code3 code4 code5 ibias c15_p c15_n vdd vss tx_dcc
xclkdist c15_p c15_n clk1500 clk1500b vdd vss                                 tx_clkdist
xdiv750  clk1500 clk750 clk750b vdd vss                                       tx_div2
xdiv375  clk750 clk375 clk375b vdd vss                                        tx_div2
xdiv187  clk375 clk187 clk187b vdd vss                                        tx_div2

* ----------------------------------------------------------------------------
* Serializer and tap generator
* ----------------------------------------------------------------------------

xser16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ clk187 clk187b clk375 clk375b clk750 clk750b clk1500 clk1500b e o vdd vss   tx_ser16
xtapgen e o clk1500 clk1500b pre preb main mainb post postb vdd vss           tx_tapgen

* main, mainb and the taps run about 120 um to the eight predrivers
cwmain  main  vss 12f
cwmainb mainb vss 12f
cwpost  post  vss 6f
cwpostb postb vss 6f
cwpre   pre   vss 3f
cwpreb  preb  vss 3f

* ----------------------------------------------------------------------------
* Predrivers: segment, tap select, idle polarity
* ----------------------------------------------------------------------------

* main A and B: idle A positive, B negative
xpd0 main mainb main  mainb vss   idle vdd gpl0 gpr0 gnl0 gnr0 vdd vss tx_predrv units=17
xpd1 main mainb main  mainb vss   idle vss gpl1 gpr1 gnl1 gnr1 vdd vss tx_predrv units=17

* post ladder 1, 2, 4, 8: inverted post when selected; idle 8 and 1 positive
xpd2 main mainb postb post  post0 idle vdd gpl2 gpr2 gnl2 gnr2 vdd vss tx_predrv units=1
xpd3 main mainb postb post  post1 idle vss gpl3 gpr3 gnl3 gnr3 vdd vss tx_predrv units=2
xpd4 main mainb postb post  post2 idle vss gpl4 gpr4 gnl4 gnr4 vdd vss tx_predrv units=4
xpd5 main mainb postb post  post3 idle vdd gpl5 gpr5 gnl5 gnr5 vdd vss tx_predrv units=8

* pre ladder 1, 2: inverted pre when selected; idle negative
xpd6 main mainb preb  pre   pre0  idle vss gpl6 gpr6 gnl6 gnr6 vdd vss tx_predrv units=1
xpd7 main mainb preb  pre   pre1  idle vss gpl7 gpr7 gnl7 gnr7 vdd vss tx_predrv units=2

* ----------------------------------------------------------------------------
* Driver, bias, detector
* ----------------------------------------------------------------------------

xbias iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd vss               tx_bias
xdrv  gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3
+     gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+     vbp vcmref vcm txp txn vdd vss                                          tx_drvcore
xdcd  main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd vss       tx_dcd

.ends tx_lane
