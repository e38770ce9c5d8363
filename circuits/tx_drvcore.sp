* ============================================================================
* tx_drvcore.sp  segmented push-pull driver core with CM loop
* ============================================================================

.subckt tx_drvcore gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3 gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+ vbp vcmref vcm txp txn vdd vss

* ----------------------------------------------------------------------------
* Segments
* ----------------------------------------------------------------------------
* Each group is one cell of six multi-finger devices, so tap weights are
* finger ratios of one device and a group draws one mismatch sample for its
* whole area. A unit is one finger pair of source and sink and one finger of
* each switch. The sp and sn nodes stay inside the group's cell.
* The PMOS switch takes about 0.37 V at ss so that its gate charge and
* channel capacitance stay small on the pad; vcmref sits below vdd/2 to pay
* for it. Source and sink put their drain (sp, sn) on the inner strips only, and
* the switches put the pad on the odd strips, the fewer of the two.

* main A, 17 units
XPS_main_a     sp_main_a vbp vdd vdd    sky130_fd_pr__pfet_01v8      w=204 l=0.35 nf=34     ad=29.58 as=31.32 pd=213.86 ps=226.44  $ 154 uA a finger pair, VSD 0.4 V at ss
XPL_main_a     txp gpl0 sp_main_a vdd   sky130_fd_pr__pfet_01v8_lvt  w=68 l=0.35 nf=17      ad=10.44 as=10.44 pd=77.22 ps=77.22  $ lvt, about 0.37 V drop at ss
XPR_main_a     txn gpr0 sp_main_a vdd   sky130_fd_pr__pfet_01v8_lvt  w=68 l=0.35 nf=17      ad=10.44 as=10.44 pd=77.22 ps=77.22
XNL_main_a     txp gnl0 sn_main_a vss   sky130_fd_pr__nfet_01v8_lvt  w=34 l=0.15 nf=17      ad=5.9 as=5.9 pd=41.9 ps=41.9  $ 0.12 V drop at ss
XNR_main_a     txn gnr0 sn_main_a vss   sky130_fd_pr__nfet_01v8_lvt  w=34 l=0.15 nf=17      ad=5.9 as=5.9 pd=41.9 ps=41.9
XNK_main_a     sn_main_a vng vss vss    sky130_fd_pr__nfet_01v8_lvt  w=102 l=0.5 nf=34      ad=14.79 as=15.66 pd=111.86 ps=118.44  $ lvt keeps vng inside the OTA range

* main B, 17 units
XPS_main_b     sp_main_b vbp vdd vdd    sky130_fd_pr__pfet_01v8      w=204 l=0.35 nf=34     ad=29.58 as=31.32 pd=213.86 ps=226.44
XPL_main_b     txp gpl1 sp_main_b vdd   sky130_fd_pr__pfet_01v8_lvt  w=68 l=0.35 nf=17      ad=10.44 as=10.44 pd=77.22 ps=77.22
XPR_main_b     txn gpr1 sp_main_b vdd   sky130_fd_pr__pfet_01v8_lvt  w=68 l=0.35 nf=17      ad=10.44 as=10.44 pd=77.22 ps=77.22
XNL_main_b     txp gnl1 sn_main_b vss   sky130_fd_pr__nfet_01v8_lvt  w=34 l=0.15 nf=17      ad=5.9 as=5.9 pd=41.9 ps=41.9
XNR_main_b     txn gnr1 sn_main_b vss   sky130_fd_pr__nfet_01v8_lvt  w=34 l=0.15 nf=17      ad=5.9 as=5.9 pd=41.9 ps=41.9
XNK_main_b     sn_main_b vng vss vss    sky130_fd_pr__nfet_01v8_lvt  w=102 l=0.5 nf=34      ad=14.79 as=15.66 pd=111.86 ps=118.44

* post 1, 1 unit
XPS_post1      sp_post1 vbp vdd vdd     sky130_fd_pr__pfet_01v8      w=12 l=0.35 nf=2       ad=1.74 as=3.48 pd=12.58 ps=25.16
XPL_post1      txp gpl2 sp_post1 vdd    sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 nf=1        ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR_post1      txn gpr2 sp_post1 vdd    sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 nf=1        ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL_post1      txp gnl2 sn_post1 vss    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 nf=1        ad=0.62 as=0.62 pd=4.62 ps=4.62
XNR_post1      txn gnr2 sn_post1 vss    sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 nf=1        ad=0.62 as=0.62 pd=4.62 ps=4.62
XNK_post1      sn_post1 vng vss vss     sky130_fd_pr__nfet_01v8_lvt  w=6 l=0.5 nf=2         ad=0.87 as=1.74 pd=6.58 ps=13.16

