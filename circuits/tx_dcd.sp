* ============================================================================
* tx_dcd.sp  Duty-cycle detector and common-mode window comparator
* ============================================================================

.subckt tx_dcd main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd vss

* ----------------------------------------------------------------------------
* Averaging filters
* ----------------------------------------------------------------------------

* Two sections per side, poles at 7 ns and 143 ns. The short pole takes the
* 1.5 GHz ripple of a 1010 pattern from 4 mV to below 0.1 mV differential.
* The strobe samples a fixed phase of that ripple, so swapping would not
* cancel it.
XRM1   main     mainmid  vss sky130_fd_pr__res_high_po w=0.35 l=74.4  $ 75 k, 6 uA peak load on main
XRM2   mainmid  avgm     vss sky130_fd_pr__res_high_po w=0.35 l=74.4  $ 75 k
XCM1   mainmid  vss          sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 0.2 pF, ripple pole
XCM2   avgm     vss          sky130_fd_pr__cap_mim_m3_1 w=21 l=21     $ 0.9 pF, sets the 143 ns pole

XRB1   mainb    mainbmid vss sky130_fd_pr__res_high_po w=0.35 l=74.4  $ mirror of main side
XRB2   mainbmid avgmb    vss sky130_fd_pr__res_high_po w=0.35 l=74.4
XCB1   mainbmid vss          sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB2   avgmb    vss          sky130_fd_pr__cap_mim_m3_1 w=21 l=21

CWAVGM  avgm  vss 3f                                                  $ 30 um to the select
CWAVGMB avgmb vss 3f

* ----------------------------------------------------------------------------
* Window references
* ----------------------------------------------------------------------------

* The ladder hangs on vcmref, which tx_bias holds at 0.41 of vdd. It has 14
* units to vdd and 10 to ground, with one unit between vcmref and each tap,
* so the taps sit at vcmref + (vdd - vcmref)/14 and vcmref - vcmref/10
* (+-75 mV at 1.8 V). Both halves carry the same current, so none flows
* into vcmref. Unit lengths include 0.97 um of head resistance.
XRL1   vdd      vhigh    vss sky130_fd_pr__res_high_po w=0.35 l=325.72 $ 13 units, 300 k
XRL2   vhigh    vcmref   vss sky130_fd_pr__res_high_po w=0.35 l=24.16  $ one unit, 23 k
XRL3   vcmref   vlow     vss sky130_fd_pr__res_high_po w=0.35 l=24.16  $ one unit
XRL4   vlow     vss      vss sky130_fd_pr__res_high_po w=0.35 l=225.20 $ 9 units, 3 uA at 1.8 V

* The strobe kicks the comparator gates on every cycle, and the vcm side
* recovers from a stiff source. These capacitors make the taps as stiff, so
* the kick does not move the trip points.
XCRH   vhigh vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22     $ 1 pF, four times the gate capacitor
XCRL   vlow  vss             sky130_fd_pr__cap_mim_m3_1 w=22 l=22

XTRH   vhigh vref dcd_sel0 sel0b vdd vss tx_dcd_tgate                 $ 01 picks the upper tap
XTRL   vlow  vref sel0b dcd_sel0 vdd vss tx_dcd_tgate                 $ 10 picks the lower tap

CWVREF vref  vss 2f                                                   $ 20 um

* ----------------------------------------------------------------------------
* Select decode
* ----------------------------------------------------------------------------

XISEL0 dcd_sel0 sel0b vdd vss tx_dcd_inv
XISEL1 dcd_sel1 sel1b vdd vss tx_dcd_inv

CWSEL0  dcd_sel0 vss 3f                                               $ 30 um to the decode and window switches
CWSEL0B sel0b    vss 3f

* cm = dcd_sel0 xor dcd_sel1, so 11 selects the averages as 00 does
XTX0   dcd_sel0 cm sel1b dcd_sel1 vdd vss tx_dcd_tgate
XTX1   sel0b    cm dcd_sel1 sel1b vdd vss tx_dcd_tgate
XICM   cm cmb vdd vss tx_dcd_inv

CWCM   cm   vss 4f                                                    $ 40 um across the select
CWCMB  cmb  vss 4f

