* ============================================================================
* tx_clkdist.sp  1.5 GHz clock drivers for the tap generator
* ============================================================================

.subckt tx_clkdist c15_p c15_n clk1500 clk1500b vdd vss

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------

* small input, so the corrector latch keeps its edges
XM1PN s1_n c15_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1PP s1_n c15_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XM1NN s1_p c15_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1NP s1_p c15_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* cross-coupled pair, a third of the stage
XMX1PN s1_p s1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX1PP s1_p s1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMX1NN s1_n s1_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMX1NP s1_n s1_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------

* fanout about 3.5
XM2PN s2_p s1_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2PP s2_p s1_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18
XM2NN s2_n s1_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2NP s2_n s1_p vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18

* cross-coupled pair, a quarter of the stage
XMX2PN s2_p s2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX2PP s2_p s2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMX2NN s2_n s2_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMX2NP s2_n s2_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

CWS2P s2_p vss 2f
CWS2N s2_n vss 2f

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* 150 fF of tap generator, divider and wire on each output; the p phase
* drives clk1500b so that three stages keep clk1500 in phase with c15_p
XM3PN clk1500b s2_p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM3PP clk1500b s2_p vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.15 ad=8.99 as=8.99 pd=62.58 ps=62.58
XM3NN clk1500 s2_n vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM3NP clk1500 s2_n vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.15 ad=8.99 as=8.99 pd=62.58 ps=62.58

.ends tx_clkdist