* post 2, 2 units
XPS_post2      sp_post2 vbp vdd vdd     sky130_fd_pr__pfet_01v8      w=24 l=0.35 nf=4       ad=3.48 as=5.22 pd=25.16 ps=37.74
XPL_post2      txp gpl3 sp_post2 vdd    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35 nf=2        ad=1.16 as=2.32 pd=8.58 ps=17.16
XPR_post2      txn gpr3 sp_post2 vdd    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35 nf=2        ad=1.16 as=2.32 pd=8.58 ps=17.16
XNL_post2      txp gnl3 sn_post2 vss    sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.15 nf=2        ad=0.66 as=1.24 pd=4.66 ps=9.24
XNR_post2      txn gnr3 sn_post2 vss    sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.15 nf=2        ad=0.66 as=1.24 pd=4.66 ps=9.24
XNK_post2      sn_post2 vng vss vss     sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5 nf=4        ad=1.74 as=2.61 pd=13.16 ps=19.74

* post 4, 4 units
XPS_post4      sp_post4 vbp vdd vdd     sky130_fd_pr__pfet_01v8      w=48 l=0.35 nf=8       ad=6.96 as=8.7 pd=50.32 ps=62.9
XPL_post4      txp gpl4 sp_post4 vdd    sky130_fd_pr__pfet_01v8_lvt  w=16 l=0.35 nf=4       ad=2.32 as=3.48 pd=17.16 ps=25.74
XPR_post4      txn gpr4 sp_post4 vdd    sky130_fd_pr__pfet_01v8_lvt  w=16 l=0.35 nf=4       ad=2.32 as=3.48 pd=17.16 ps=25.74
XNL_post4      txp gnl4 sn_post4 vss    sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 nf=4        ad=1.32 as=1.9 pd=9.32 ps=13.9
XNR_post4      txn gnr4 sn_post4 vss    sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 nf=4        ad=1.32 as=1.9 pd=9.32 ps=13.9
XNK_post4      sn_post4 vng vss vss     sky130_fd_pr__nfet_01v8_lvt  w=24 l=0.5 nf=8        ad=3.48 as=4.35 pd=26.32 ps=32.9

* post 8, 8 units
XPS_post8      sp_post8 vbp vdd vdd     sky130_fd_pr__pfet_01v8      w=96 l=0.35 nf=16      ad=13.92 as=15.66 pd=100.64 ps=113.22
XPL_post8      txp gpl5 sp_post8 vdd    sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.35 nf=8       ad=4.64 as=5.8 pd=34.32 ps=42.9
XPR_post8      txn gpr5 sp_post8 vdd    sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.35 nf=8       ad=4.64 as=5.8 pd=34.32 ps=42.9
XNL_post8      txp gnl5 sn_post8 vss    sky130_fd_pr__nfet_01v8_lvt  w=16 l=0.15 nf=8       ad=2.64 as=3.22 pd=18.64 ps=23.22
XNR_post8      txn gnr5 sn_post8 vss    sky130_fd_pr__nfet_01v8_lvt  w=16 l=0.15 nf=8       ad=2.64 as=3.22 pd=18.64 ps=23.22
XNK_post8      sn_post8 vng vss vss     sky130_fd_pr__nfet_01v8_lvt  w=48 l=0.5 nf=16       ad=6.96 as=7.83 pd=52.64 ps=59.22

* pre 1, 1 unit
XPS_pre1       sp_pre1 vbp vdd vdd      sky130_fd_pr__pfet_01v8      w=12 l=0.35 nf=2       ad=1.74 as=3.48 pd=12.58 ps=25.16
XPL_pre1       txp gpl6 sp_pre1 vdd     sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 nf=1        ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR_pre1       txn gpr6 sp_pre1 vdd     sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 nf=1        ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL_pre1       txp gnl6 sn_pre1 vss     sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 nf=1        ad=0.62 as=0.62 pd=4.62 ps=4.62
XNR_pre1       txn gnr6 sn_pre1 vss     sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15 nf=1        ad=0.62 as=0.62 pd=4.62 ps=4.62
XNK_pre1       sn_pre1 vng vss vss      sky130_fd_pr__nfet_01v8_lvt  w=6 l=0.5 nf=2         ad=0.87 as=1.74 pd=6.58 ps=13.16

* pre 2, 2 units
XPS_pre2       sp_pre2 vbp vdd vdd      sky130_fd_pr__pfet_01v8      w=24 l=0.35 nf=4       ad=3.48 as=5.22 pd=25.16 ps=37.74
XPL_pre2       txp gpl7 sp_pre2 vdd     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35 nf=2        ad=1.16 as=2.32 pd=8.58 ps=17.16
XPR_pre2       txn gpr7 sp_pre2 vdd     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35 nf=2        ad=1.16 as=2.32 pd=8.58 ps=17.16
XNL_pre2       txp gnl7 sn_pre2 vss     sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.15 nf=2        ad=0.66 as=1.24 pd=4.66 ps=9.24
XNR_pre2       txn gnr7 sn_pre2 vss     sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.15 nf=2        ad=0.66 as=1.24 pd=4.66 ps=9.24
XNK_pre2       sn_pre2 vng vss vss      sky130_fd_pr__nfet_01v8_lvt  w=12 l=0.5 nf=4        ad=1.74 as=2.61 pd=13.16 ps=19.74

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
