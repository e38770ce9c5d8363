* ============================================================================
* lane_behavioural.sp  behavioural stand-ins for the lane's leaf blocks
* ============================================================================
*
* Every subcircuit has the ports of its transistor cell, so the lane script can
* run any mix of the two (lane.py --behavioural NAME,...). These models use
* B-sources alone and are never part of a signed-off run.

* ----------------------------------------------------------------------------
* Shared latches
* ----------------------------------------------------------------------------

* Track and hold: the source follows d while the latch is open and its own
* output while it is closed, blended smoothly so that the step control never
* meets a jump. The leak gives the hold loop a DC solution.
.subckt beh_latch_high d clk q vdd vss
bhold x vss v = v(q,vss) + (v(d,vss)-v(q,vss))*(0.5+0.5*tanh(20*(v(clk,vss)-0.5*v(vdd,vss))))
rhold x q 1k
chold q vss 10f
rleak q vss 1g
.ends beh_latch_high

.subckt beh_latch_low d clk q vdd vss
bhold x vss v = v(q,vss) + (v(d,vss)-v(q,vss))*(0.5-0.5*tanh(20*(v(clk,vss)-0.5*v(vdd,vss))))
rhold x q 1k
chold q vss 10f
rleak q vss 1g
.ends beh_latch_low

.subckt beh_flop_rise d clk q vdd vss
xmaster d clk master vdd vss beh_latch_low
xslave master clk q vdd vss beh_latch_high
.ends beh_flop_rise

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------

.subckt tx_clkbuf ck_p ck_n ckb_p ckb_n vdd vss
bp xp vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(ck_p)-v(ck_n))))
bn xn vss v = v(vdd,vss)*(0.5-0.5*tanh(20*(v(ck_p)-v(ck_n))))
rp xp ckb_p 1k
rn xn ckb_n 1k
cp ckb_p vss 15f
cn ckb_n vss 15f
.ends tx_clkbuf

* The clock is smoothed and sliced at a threshold that the code moves, which
* lengthens the high time of c15_p by about 1.5 ps a code above 64. The code
* register passes the code while clk187 is low.
.subckt tx_dcc ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd vss
xreg0 code0 clk187 held0 vdd vss beh_latch_low
xreg1 code1 clk187 held1 vdd vss beh_latch_low
xreg2 code2 clk187 held2 vdd vss beh_latch_low
xreg3 code3 clk187 held3 vdd vss beh_latch_low
xreg4 code4 clk187 held4 vdd vss beh_latch_low
xreg5 code5 clk187 held5 vdd vss beh_latch_low
xreg6 code6 clk187 held6 vdd vss beh_latch_low
bsmooth xs vss v = v(ckb_p,vss)
rsmooth xs smooth 1k
csmooth smooth vss 80f
bcode code vss v = (v(held0,vss) > 0.9) + 2*(v(held1,vss) > 0.9) + 4*(v(held2,vss) > 0.9)
+ + 8*(v(held3,vss) > 0.9) + 16*(v(held4,vss) > 0.9) + 32*(v(held5,vss) > 0.9)
+ + 64*(v(held6,vss) > 0.9)
bp xp vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(smooth,vss)-v(vdd,vss)*0.5+0.0084*(v(code,vss)-64))))
bn xn vss v = v(vdd,vss)-v(xp,vss)
rp xp c15_p 1k
rn xn c15_n 1k
cp c15_p vss 15f
cn c15_n vss 15f
rbias vdd ibias 10k
.ends tx_dcc

.subckt tx_clkdist c15_p c15_n clk1500 clk1500b vdd vss
bp xp vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(c15_p)-v(c15_n))))
bn xn vss v = v(vdd,vss)*(0.5-0.5*tanh(20*(v(c15_p)-v(c15_n))))
rp xp clk1500 1k
rn xn clk1500b 1k
cp clk1500 vss 15f
cn clk1500b vss 15f
.ends tx_clkdist

.subckt tx_div2 clk q qb vdd vss
xflop next clk state vdd vss beh_flop_rise
binv nextx vss v = v(vdd,vss)-v(state,vss)
rinv nextx next 1k
cinv next vss 10f
bq q vss v = v(state,vss)
bqb qb vss v = v(vdd,vss)-v(state,vss)
.ends tx_div2

* ----------------------------------------------------------------------------
* Serializer
* ----------------------------------------------------------------------------

.subckt tx_latch d clk clkb q vdd vss
xlatch d clk q vdd vss beh_latch_high
.ends tx_latch

