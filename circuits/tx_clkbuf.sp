* ============================================================================
* tx_clkbuf.sp  input clock receiver, complementary CMOS restore
* ============================================================================

.subckt tx_clkbuf ck_p ck_n ckb_p ckb_n vdd vss

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* small gates, so the 50 ohm source sees about 5 fF and the edge stays sharp
XMIPN mid_n ck_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIPP mid_n ck_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMINN mid_p ck_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINP mid_p ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* cross-coupled pair, a third of the input stage so it aligns the phases
* without latching them
XMXMPN mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXMPP mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMXMNN mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXMNP mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

CWMIDP mid_p vss 1f
CWMIDN mid_n vss 1f

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* fanout about 3.5, drives about 30 fF of steering and precharge gates
* plus the run to the corrector
XMOPN ckb_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOPP ckb_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XMONN ckb_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMONP ckb_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* output pair, a quarter of the output stage to pull the two crossings together
XMXOPN ckb_p ckb_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XMXOPP ckb_p ckb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88
XMXONN ckb_n ckb_p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XMXONP ckb_n ckb_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88

* about 30 um from the receiver to the corrector on local metal
CWCKBP ckb_p vss 3f
CWCKBN ckb_n vss 3f

.ends tx_clkbuf