* ----------------------------------------------------------------------------
* Input select and swap
* ----------------------------------------------------------------------------

XTPA   avgm  possel cmb cm vdd vss tx_dcd_tgate
XTPV   vcm   possel cm cmb vdd vss tx_dcd_tgate
XTNA   avgmb negsel cmb cm vdd vss tx_dcd_tgate
XTNV   vref  negsel cm cmb vdd vss tx_dcd_tgate

CWPOS  possel vss 2f                                                  $ 20 um
CWNEG  negsel vss 2f

XISWP  swap swapb vdd vss tx_dcd_inv

CWSWAP  swap  vss 3f                                                  $ 30 um over the four swap switches
CWSWAPB swapb vss 3f

XTSP   possel inp swapb swap vdd vss tx_dcd_tgate
XTSN   negsel inn swapb swap vdd vss tx_dcd_tgate
XTXP   possel inn swap swapb vdd vss tx_dcd_tgate
XTXN   negsel inp swap swapb vdd vss tx_dcd_tgate

* The tail node jumps at the strobe edge and kicks the gates behind two
* switches in series. These capacitors hold the gates still, so
* neither switch mismatch nor the pair's own kick reaches the decision.
* Their charge moves onto the averages at a swap or select change, so
* decisions need about 1 us (ss, -40 C) to settle after one.
XCINP  inp  vss              sky130_fd_pr__cap_mim_m3_1 w=11 l=11     $ 0.25 pF, over twice the gate capacitance
XCINN  inn  vss              sky130_fd_pr__cap_mim_m3_1 w=11 l=11

CWINP  inp  vss 1f                                                    $ 10 um to the pair
CWINN  inn  vss 1f

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------

* A PMOS pair takes both the averages near vdd/2 and the window at vcmref,
* 0.70 V at ss and -40 C, where an NMOS pair had no gate drive left. The
* pair is lvt because a standard PMOS has |Vt| near 1 V at ss and -40 C.
XISTB  strobe strobeb vdd vss tx_dcd_strobe_driver

* input pair
XM1    p   inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt for gate drive at 0.7 V, 12 um2 each for 4.5 mV sigma of dVt
XM2    q   inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail
XM0    tail strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low drop over the pair

* regeneration
XM3    x   y   p   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps x and y light for fast regeneration
XM4    y   x   q   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5    x   y   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos, trip near mid-rail
XM6    y   x   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XM7    x   strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears x and y in the reset half
XM8    y   strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9    p   strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory
XM10   q   strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

CWSTB  strobe  vss 1f                                                 $ 10 um to the buffer
CWSTBB strobeb vss 4f                                                 $ 40 um along the comparator
CWX    x    vss 1f                                                    $ 10 um to the latch
CWY    y    vss 1f

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* Inverters isolate x and y from the latch state, whose gate load would
* otherwise differ between the two sides and give the decision a memory.
* y rises when inp is above inn, which sets dcd_out.
XIX    x        latchresetb vdd vss tx_dcd_inv
XIY    y        latchsetb   vdd vss tx_dcd_inv
XNS    latchsetb   outb    dcd_out vdd vss tx_dcd_nand
XNR    latchresetb dcd_out outb    vdd vss tx_dcd_nand

CWOUT  dcd_out vss 2f                                                 $ 20 um to the pin

.ends tx_dcd

* ----------------------------------------------------------------------------
* Helper cells
* ----------------------------------------------------------------------------

.subckt tx_dcd_tgate a b en enb vdd vss
XMN    a  en  b  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 k at mid-rail, 120 k at ss and -40 C, sets only settling
XMP    a  enb b  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for hole mobility
.ends tx_dcd_tgate

.subckt tx_dcd_inv a y vdd vss
XMN    y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control, minimum
XMP    y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_dcd_inv

.subckt tx_dcd_strobe_driver a y vdd vss
XMN    y  a  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail and four reset gates
XMP    y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for hole mobility
.ends tx_dcd_strobe_driver

.subckt tx_dcd_nand a b y vdd vss
XMN1   y  a  n1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, drives the logic input and its wire
XMN2   n1 b  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1   y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, a latch flips from a full-swing set
XMP2   y  b  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tx_dcd_nand
