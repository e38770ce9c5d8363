* ============================================================================
* tx_dcc.sp  duty-cycle corrector, edges interpolated between clock phases
* ============================================================================

* ----------------------------------------------------------------------------
* One phase: two interpolating nodes used on alternate periods
* ----------------------------------------------------------------------------

.subckt tx_dcc_phase in oth early0 early1 early2 early3 early4 early5 early6
+ late0 late1 late2 late3 late4 late5 late6 vbn vcas pulse pulse_b vdd vss

* Each node ramps on every second period, so it has more than a whole period
* to be restored before its next own edge. The DAC, the cascodes and the
* dumps are shared; each node has its own switches, sense latch and
* precharge, and the pulse to the output latch is the NAND of both nodes.

* clock inverters
XMIN1N  in_b          in            vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ two a_on NORs and two precharge gates
XMIN1P  in_b          in            vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ twice the NMOS
XMOTH1N oth_b         oth           vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ as XMIN1N
XMOTH1P oth_b         oth           vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Select latch. It flips when the late switch of the node in use turns on,
* so the waiting node is chosen half a period before the next own edge,
* while the node in use keeps its late current through its armed latch.
XMSAN   sel_a         b_on_xa       vss           vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ xa's late start selects xb
XMSAM   sel_a         sel_b         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ keepers skewed 1 to 0.6, so the operating point
XMSAP   sel_a         b_on_xa       sel_p1        vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 16 um of gates in xb's enables
XMSAQ   sel_p1        sel_b         vdd           vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt keepers regenerate from mid-rail at ss_cold
XMSBN   sel_b         b_on_xb       vss           vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ xb's late start selects xa
XMSBM   sel_b         sel_a         vss           vss  sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ selects xa
XMSBP   sel_b         b_on_xb       sel_p2        vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSBQ   sel_p2        sel_a         vdd           vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWSELA  sel_a vss 2f
CWSELB  sel_b vss 2f

* early enable of xa, own clock high and xa selected
XMANA   a_on_xa       in_b          vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pull-down, only turns the switch off
XMAMA   a_on_xa       sel_b         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPA   a_on_xa       in_b          a_m_xa        vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ series pair as strong as b_on's
XMAQA   a_m_xa        sel_b         vdd           vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ select, still at the own edge

* late enable of xa, other clock high and xa armed
XMBNA   b_on_xa       oth_b         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBMA   b_on_xa       crossed_xa    vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ stops the late current once crossed
XMBPA   b_on_xa       oth_b         b_m_xa        vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 8 um, a slow edge here bends the range ends
XMBQA   b_m_xa        crossed_xa    vdd           vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Crossed latch of xa, set when xa falls through the NAND. Its feedback
* is the precharge gate, so the latch holds while xa is precharged and
* clears at the own edge that finds xa selected.
XMCNA   crossed_xa    xa            c_m_xa        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMA   c_m_xa        pre_b_xa      vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPA   crossed_xa    xa            vdd           vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt puts the sense point near 1 V
XMCQA   crossed_xa    pre_b_xa      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge once crossed, while xa waits or the own clock is low. The
* second term also restores a node that the operating point left low.
XMRNA   pre_b_xa      crossed_xa    r_m_xa        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRMA   r_m_xa        sel_b         vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLA   r_m_xa        in_b          vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPA   pre_b_xa      crossed_xa    vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRQA   pre_b_xa      sel_b         r_p_xa        vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 4 um, clears the latch with a_on's delay
XMRRA   r_p_xa        in_b          vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node xa and its switches
XMXPA   xa            pre_b_xa      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 8 um restores in under 200 ps at ss_cold, no booster
XCXA    xa vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5                                                                            $ 127 units over the longest half period stay above the sense point
CWXA    xa vss 2f
XMEAA   xa            a_on_xa       early_s       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ carries at most 128 units
XMEBA   xa            b_on_xa       early_s       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSA   xa            b_on_xa       late_s        vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 4 um for up to 687 units

* early enable of xb, own clock high and xb selected
XMANB   a_on_xb       in_b          vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pull-down, only turns the switch off
XMAMB   a_on_xb       sel_a         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPB   a_on_xb       in_b          a_m_xb        vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ series pair as strong as b_on's
XMAQB   a_m_xb        sel_a         vdd           vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ select, still at the own edge

