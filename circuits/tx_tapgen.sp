* ============================================================================
* tx_tapgen.sp  pre, main and post streams at full rate
* ============================================================================

.subckt tx_tapgen e o clk1500 clk1500b pre preb main mainb post postb vdd vss

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

XMP1 en  e  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ one latch input and 40 um of wire
XMN1 en  e  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ half the PMOS width

* ----------------------------------------------------------------------------
* Registers
* ----------------------------------------------------------------------------
* e and o are captured on the clk1500 rising edge one full period after the
* edge that moved them through the first divider and stage 3.
* Every register is a rising-edge flip-flop captured one period later, so
* no hop moves with the clk1500 duty cycle. The delay after each slave holds
* its output for at least 0.15 ns after the edge at ff_cold; a same-edge hop
* would otherwise have only the slave's delay as hold.
* The complement slave takes the master through an inverter, so the true
* and complement outputs move together.

* e one period back (eb, ebn)
Xem    e      clk1500b clk1500  emid   vdd vss tx_tapgen_latch
Xes    emid   clk1500  clk1500b eq     vdd vss tx_tapgen_latch
Xesn   emidn  clk1500  clk1500b eqn    vdd vss tx_tapgen_latch
XMP2 emidn emid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ settles while the master is open
XMN2 emidn emid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ half the PMOS width
Xed    eq     ebn    vdd vss tx_tapgen_delay
Xedn   eqn    eb     vdd vss tx_tapgen_delay

* o one period back (ob, obn)
Xom    o      clk1500b clk1500  omid   vdd vss tx_tapgen_latch
Xos    omid   clk1500  clk1500b oq     vdd vss tx_tapgen_latch
Xosn   omidn  clk1500  clk1500b oqn    vdd vss tx_tapgen_latch
XMP3 omidn omid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ as in the e register
XMN3 omidn omid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as in the e register
Xod    oq     obn    vdd vss tx_tapgen_delay
Xodn   oqn    ob     vdd vss tx_tapgen_delay

* o two periods back (oc, ocn)
Xocm   ob     clk1500b clk1500  ocmid  vdd vss tx_tapgen_latch
Xocs   ocmid  clk1500  clk1500b ocq    vdd vss tx_tapgen_latch
Xocsn  ocmidn clk1500  clk1500b ocqn   vdd vss tx_tapgen_latch
XMP4 ocmidn ocmid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ as in the e register
XMN4 ocmidn ocmid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as in the e register
Xocd   ocq    ocn    vdd vss tx_tapgen_delay
Xocdn  ocqn   oc     vdd vss tx_tapgen_delay

* ----------------------------------------------------------------------------
* Final multiplexers
* ----------------------------------------------------------------------------

* The output driver inverts, so every multiplexer takes the complement data.
Xpre   obn en  clk1500 clk1500b pre   pre_selb   vdd vss tx_tapgen_mux drive=1
Xpreb  ob  e   clk1500 clk1500b preb  preb_selb  vdd vss tx_tapgen_mux drive=1
Xmain  ebn obn clk1500 clk1500b main  main_selb  vdd vss tx_tapgen_mux drive=5
Xmainb eb  ob  clk1500 clk1500b mainb mainb_selb vdd vss tx_tapgen_mux drive=5
Xpost  ocn ebn clk1500 clk1500b post  post_selb  vdd vss tx_tapgen_mux drive=2
Xpostb oc  eb  clk1500 clk1500b postb postb_selb vdd vss tx_tapgen_mux drive=2

* ----------------------------------------------------------------------------
* Output timing loads
* ----------------------------------------------------------------------------
* The middle stage of a multiplexer grows with its drive, so the first
* driver stage of main carries five times the gate load of pre's. Spare
* middle stages on the lighter multiplexers bring their first stage to
* main's load, and small gate loads on the outputs take up the rest of the
* difference, so all six outputs leave within a few ps of each other.

XMP9  pre_spare   pre_selb   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ four spare middle-stage units, main has five and pre one
XMN9  pre_spare   pre_selb   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ half the PMOS width
XMP10 preb_spare  preb_selb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ as on pre
XMN10 preb_spare  preb_selb  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ as on pre
XMP11 post_spare  post_selb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ three spare middle-stage units, post has two
XMN11 post_spare  post_selb  vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3  $ half the PMOS width
XMP12 postb_spare postb_selb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ as on post
XMN12 postb_spare postb_selb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3  $ as on post

