* ============================================================================
* tx_drvcore.sp  segmented push-pull driver core with CM loop
* ============================================================================
.subckt tx_drvcore gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3 gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+ vbp vcmref vcm txp txn vdd vss

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* Every group is m copies of one unit: source 154 uA, switches, sink.
* The PMOS switch takes about 0.4 V at ss so that its gate charge and channel
* capacitance stay inside the pad budget. vcmref sits below vdd/2 to pay for it.
* mult repeats m so that the kit scales each group's mismatch as m units.

* main A
XPS0   sp0 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=17 m=17  $ one finger, VSD 0.4 V at ss
XPL0   txp gpl0 sp0 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=17 m=17  $ 0.4 V drop at ss, 154 uA
XPR0   txn gpr0 sp0 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=17 m=17
XNL0   txp gnl0 sn0 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=17 m=17  $ 0.12 V drop at ss
XNR0   txn gnr0 sn0 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=17 m=17
XNK0   sn0 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=17 m=17  $ lvt keeps vng inside the OTA range

* main B
XPS1   sp1 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=17 m=17
XPL1   txp gpl1 sp1 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=17 m=17
XPR1   txn gpr1 sp1 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=17 m=17
XNL1   txp gnl1 sn1 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=17 m=17
XNR1   txn gnr1 sn1 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=17 m=17
XNK1   sn1 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=17 m=17

* post 1
XPS2   sp2 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL2   txp gpl2 sp2 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2   txn gpr2 sp2 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL2   txp gnl2 sn2 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2   txn gnr2 sn2 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK2   sn2 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58

* post 2
XPS3   sp3 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=2 m=2
XPL3   txp gpl3 sp3 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XPR3   txn gpr3 sp3 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XNL3   txp gnl3 sn3 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XNR3   txn gnr3 sn3 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XNK3   sn3 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2

* post 4
XPS4   sp4 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=4 m=4
XPL4   txp gpl4 sp4 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
XPR4   txn gpr4 sp4 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
XNL4   txp gnl4 sn4 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XNR4   txn gnr4 sn4 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XNK4   sn4 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4

* post 8
XPS5   sp5 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=8 m=8
XPL5   txp gpl5 sp5 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XPR5   txn gpr5 sp5 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNL5   txp gnl5 sn5 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XNR5   txn gnr5 sn5 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XNK5   sn5 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8

* pre 1
XPS6   sp6 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58
XPL6   txp gpl6 sp6 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR6   txn gpr6 sp6 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL6   txp gnl6 sn6 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR6   txn gnr6 sn6 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK6   sn6 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58

* pre 2
XPS7   sp7 vbp vdd vdd         sky130_fd_pr__pfet_01v8     w=12    l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=2 m=2
XPL7   txp gpl7 sp7 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XPR7   txn gpr7 sp7 vdd        sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XNL7   txp gnl7 sn7 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XNR7   txn gnr7 sn7 vss        sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XNK7   sn7 vng vss vss         sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2

* ----------------------------------------------------------------------------
* Terminations
* ----------------------------------------------------------------------------
* Heads add about 190 ohm to each 2.85 um unit, so six units in parallel.
* Units are written out: under m=6 the kit's 2p85 wrapper lost its multiple
* inside nested bench subcircuits (4.3 dB of return loss at tt).
XRP0   txp vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRP1   txp vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRP2   txp vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRP3   txp vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRP4   txp vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRP5   txp vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRN0   txn vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRN1   txn vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRN2   txn vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRN3   txn vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRN4   txn vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45
XRN5   txn vcm vss              sky130_fd_pr__res_high_po_2p85 l=1.45

* ----------------------------------------------------------------------------
* Common-mode OTA
* ----------------------------------------------------------------------------
* Tail from vbp, so the loop is off while the sources are. The pair shares
* its well with the tail to shed body effect at 1.71 V, and the 6 kohm
* degeneration steadies gm from -40 to 105 C.
XOT    otail vbp vdd vdd       sky130_fd_pr__pfet_01v8     w=0.78  l=0.35  ad=0.2262 as=0.2262 pd=2.14 ps=2.14  $ unit/15.4, about 12 uA
XOI1   omir vcm osrc1 otail    sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74  $ weak inversion, low VSG
XOI2   vng vcmref osrc2 otail  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35  nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
XRS1   otail osrc1 vss          sky130_fd_pr__res_high_po_0p35 l=4.9
XRS2   otail osrc2 vss          sky130_fd_pr__res_high_po_0p35 l=4.9
XOL1   omir omir vss vss       sky130_fd_pr__nfet_01v8_lvt w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, low gds
XOL2   vng omir vss vss        sky130_fd_pr__nfet_01v8_lvt w=1     l=2     ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor to vcm, which carries no data
* 5 pF in four units, the generator stops at 30 um
XCC0   vng vcm                  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC1   vng vcm                  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2   vng vcm                  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3   vng vcm                  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Source gate decoupling. Without it the sources' Cgd lets the high pad
* move vbp, and the 40 mS of source gm turns that into pad current (about
* 0.4 pF more at 100 MHz, and pattern-dependent swing).
XCB0   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCB1   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCB2   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCB3   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCB4   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCB5   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCB6   vbp vdd                  sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

.ends tx_drvcore
