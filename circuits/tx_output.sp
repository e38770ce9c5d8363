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
* Tap stream delay
* ----------------------------------------------------------------------------
* main carries every predriver and leaves tx_tapgen 60 to 100 ps after post
* and pre. Two inverters on each tap stream bring post and pre to main's
* arrival at the predrivers, because an early post tap moves the pads after
* a single bit but not after a run (design note 11.13).

XMDPOST1N  post_m   post    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ fan-out 3 into the second stage
XMDPOST1P  post_m   post    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMDPOST2N  post_d   post_m  vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ about 75 fF of post ladder inputs
XMDPOST2P  post_d   post_m  vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XMDPOSTB1N postb_m  postb   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as post
XMDPOSTB1P postb_m  postb   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMDPOSTB2N postb_d  postb_m vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
XMDPOSTB2P postb_d  postb_m vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XMDPRE1N   pre_m    pre     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, pre leads main the most
XMDPRE1P   pre_m    pre     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDPRE2N   pre_d    pre_m   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ about 25 fF of pre ladder inputs
XMDPRE2P   pre_d    pre_m   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMDPREB1N  preb_m   preb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as pre
XMDPREB1P  preb_m   preb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDPREB2N  preb_d   preb_m  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMDPREB2P  preb_d   preb_m  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* The delay inverters sit at the near end of the predriver row, where the
* tap lines above arrive. Their outputs run along the row to the segments
* they feed: post_d to the four post-ladder predrivers, about 60 um, and
* pre_d to the two pre-ladder predrivers, about 30 um, at 0.1 fF a um as
* the lines above.
cwpostd  post_d  vss 6f
cwpostbd postb_d vss 6f
cwpred   pre_d   vss 3f
cwprebd  preb_d  vss 3f

* ----------------------------------------------------------------------------
* Predrivers: segment, tap select, idle polarity
* ----------------------------------------------------------------------------
* gp_wire and gn_wire are each segment's gate-line capacitance in the drawn
* core's extraction (fF, mean of its two lines).

* main A and B: idle A positive, B negative
xpd0 main mainb main  mainb vss   idle vdd gpl0 gpr0 gnl0 gnr0 vdd vss tx_predrv units=17 gp_wire=16 gn_wire=19
xpd1 main mainb main  mainb vss   idle vss gpl1 gpr1 gnl1 gnr1 vdd vss tx_predrv units=17 gp_wire=29.5 gn_wire=28

* post ladder 1, 2, 4, 8: inverted post when selected; idle 8 and 1 positive
xpd2 main mainb postb_d post_d post0 idle vdd gpl2 gpr2 gnl2 gnr2 vdd vss tx_predrv units=1 gp_wire=18 gn_wire=19
xpd3 main mainb postb_d post_d post1 idle vss gpl3 gpr3 gnl3 gnr3 vdd vss tx_predrv units=2 gp_wire=17.5 gn_wire=17.5
xpd4 main mainb postb_d post_d post2 idle vss gpl4 gpr4 gnl4 gnr4 vdd vss tx_predrv units=4 gp_wire=17.5 gn_wire=17
xpd5 main mainb postb_d post_d post3 idle vdd gpl5 gpr5 gnl5 gnr5 vdd vss tx_predrv units=8 gp_wire=17.5 gn_wire=16

* pre ladder 1, 2: inverted pre when selected; idle negative
xpd6 main mainb preb_d  pre_d  pre0  idle vss gpl6 gpr6 gnl6 gnr6 vdd vss tx_predrv units=1 gp_wire=19.5 gn_wire=18.5
xpd7 main mainb preb_d  pre_d  pre1  idle vss gpl7 gpr7 gnl7 gnr7 vdd vss tx_predrv units=2 gp_wire=23.5 gn_wire=19

* ----------------------------------------------------------------------------
* Driver core
* ----------------------------------------------------------------------------

xdrv  gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3
+     gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+     vbp vcmref vcm txp txn vdd vss                                          tx_drvcore

.ends tx_output
