* ============================================================================
* tx_latch.sp  CMOS latch, transparent while clk is high
* ============================================================================

.subckt tx_latch d clk clkb q vdd vss

* input clocked inverter
XMP1 pin  d    vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ twice MP2, the stack is slow at ss cold
XMP2 x    clkb pin vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stacked with MP1, same width
XMN2 x    clk  nin vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ stack turns x in about 40 ps at tt
XMN1 nin  d    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ stacked with MN2, same width

* output inverter
XMP3 q    x    vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ two latch inputs and 50 um of wire
XMN3 q    x    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ half the PMOS width

* keeper, on while clk is low
XMP4 pfb  q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only holds x
XMP5 x    clk  pfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds little load on x
XMN5 x    clkb nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds little load on x
XMN4 nfb  q    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only holds x

.ends tx_latch