XMN5 vss pre   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 3 fF, sets pre against main at tt
XMP5 vdd pre   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the NMOS, as a predriver input
XMN6 vss preb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as on pre
XMP6 vdd preb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as on pre
XMN7 vss post  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 3 fF, as on pre
XMP7 vdd post  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the NMOS, as a predriver input
XMN8 vss postb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as on post
XMP8 vdd postb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as on post

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWe    e    vss 4f   $ 40 um to the e register and the pre multiplexer
CWen   en   vss 4f   $ 40 um to the preb multiplexer
CWo    o    vss 3f   $ 30 um to the o register
CWeq   eq   vss 1f   $ 10 um slave to delay
CWeqn  eqn  vss 1f   $ 10 um slave to delay
CWoq   oq   vss 1f   $ 10 um slave to delay
CWoqn  oqn  vss 1f   $ 10 um slave to delay
CWocq  ocq  vss 1f   $ 10 um slave to delay
CWocqn ocqn vss 1f   $ 10 um slave to delay
CWeb   eb   vss 5f   $ 50 um to two multiplexers
CWebn  ebn  vss 5f   $ 50 um to two multiplexers
CWob   ob   vss 6f   $ 60 um to two multiplexers and a register
CWobn  obn  vss 5f   $ 50 um to two multiplexers
CWoc   oc   vss 3f   $ 30 um to one multiplexer
CWocn  ocn  vss 3f   $ 30 um to one multiplexer
CWclk  clk1500  vss 25f  $ 250 um spine over 27 latches and 12 switches
CWclkb clk1500b vss 25f  $ 250 um spine over 27 latches and 12 switches

.ends tx_tapgen

* ============================================================================
* Register latch, transparent while clk is high
* ============================================================================
* Twice the widths of tx_latch. The masters keep the load on e and o that
* the stage 3 hop is timed with, and the clock spine keeps most of its load.

.subckt tx_tapgen_latch d clk clkb q vdd vss

* input clocked inverter
XMP1 pin  d    vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6  $ twice MP2, the stack is slow at ss cold
XMP2 x    clkb pin vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ stacked with MP1, same width
XMN2 x    clk  nin vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stack turns x in about 30 ps at tt
XMN1 nin  d    vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with MN2, same width

* output inverter
XMP3 q    x    vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ three latch inputs and 60 um of wire
XMN3 q    x    vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ half the PMOS width

* keeper, on while clk is low
XMP4 pfb  q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only holds x
XMP5 x    clk  pfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds little load on x
XMN5 x    clkb nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, adds little load on x
XMN4 nfb  q    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, only holds x

.ends tx_tapgen_latch

* ============================================================================
* Register delay, three inverters
* ============================================================================

.subckt tx_tapgen_delay a y vdd vss

XMP1 a1   a    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.4  ad=0.365 as=0.365 pd=3.10 ps=3.10  $ long channel sets most of the delay, three times the NMOS for equal edges
XMN1 a1   a    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width, long channel
XMP2 a2   a1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26 ps=2.26  $ lighter load than the first stage, shorter channel
XMN2 a2   a1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width, long channel
XMP3 y    a2   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ two or three latch inputs and 60 um of wire
XMN3 y    a2   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ half the PMOS width

.ends tx_tapgen_delay

* ============================================================================
* Final multiplexer with inverting output driver
* ============================================================================
* The last two driver stages scale with drive. main and mainb carry the main
* inputs of all eight predrivers and the detector (about 250 fF with wire),
* post and postb the tap inputs of the post ladder (about 75 fF), pre and
* preb those of the pre ladder (about 25 fF). The predrivers' inputs grow with
* the drawn core's gate lines.
* selb comes out so that the lighter multiplexers can carry spare middle
* stages and match main's delay.

.subckt tx_tapgen_mux d0 d1 clk clkb q selb vdd vss drive=1

* d0 held while clk is high, d1 through a flip-flop
Xhold0   d0    clkb clk  held0  vdd vss tx_latch
Xmaster1 d1    clkb clk  mid1   vdd vss tx_latch
Xslave1  mid1  clk  clkb held1  vdd vss tx_latch

* select, d0 while clk is high
XMN10 held0 clk  sel vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as in tx_mux2
XMP10 held0 clkb sel vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as in tx_mux2
XMN11 held1 clkb sel vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as in tx_mux2
XMP11 held1 clk  sel vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as in tx_mux2

* output driver, three inverters at a fan-out of about 3
XMP12 selb  sel  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58                         $ keeps the load on sel small
XMN12 selb  sel  vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58                         $ half the PMOS width
XMP13 pull  selb vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 m={drive} mult={drive}  $ a third of the last stage
XMN13 pull  selb vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m={drive} mult={drive}  $ half the PMOS width
XMP14 q     pull vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6 m={drive} mult={drive}  $ 50 fF a unit of drive, 80 ps edges at ss
XMN14 q     pull vss  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 m={drive} mult={drive}  $ half the PMOS width

* wiring inside the cell
CWheld0 held0 vss 1f    $ 10 um latch to switch
CWheld1 held1 vss 1f    $ 10 um latch to switch
CWsel   sel   vss 0.5f  $ 5 um switches to driver
CWselb  selb  vss 1f    $ 10 um to the middle stage
CWpull  pull  vss {1f*drive}  $ 10 um along the last stage fingers for each unit of drive

.ends tx_tapgen_mux
