* ============================================================================
* tx_output.sp  eight predriver segments and the driver core
* ============================================================================

.subckt tx_output main mainb pre preb post postb post0 post1 post2 post3 pre0 pre1
+ idle vbp vcmref vcm txp txn vdd vss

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
* gp_wire and gn_wire are each segment's gate-line capacitance in the drawn
* core's extraction (fF, mean of its two lines).

* main A and B: idle A positive, B negative
xpd0 main mainb main  mainb vss   idle vdd gpl0 gpr0 gnl0 gnr0 vdd vss tx_predrv units=17 gp_wire=79 gn_wire=115
xpd1 main mainb main  mainb vss   idle vss gpl1 gpr1 gnl1 gnr1 vdd vss tx_predrv units=17 gp_wire=87 gn_wire=107

* post ladder 1, 2, 4, 8: inverted post when selected; idle 8 and 1 positive
xpd2 main mainb postb post  post0 idle vdd gpl2 gpr2 gnl2 gnr2 vdd vss tx_predrv units=1 gp_wire=16 gn_wire=17.5
xpd3 main mainb postb post  post1 idle vss gpl3 gpr3 gnl3 gnr3 vdd vss tx_predrv units=2 gp_wire=26 gn_wire=26
xpd4 main mainb postb post  post2 idle vss gpl4 gpr4 gnl4 gnr4 vdd vss tx_predrv units=4 gp_wire=40 gn_wire=37
xpd5 main mainb postb post  post3 idle vdd gpl5 gpr5 gnl5 gnr5 vdd vss tx_predrv units=8 gp_wire=63 gn_wire=48.5

* pre ladder 1, 2: inverted pre when selected; idle negative
xpd6 main mainb preb  pre   pre0  idle vss gpl6 gpr6 gnl6 gnr6 vdd vss tx_predrv units=1 gp_wire=17 gn_wire=17
xpd7 main mainb preb  pre   pre1  idle vss gpl7 gpr7 gnl7 gnr7 vdd vss tx_predrv units=2 gp_wire=30 gn_wire=25

* ----------------------------------------------------------------------------
* Driver core
* ----------------------------------------------------------------------------

xdrv  gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3
+     gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+     vbp vcmref vcm txp txn vdd vss                                          tx_drvcore

.ends tx_output