* late enable of xb, other clock high and xb armed
XMBNB   b_on_xb       oth_b         vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBMB   b_on_xb       crossed_xb    vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ stops the late current once crossed
XMBPB   b_on_xb       oth_b         b_m_xb        vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 8 um, a slow edge here bends the range ends
XMBQB   b_m_xb        crossed_xb    vdd           vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Crossed latch of xb, set when xb falls through the NAND. Its feedback
* is the precharge gate, so the latch holds while xb is precharged and
* clears at the own edge that finds xb selected.
XMCNB   crossed_xb    xb            c_m_xb        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCMB   c_m_xb        pre_b_xb      vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPB   crossed_xb    xb            vdd           vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt puts the sense point near 1 V
XMCQB   crossed_xb    pre_b_xb      vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge once crossed, while xb waits or the own clock is low. The
* second term also restores a node that the operating point left low.
XMRNB   pre_b_xb      crossed_xb    r_m_xb        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRMB   r_m_xb        sel_a         vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLB   r_m_xb        in_b          vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPB   pre_b_xb      crossed_xb    vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRQB   pre_b_xb      sel_a         r_p_xb        vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 4 um, clears the latch with a_on's delay
XMRRB   r_p_xb        in_b          vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node xb and its switches
XMXPB   xb            pre_b_xb      vdd           vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 8 um restores in under 200 ps at ss_cold, no booster
XCXB    xb vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5                                                                            $ 127 units over the longest half period stay above the sense point
CWXB    xb vss 2f
XMEAB   xb            a_on_xb       early_s       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ carries at most 128 units
XMEBB   xb            b_on_xb       early_s       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSB   xb            b_on_xb       late_s        vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 4 um for up to 687 units

* early dump while no switch of either node is on
XMEON1  e_off         a_on_xa       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEON2  e_off         b_on_xa       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEON3  e_off         a_on_xb       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEON4  e_off         b_on_xb       vss           vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEOP1  e_off         a_on_xa       e_p1          vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ four in series, only the dump's turn-on waits on them
XMEOP2  e_p1          b_on_xa       e_p2          vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEOP3  e_p2          a_on_xb       e_p3          vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEOP4  e_p3          b_on_xb       vdd           vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMED    vdd           e_off         early_s       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEK    vdd           vcas          early_s       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ clamp, keeps early_s up when the code leaves no current
XMEC    early_s       vcas          early_c       vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ cascode, holds the bit drains still
CWEARLY early_s vss 1f

* Late dump while the other clock is low. Once the node has crossed the
* late current rests on the clamp until the other clock falls.
XMLD    vdd           oth_b         late_s        vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLK    vdd           vcas          late_s        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ clamp
XMLC    late_s        vcas          late_c        vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58     $ cascode for 687 units
CWLATE  late_s vss 2f

* Fixed units. With 559 late and one early a node carries N = 687 units
* after the other clock's edge at every code, and a code moves the even-odd
* difference by about 2 T / N.
XMOL    late_c        vbn           vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=559 mult=559 $ w 1, l 1 um as the DAC units
XMOE    early_c       vbn           vss           vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ one unit always early, so code 0 is no special case

* binary current DAC, unit 0.8 uA, L = 1 um for matching and output resistance
XMB0    bit0      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1    bit1      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMB2    bit2      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMB3    bit3      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMB4    bit4      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMB5    bit5      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XMB6    bit6      vbn       vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64

* steering, scaled with the bit so every bit drain sits at the same voltage
XMSE0   early_c   early0    bit0      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSE1   early_c   early1    bit1      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMSE2   early_c   early2    bit2      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XMSE3   early_c   early3    bit3      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XMSE4   early_c   early4    bit4      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMSE5   early_c   early5    bit5      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMSE6   early_c   early6    bit6      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
XMSL0   late_c    late0     bit0      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL1   late_c    late1     bit1      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMSL2   late_c    late2     bit2      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XMSL3   late_c    late3     bit3      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XMSL4   late_c    late4     bit4      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMSL5   late_c    late5     bit5      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMSL6   late_c    late6     bit6      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64