* three latches and a select, as the transistor cell: d0 goes out while clk is high
.subckt tx_mux2 d0 d1 clk clkb q vdd vss
xfirst d0 clk a0 vdd vss beh_latch_low
xsecond d1 clk b1 vdd vss beh_latch_low
xthird b1 clk a1 vdd vss beh_latch_high
bsel x vss v = v(a1,vss) + (v(a0,vss)-v(a1,vss))*(0.5+0.5*tanh(20*(v(clk,vss)-0.5*v(vdd,vss))))
rq x q 100
cq q vss 100f
.ends tx_mux2

* e and o are taken on the rising edge a full clk1500 period after the edge
* that moved them, as in the transistor cell
.subckt tx_tapgen e o clk1500 clk1500b pre preb main mainb post postb vdd vss
xef e clk1500 ef vdd vss beh_flop_rise
xof o clk1500 of vdd vss beh_flop_rise
xea ef clk1500 ea vdd vss beh_flop_rise
xeb ea clk1500 eb vdd vss beh_flop_rise
xoa of clk1500 oa vdd vss beh_flop_rise
xob oa clk1500 ob vdd vss beh_flop_rise
xoc ob clk1500 oc vdd vss beh_flop_rise
xpre  ob ea clk1500 clk1500b pre  vdd vss tx_mux2
xmain eb ob clk1500 clk1500b main vdd vss tx_mux2
xpost oc eb clk1500 clk1500b post vdd vss tx_mux2
bpreb  xpb vss v = v(vdd,vss)-v(pre,vss)
bmainb xmb vss v = v(vdd,vss)-v(main,vss)
bpostb xqb vss v = v(vdd,vss)-v(post,vss)
rpreb  xpb preb  100
rmainb xmb mainb 100
rpostb xqb postb 100
.ends tx_tapgen

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------

.subckt tx_predrv main mainb tap tapb sel idle idlepol gp_l gp_r gn_l gn_r vdd vss units=1 gp_wire=0 gn_wire=0
bd x vss v = v(vdd,vss)*(v(idle,vss) > 0.9 ? (v(idlepol,vss) > 0.9) : (v(sel,vss) > 0.9 ? (v(tap,tapb) > 0) : (v(main,mainb) > 0)))
rd x d 1k
cd d vss 20f
bl xl vss v = v(vdd,vss)-v(d,vss)
rl xl left 1k
cl left vss 20f
br xr vss v = v(d,vss)
rr xr right 1k
cr right vss 20f
bgpl gp_l vss v = v(left,vss)
bgnl gn_l vss v = v(left,vss)
bgpr gp_r vss v = v(right,vss)
bgnr gn_r vss v = v(right,vss)
.ends tx_predrv

.subckt tx_drvcore gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3
+ gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7 vbp vcmref vcm txp txn vdd vss
.param unit=154u
bsp vdd txp i = {unit}*(17*(v(gpl0)<0.9)+17*(v(gpl1)<0.9)+(v(gpl2)<0.9)+2*(v(gpl3)<0.9)+4*(v(gpl4)<0.9)+8*(v(gpl5)<0.9)+(v(gpl6)<0.9)+2*(v(gpl7)<0.9))
bsn vdd txn i = {unit}*(17*(v(gpr0)<0.9)+17*(v(gpr1)<0.9)+(v(gpr2)<0.9)+2*(v(gpr3)<0.9)+4*(v(gpr4)<0.9)+8*(v(gpr5)<0.9)+(v(gpr6)<0.9)+2*(v(gpr7)<0.9))
bkp txp vss i = {unit}*(17*(v(gnl0)>0.9)+17*(v(gnl1)>0.9)+(v(gnl2)>0.9)+2*(v(gnl3)>0.9)+4*(v(gnl4)>0.9)+8*(v(gnl5)>0.9)+(v(gnl6)>0.9)+2*(v(gnl7)>0.9))
bkn txn vss i = {unit}*(17*(v(gnr0)>0.9)+17*(v(gnr1)>0.9)+(v(gnr2)>0.9)+2*(v(gnr3)>0.9)+4*(v(gnr4)>0.9)+8*(v(gnr5)>0.9)+(v(gnr6)>0.9)+2*(v(gnr7)>0.9))
rtp txp vcm 50
rtn txn vcm 50
rcm vcm vcmref 20
cdp txp vss 0.9p
cdn txn vss 0.9p
.ends tx_drvcore

.subckt tx_bias iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd vss
rref iref vss 5k
bcm vcmref vss v = 0.5*v(vdd,vss)
bvbp vbp vss v = v(vdd,vss)-0.8
rsink ibias vss 100k
.ends tx_bias

.subckt tx_dcd main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd vss
rout dcd_out vss 10k
.ends tx_dcd
