* ============================================================================
* tx_mux2.sp  half-rate 2:1 latch multiplexer
* ============================================================================

.subckt tx_mux2 d0 d1 clk clkb q vdd vss

* d0 path, held while clk is high
Xhold0   d0    clkb clk  held0  vdd vss tx_latch

* d1 path, flip-flop on the rising edge of clk
Xmaster1 d1    clkb clk  mid1   vdd vss tx_latch
Xslave1  mid1  clk  clkb held1  vdd vss tx_latch

* select, d0 while clk is high
XMN10 held0 clk  sel vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 0.7 kohm switch into about 6 fF
XMP10 held0 clkb sel vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to the NMOS resistance
XMN11 held1 clkb sel vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ same as the d0 switch
XMP11 held1 clk  sel vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the d0 switch

* output buffer
XMP12 selb  sel  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fan-out of 3 into the last stage
XMN12 selb  sel  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08  $ half the PMOS width
XMP13 q     selb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 20 fF of latch inputs and wire in 40 ps
XMN13 q     selb vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ half the PMOS width

* wiring inside the cell
CWheld0 held0 vss 1f    $ 10 um latch to switch
CWheld1 held1 vss 1f    $ 10 um latch to switch
CWsel   sel   vss 0.5f  $ 5 um switches to buffer
CWclk   clk   vss 2f    $ 20 um along three latches
CWclkb  clkb  vss 2f    $ 20 um along three latches

.ends tx_mux2
