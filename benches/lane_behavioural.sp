* ============================================================================
* lane_behavioural.sp  behavioural stand-ins for the lane's leaf blocks
* ============================================================================
*
* Every subcircuit has the ports of its transistor cell, so the lane script can
* run any mix of the two (lane.py --behavioural NAME,...). These models use
* B-sources and XSPICE gates and are never part of a signed-off run.

* ----------------------------------------------------------------------------
* Shared models
* ----------------------------------------------------------------------------

.model beh_adc   adc_bridge(in_low=0.85 in_high=0.95)
.model beh_dac   dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model beh_dff   d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model beh_latch d_dlatch(data_delay=30p enable_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model beh_inv   d_inverter(rise_delay=10p fall_delay=10p)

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

.subckt tx_dcc ckb_p ckb_n code0 code1 code2 code3 code4 code5 ibias c15_p c15_n vdd vss
bp xp vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(ckb_p)-v(ckb_n))))
bn xn vss v = v(vdd,vss)*(0.5-0.5*tanh(20*(v(ckb_p)-v(ckb_n))))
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
aclk [clk] [dclk] beh_adc
aff dnext dclk null null dq dqb beh_dff
ainv dq dnext beh_inv
aout [dq dqb] [q qb] beh_dac
.ends tx_div2

* ----------------------------------------------------------------------------
* Serializer
* ----------------------------------------------------------------------------

.subckt tx_latch d clk clkb q vdd vss
ain [d clk] [dd dclk] beh_adc
alat dd dclk null null dq dqb beh_latch
aout [dq] [q] beh_dac
.ends tx_latch

* three latches and a select, as the transistor cell: d0 goes out while clk is high
.subckt tx_mux2 d0 d1 clk clkb q vdd vss
ain [d0 d1 clk clkb] [dd0 dd1 dclk dclkb] beh_adc
alata dd0 dclkb null null qa qab beh_latch
alatb dd1 dclkb null null qb1 qb1b beh_latch
alatc qb1 dclk null null qb2 qb2b beh_latch
aout [qa qb2] [a0 a1] beh_dac
bsel x vss v = v(clk,vss) > 0.5*v(vdd,vss) ? v(a0) : v(a1)
rq x q 1k
cq q vss 10f
.ends tx_mux2

.subckt tx_tapgen e o clk1500 clk1500b pre preb main mainb post postb vdd vss
ain [e o clk1500 clk1500b] [de do dclk dclkb] beh_adc
afe de dclkb null null ef efb beh_dff
afo do dclkb null null of ofb beh_dff
aea ef dclk null null ea eab beh_dff
aeb ea dclk null null eb ebb beh_dff
aoa of dclk null null oa oab beh_dff
aob oa dclk null null ob obb beh_dff
aoc ob dclk null null oc ocb beh_dff
aout [ea eb oa ob oc] [vea veb voa vob voc] beh_dac
xpre  vob vea clk1500 clk1500b pre  vdd vss tx_mux2
xmain veb vob clk1500 clk1500b main vdd vss tx_mux2
xpost voc veb clk1500 clk1500b post vdd vss tx_mux2
bpreb  xpb vss v = v(vdd,vss)-v(pre,vss)
bmainb xmb vss v = v(vdd,vss)-v(main,vss)
bpostb xqb vss v = v(vdd,vss)-v(post,vss)
rpb xpb preb 1
rmb xmb mainb 1
rqb xqb postb 1
.ends tx_tapgen

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------

.subckt tx_predrv main mainb tap tapb sel idle idlepol gp_l gp_r gn_l gn_r vdd vss units=1
bd x vss v = v(vdd,vss)*(v(idle,vss) > 0.9 ? (v(idlepol,vss) > 0.9) : (v(sel,vss) > 0.9 ? (v(tap,tapb) > 0) : (v(main,mainb) > 0)))
rd x d 1k
cd d vss 10f
bl xl vss v = v(vdd,vss)-v(d,vss)
rl xl gp_l 1
rl2 gp_l gn_l 1
br xr vss v = v(d,vss)
rr xr gp_r 1
rr2 gp_r gn_r 1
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