* pulse, high while the node in use is below the NAND threshold
XMS1N   pulse         xa            s_m1          vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ two stacks in opposite order, so xa and xb
XMS1M   s_m1          xb            vss           vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ see the same NAND
XMS1K   pulse         xb            s_m2          vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS1L   s_m2          xa            vss           vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS1P   pulse         xa            vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ drives the latch NMOS and XMS2
XMS1Q   pulse         xb            vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N   pulse_b       pulse         vss           vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ drives the latch PMOS
XMS2P   pulse_b       pulse         vdd           vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tx_dcc_phase

* ----------------------------------------------------------------------------
* Corrector
* ----------------------------------------------------------------------------

.subckt tx_dcc ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd vss

* bias from the ibias sink; vbn carries the unit current of the interpolators
XMBD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBM vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
* 160 uA into 200 units gives the 0.8 uA unit. vbn carries about 12 pF of
* unit gates and settles below its operating point, so a 20 uA diode left
* the delay drifting by 34 ps over the first 60 ns at ss_cold; eight times
* the current settles it within 20 ns.
XMBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 mult=200
XMBC vcas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBK vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Decoupling. vcas carries the cascodes of both phases, whose switching kicked
* it by tens of mV on 50 fF and bent the gain; 1.5 pF holds it to a few mV.
XCVCAS vcas vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CWVBN vbn vss 5f
CWVCAS vcas vss 3f

* ----------------------------------------------------------------------------
* Code register
* ----------------------------------------------------------------------------

* The code passes while clk187 is low and is held while it is high. The logic
* changes it after the clk187 rising edge, so every bit moves from the one
* falling edge rather than at its own arrival from the routed logic.

* local clocks, load high while clk187 is low
* Both come two stages from clk187, the pass gate standing in for an
* inverter as in tx_div2, so the input gates of every bit open together
* whichever way the bit moves.
XMKIN  clk187_inv  clk187      vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ fanout 3 into MKB
XMKIP  clk187_inv  clk187      vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98           $ twice the NMOS
XMKBN  load_b      clk187_inv  vss         vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58           $ 23 um of clock gates and the wire
XMKBP  load_b      clk187_inv  vdd         vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58           $ twice the NMOS
XMKTN  clk187_pass vdd         clk187      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ always on, as slow as MKI
XMKTP  clk187_pass vss         clk187      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ always on
XMKLN  load        clk187_pass vss         vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58           $ 15 um of clock gates and the wire
XMKLP  load        clk187_pass vdd         vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58           $ twice the NMOS
CWCLK187 clk187 vss 20f  $ 200 um from the last divider
CWLOAD   load   vss 4f   $ 40 um along the seven bits
CWLOADB  load_b vss 4f   $ 40 um along the seven bits

* Each bit: input inverter, input gate, held node, feedback gate from code_b,
* then the two line buffers. The buffers carry both polarities to the phases
* and are sized with the bit weight, since the steering gates couple the
* switching nodes into these lines and a weak driver on a heavy bit shows
* up as a step error at its transition.

* Bits 0 to 2 load their lines with a few fF only, so their gates are drawn
* longer (0.19, 0.18 and 0.16 um) to switch with bit 3.
* bit 0
XMI0N  code0_i     code0       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ settles while the register holds
XMI0P  code0_i     code0       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ twice the NMOS
XMG0N  held0       load        code0_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ as MI
XMG0P  held0       load_b      code0_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ twice the NMOS
XMF0N  held0       load_b      code0_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ minimum finger, overridden by MG
XMF0P  held0       load        code0_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ minimum finger
XMC0TN code0_t     held0       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ minimum, 0.84 um of steering gates
XMC0TP code0_t     held0       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ twice the NMOS
XMC0BN code0_b     code0_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ as MCT
XMC0BP code0_b     code0_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ twice the NMOS
CWC0T code0_t vss 2.2f  $ 20 um to the phases, then 1 um a steering finger
CWC0B code0_b vss 2.2f

* bit 1
XMI1N  code1_i     code1       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P  code1_i     code1       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1N  held1       load        code1_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1P  held1       load_b      code1_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF1N  held1       load_b      code1_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMF1P  held1       load        code1_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1TN code1_t     held1       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1TP code1_t     held1       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMC1BN code1_b     code1_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1BP code1_b     code1_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
CWC1T code1_t vss 2.4f
CWC1B code1_b vss 2.4f

