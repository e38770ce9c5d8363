* ============================================================================
* clock_source.inc  Bench clock, code bits and clock path
* ============================================================================

.param code   = 64
.param period = {1/1.5g}
.param edge   = 50p
.param duty   = 0.45

* carry steps, carry 0 in the code sweep
.param carry         = 0
.param skew          = 150p
.param logic_edge    = 100p
.param code_delay    = 1n
.param clk187_first  = 1.2n
.param clk187_period = {8*period + 5*period/16}

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------

VDD    vdd     0  {vdd}

* 1.5 GHz complementary clock, duty at the half-swing points
VCKP   ckp_src 0  pulse(0 {vdd} 100p {edge} {edge} {duty*period-edge} {period})
VCKN   ckn_src 0  pulse({vdd} 0 100p {edge} {edge} {duty*period-edge} {period})
RCKP   ckp_src ck_p  50
RCKN   ckn_src ck_n  50

* DCC starving reference, sunk out of the pin as tx_bias does
IBIAS  ibias   0  20u

* code bits from the logic
* A carry run starts at carry - 1 and steps up and down once after each
* clk187 rising edge. The bit that rises on the way up moves skew ahead of
* the others in two steps of every four and skew behind them in the other two.
.func bit(c, w)     {floor(c/w) - 2*floor(c/(2*w))}
.func rises(w)      {min(carry, 1)*bit(carry, w)*(1 - bit(carry - 1, w))}
.func falls(w)      {min(carry, 1)*bit(carry - 1, w)*(1 - bit(carry, w))}
.func start(w)      {vdd*bit(code, w)}
.func moved(w)      {vdd*(bit(code, w) + rises(w) - falls(w))}
.func change(s, w)  {s*clk187_period + code_delay + skew*(rises(w)*floor(s/2) + falls(w)*(1 - floor(s/2)))}
VC0    code0   0  pwl(0 {start(1)}
+ {change(0,1)-logic_edge/2} {start(1)} {change(0,1)+logic_edge/2} {moved(1)}
+ {change(1,1)-logic_edge/2} {moved(1)} {change(1,1)+logic_edge/2} {start(1)}
+ {change(2,1)-logic_edge/2} {start(1)} {change(2,1)+logic_edge/2} {moved(1)}
+ {change(3,1)-logic_edge/2} {moved(1)} {change(3,1)+logic_edge/2} {start(1)}
+ {4*clk187_period} {start(1)}) r=0 td={clk187_first}
VC1    code1   0  pwl(0 {start(2)}
+ {change(0,2)-logic_edge/2} {start(2)} {change(0,2)+logic_edge/2} {moved(2)}
+ {change(1,2)-logic_edge/2} {moved(2)} {change(1,2)+logic_edge/2} {start(2)}
+ {change(2,2)-logic_edge/2} {start(2)} {change(2,2)+logic_edge/2} {moved(2)}
+ {change(3,2)-logic_edge/2} {moved(2)} {change(3,2)+logic_edge/2} {start(2)}
+ {4*clk187_period} {start(2)}) r=0 td={clk187_first}
VC2    code2   0  pwl(0 {start(4)}
+ {change(0,4)-logic_edge/2} {start(4)} {change(0,4)+logic_edge/2} {moved(4)}
+ {change(1,4)-logic_edge/2} {moved(4)} {change(1,4)+logic_edge/2} {start(4)}
+ {change(2,4)-logic_edge/2} {start(4)} {change(2,4)+logic_edge/2} {moved(4)}
+ {change(3,4)-logic_edge/2} {moved(4)} {change(3,4)+logic_edge/2} {start(4)}
+ {4*clk187_period} {start(4)}) r=0 td={clk187_first}
VC3    code3   0  pwl(0 {start(8)}
+ {change(0,8)-logic_edge/2} {start(8)} {change(0,8)+logic_edge/2} {moved(8)}
+ {change(1,8)-logic_edge/2} {moved(8)} {change(1,8)+logic_edge/2} {start(8)}
+ {change(2,8)-logic_edge/2} {start(8)} {change(2,8)+logic_edge/2} {moved(8)}
+ {change(3,8)-logic_edge/2} {moved(8)} {change(3,8)+logic_edge/2} {start(8)}
+ {4*clk187_period} {start(8)}) r=0 td={clk187_first}
VC4    code4   0  pwl(0 {start(16)}
+ {change(0,16)-logic_edge/2} {start(16)} {change(0,16)+logic_edge/2} {moved(16)}
+ {change(1,16)-logic_edge/2} {moved(16)} {change(1,16)+logic_edge/2} {start(16)}
+ {change(2,16)-logic_edge/2} {start(16)} {change(2,16)+logic_edge/2} {moved(16)}
+ {change(3,16)-logic_edge/2} {moved(16)} {change(3,16)+logic_edge/2} {start(16)}
+ {4*clk187_period} {start(16)}) r=0 td={clk187_first}
VC5    code5   0  pwl(0 {start(32)}
+ {change(0,32)-logic_edge/2} {start(32)} {change(0,32)+logic_edge/2} {moved(32)}
+ {change(1,32)-logic_edge/2} {moved(32)} {change(1,32)+logic_edge/2} {start(32)}
+ {change(2,32)-logic_edge/2} {start(32)} {change(2,32)+logic_edge/2} {moved(32)}
+ {change(3,32)-logic_edge/2} {moved(32)} {change(3,32)+logic_edge/2} {start(32)}
+ {4*clk187_period} {start(32)}) r=0 td={clk187_first}
VC6    code6   0  pwl(0 {start(64)}
+ {change(0,64)-logic_edge/2} {start(64)} {change(0,64)+logic_edge/2} {moved(64)}
+ {change(1,64)-logic_edge/2} {moved(64)} {change(1,64)+logic_edge/2} {start(64)}
+ {change(2,64)-logic_edge/2} {start(64)} {change(2,64)+logic_edge/2} {moved(64)}
+ {change(3,64)-logic_edge/2} {moved(64)} {change(3,64)+logic_edge/2} {start(64)}
+ {4*clk187_period} {start(64)}) r=0 td={clk187_first}

* The logic's clock, 5/16 of a clk1500 period longer than eight, so that the
* 16 steps of a run meet the corrector at 16 phases and each of the four
* kinds of step (up or down, the rising bit early or late) at four of them,
* a quarter period apart.
VCLK   clk187  0  pulse(0 {vdd} {clk187_first} {logic_edge} {logic_edge}
+                       {clk187_period/2-logic_edge} {clk187_period})

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------

XBUF   ck_p ck_n ckb_p ckb_n vdd 0 tx_clkbuf
XDCC   ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd 0 tx_dcc
XDIST  c15_p c15_n clk1500 clk1500b vdd 0 tx_clkdist

* Stand-in for the tap generator and the first divider on each output: 16
* kit inverters for the clocked gates plus 80 fF of clock trunk, about
* 150 fF in all.
XLDP   clk1500  ldp vdd 0 stand_in_load
XLDN   clk1500b ldn vdd 0 stand_in_load
CWLDP  clk1500  0  80f
CWLDN  clk1500b 0  80f

.subckt stand_in_load in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16 mult=16
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=16 mult=16
CL  out vss 20f
.ends stand_in_load
