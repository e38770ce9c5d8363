* ============================================================================
* tx_lane.sp  transmitter slice, clock input to pads
* ============================================================================

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck_p ck_n iref code0 code1 code2 code3 code4 code5 code6 swing0 swing1 swing2 bias_en idle
+ post0 post1 post2 post3 pre0 pre1 dcd_sel0 dcd_sel1 swap strobe dcd_out clk187
+ txp txn vdd vss

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------

xclkbuf  ck_p ck_n ckb_p ckb_n vdd vss                                        tx_clkbuf
xdcc     ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd vss tx_dcc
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

* ----------------------------------------------------------------------------
* Predrivers, driver, bias, detector
* ----------------------------------------------------------------------------

xout  main mainb pre preb post postb post0 post1 post2 post3 pre0 pre1
+     idle vbp vcmref vcm txp txn vdd vss                                     tx_output
xbias iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd vss               tx_bias
xdcd  main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd vss       tx_dcd

.ends tx_lane