* bit 2
XMI2N  code2_i     code2       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P  code2_i     code2       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2N  held2       load        code2_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2P  held2       load_b      code2_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF2N  held2       load_b      code2_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMF2P  held2       load        code2_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC2TN code2_t     held2       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC2TP code2_t     held2       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMC2BN code2_b     code2_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC2BP code2_b     code2_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.16 ad=0.244 as=0.244 pd=2.26 ps=2.26
CWC2T code2_t vss 2.8f
CWC2B code2_b vss 2.8f

* Bits 3 to 6 repeat one finger of each device with the bit weight, so every
* stage carries the same load per finger and the four bits switch together.
* bit 3
XMI3N  code3_i     code3       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ settles while the register holds
XMI3P  code3_i     code3       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ twice the NMOS
XMG3N  held3       load        code3_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ with MI about fanout 3 into MCT
XMG3P  held3       load_b      code3_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26           $ twice the NMOS
XMF3N  held3       load_b      code3_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ minimum finger, overridden by MG
XMF3P  held3       load        code3_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ minimum finger
XMC3TN code3_t     held3       vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ 6.7 um of steering gates a finger
XMC3TP code3_t     held3       vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98           $ twice the NMOS
XMC3BN code3_b     code3_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78           $ as MCT
XMC3BP code3_b     code3_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98           $ twice the NMOS
CWC3T code3_t vss 3.6f
CWC3B code3_b vss 3.6f

* bit 4
XMI4N  code4_i     code4       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
XMI4P  code4_i     code4       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=2 mult=2
XMG4N  held4       load        code4_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
XMG4P  held4       load_b      code4_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=2 mult=2
XMF4N  held4       load_b      code4_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
XMF4P  held4       load        code4_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
XMC4TN code4_t     held4       vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2
XMC4TP code4_t     held4       vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2 mult=2
XMC4BN code4_b     code4_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2
XMC4BP code4_b     code4_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2 mult=2
CWC4T code4_t vss 5.2f
CWC4B code4_b vss 5.2f

* bit 5
XMI5N  code5_i     code5       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
XMI5P  code5_i     code5       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=4 mult=4
XMG5N  held5       load        code5_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
XMG5P  held5       load_b      code5_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=4 mult=4
XMF5N  held5       load_b      code5_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
XMF5P  held5       load        code5_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
XMC5TN code5_t     held5       vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4
XMC5TP code5_t     held5       vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 mult=4
XMC5BN code5_b     code5_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4
XMC5BP code5_b     code5_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 mult=4
CWC5T code5_t vss 8.4f
CWC5B code5_b vss 8.4f

* bit 6
XMI6N  code6_i     code6       vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
XMI6P  code6_i     code6       vdd         vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=8 mult=8
XMG6N  held6       load        code6_i     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
XMG6P  held6       load_b      code6_i     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=8 mult=8
XMF6N  held6       load_b      code6_b     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
XMF6P  held6       load        code6_b     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
XMC6TN code6_t     held6       vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8
XMC6TP code6_t     held6       vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 mult=8
XMC6BN code6_b     code6_t     vss         vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8
XMC6BP code6_b     code6_t     vdd         vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 mult=8
CWC6T code6_t vss 14.8f
CWC6B code6_b vss 14.8f

* Phases. A higher code puts more current ahead of the other clock's edge in
* the p phase and less in the n phase, which lengthens the high time of c15_p.
XPHP ckb_p ckb_n code0_t code1_t code2_t code3_t code4_t code5_t code6_t
+ code0_b code1_b code2_b code3_b code4_b code5_b code6_b vbn vcas set set_b vdd vss tx_dcc_phase
XPHN ckb_n ckb_p code0_b code1_b code2_b code3_b code4_b code5_b code6_b
+ code0_t code1_t code2_t code3_t code4_t code5_t code6_t vbn vcas reset reset_b vdd vss tx_dcc_phase

* Output latch. Each pulse pulls one side down and the other up, so neither
* output waits for the keeper on either edge.
XMSN c15_n set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSP c15_p set_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRN c15_p reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP c15_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLPN c15_p c15_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPP c15_p c15_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMLNN c15_n c15_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNP c15_n c15_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
CWSET set vss 1f
CWRESET reset vss 1f
CWC15P c15_p vss 2f
CWC15N c15_n vss 2f

.ends tx_dcc
