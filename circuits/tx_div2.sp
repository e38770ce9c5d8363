* ============================================================================
* tx_div2.sp  TSPC divide-by-2 with complementary buffered outputs
* ============================================================================

.subckt tx_div2 clk q qb vdd vss

* precharge stage, follows not state while clk is low
XMP1 s1    state vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ drives only the next gate
XMP2 lead  clk   s1  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ stacked with MP1, same width
XMN3 lead  state vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ single device, smaller than the stack

* evaluate stage, low after the rising edge when lead is high
XMP4 eval  clk   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ recharges 8 fF in a half period
XMN5 eval  lead  s2  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ fast discharge sets the divider delay
XMN6 s2    clk   vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with MN5, same width

* output stage, state = not eval while clk is high
XMP7 state eval  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ charges about 20 fF of buffer input
XMN8 state clk   s3  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stack matched to the MP7 pull-up
XMN9 s3    eval  vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with MN8, same width

* true output, two inverters
XMP10 stateb state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small, keeps the state node light
XMN10 stateb state vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ half the PMOS width
XMP11 q      stateb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ 150 fF of mux clock gates and wire
XMN11 q      stateb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ half the PMOS width

* complement output, pass gate in place of the first inverter
XMN12 state  vdd   pass vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ always on, delay close to one inverter
XMP12 state  vss   pass vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ always on, 1.5x the NMOS
XMP13 qb     pass  vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ same as the true output
XMN13 qb     pass  vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ same as the true output

.ends tx_div2
