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

* vcmref sits in the middle of a symmetric ladder, so the taps are vcmref
* plus or minus 1/12 of its distance to the rail (75 mV at 1.8 V). The ladder
* carries no current into vcmref while vcmref is at vdd/2.
XRL1   vdd      vhigh    vss sky130_fd_pr__res_high_po w=0.35 l=275.44 $ 275 k, 3 uA ladder
XRL2   vhigh    vcmref   vss sky130_fd_pr__res_high_po w=0.35 l=24.16  $ 25 k, one twelfth
XRL3   vcmref   vlow     vss sky130_fd_pr__res_high_po w=0.35 l=24.16
XRL4   vlow     vss      vss sky130_fd_pr__res_high_po w=0.35 l=275.44

XTRH   vhigh vref dcd_sel0 sel0b vdd vss tx_dcd_tgate                 $ 01 picks vcmref + 75 mV
XTRL   vlow  vref sel0b dcd_sel0 vdd vss tx_dcd_tgate                 $ 10 picks vcmref - 75 mV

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

* The tail node drops 0.7 V at the strobe edge and kicks the gates by about
* 160 mV behind two switches in series. These capacitors hold the gates
* still, so neither switch mismatch nor the pair's own kick reaches the
* decision. Their charge moves onto the averages at a swap or select change,
* so decisions need about 1 us (ss, -40 C) to settle after one.
XCINP  inp  vss              sky130_fd_pr__cap_mim_m3_1 w=11 l=11     $ 0.25 pF, ten times the gate node
XCINN  inn  vss              sky130_fd_pr__cap_mim_m3_1 w=11 l=11

CWINP  inp  vss 1f                                                    $ 10 um to the pair
CWINN  inn  vss 1f

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------

* input pair
XM1    p   inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um2 each for 3.4 mV sigma of dVt, short for gain at 0.9 V
XM2    q   inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail
XM0    tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop under the pair

* regeneration
XM3    x   y   p   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps x and y light for fast regeneration
XM4    y   x   q   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5    x   y   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size as the nmos, trip near mid-rail
XM6    y   x   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XM7    x   strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x and y back at vdd within 0.2 ns
XM8    y   strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9    p   strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair drains, no memory
XM10   q   strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

CWSTB  strobe vss 4f                                                  $ 40 um along the comparator
CWX    x    vss 1f                                                    $ 10 um to the latch
CWY    y    vss 1f

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* Inverters isolate x and y from the latch state, whose gate load would
* otherwise differ between the two sides and give the decision a memory.
XIX    x        latchset   vdd vss tx_dcd_inv
XIY    y        latchreset vdd vss tx_dcd_inv
XNS    latchset   dcd_out outb    vdd vss tx_dcd_nor
XNR    latchreset outb    dcd_out vdd vss tx_dcd_nor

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

.subckt tx_dcd_nor a b y vdd vss
XMN1   y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, a latch flips from a full-swing set
XMN2   y  b  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1   y  a  n1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, drives the logic input and its wire
XMP2   n1 b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tx_dcd_nor
