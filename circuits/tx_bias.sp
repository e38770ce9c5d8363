* ============================================================================
* tx_bias.sp  driver current, DCC bias and CM reference
* ============================================================================
.subckt tx_bias iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd vss

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
* 10 uA per NMOS unit, long devices for ro
XNR    iref iref vss vss      sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10  $ 100 uA diode

* swing legs
XNB    nsum iref vss vss      sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6    $ 0.6 of iref, always on
XNW0   nw0 iref vss vss       sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58                $ 0.1 step
XNW1   nw1 iref vss vss       sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XNW2   nw2 iref vss vss       sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
XSW0   nsum swing0 nw0 vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ 10 mV drop per unit
XSW1   nsum swing1 nw1 vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XSW2   nsum swing2 nw2 vss    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* ----------------------------------------------------------------------------
* Source gate reference
* ----------------------------------------------------------------------------
* The reference is the drvcore unit source at 0.55 of its width. It runs at
* about 1.3 V VSD against 0.45 V in the driver, and the narrower width takes
* up that channel-length modulation, so code 4 gives 154 uA a unit at tt.
XSEN   vbp bias_en nsum vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2    $ 10 mV at 130 uA
XPD    vbp vbp vdd vdd        sky130_fd_pr__pfet_01v8 w=6.6 l=0.35 nf=2 ad=1.436 as=1.436 pd=11.64 ps=11.64
XPU    vbp bias_en vdd vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ holds the sources off

* ----------------------------------------------------------------------------
* DCC starving reference
* ----------------------------------------------------------------------------
XNI    ibias iref vss vss     sky130_fd_pr__nfet_01v8 w=4 l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2    $ 20 uA sink

* ----------------------------------------------------------------------------
* CM reference
* ----------------------------------------------------------------------------
* 0.41 of vdd gives equal source and sink headroom with the 0.4 V PMOS
* switch drop. The divider draws about 30 uA, and the capacitor keeps
* coupled noise off the OTA's reference input.
XRT    vdd vcmref vss         sky130_fd_pr__res_high_po w=0.69 l=74
XRB    vcmref vss vss         sky130_fd_pr__res_high_po w=0.69 l=51
XCR    vcmref vss             sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
CWVBP   vbp vss 20f      $ 200 um to the driver core
CWIBIAS ibias vss 30f    $ 300 um to the DCC
CWVCM   vcmref vss 30f   $ driver core and detector
CWIREF  iref vss 10f

.ends tx_bias
