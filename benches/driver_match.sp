dipdrive driver_match bench: pad swing and de-emphasis steps under mismatch
* ============================================================================
* driver_match.sp  post-code sweep of the driver slice, matched load
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}
IREF   vbench iref 100u
VCTL1  on     0 {vdd}

* tx_dcc stand-in, a diode-connected PMOS on the 20 uA ibias sink
XMDCC  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing code 4, bias on
xbias iref 0 0 on on vbp ibias vcmref vdd 0 tx_bias

* ----------------------------------------------------------------------------
* Data streams
* ----------------------------------------------------------------------------

* Each stream is a pulse source on the bench supply through a kit inverter,
* with the slot timing and 30 ps edges of the driver bench's PWL sources,
* and carries the complement of its stream. Main is four ones and four
* zeros from slot 0, and pre and post are main one slot early and late.
* Main is low before slot 0, so the first edge, which the latency is taken
* on, leaves a long run of zeros as in the driver bench.
.param ui=333.333333p t0=666.666667p edge=30p
.param high={4*ui - edge} period={8*ui}

* Two periods at code 0 lead into the sweep. The bias and CM loops start
* at their operating point, and 40 periods move no sample's swing by more
* than 0.1 mV. There is no idle phase, because leaving idle kicks vbp,
* which recovers with a time constant of about 25 ns and holds the driver
* bench's code 0 swing about 0.5 mV low.
.param sweep=16

VPRE   src_pre   0 pulse({vdd} 0 {t0 - ui - edge/2} {edge} {edge} {high} {period})
VPREB  src_preb  0 pulse(0 {vdd} {t0 - ui - edge/2} {edge} {edge} {high} {period})
VMAIN  src_main  0 pulse({vdd} 0 {t0 - edge/2}      {edge} {edge} {high} {period})
VMAINB src_mainb 0 pulse(0 {vdd} {t0 - edge/2}      {edge} {edge} {high} {period})
VPOST  src_post  0 pulse({vdd} 0 {t0 + ui - edge/2} {edge} {edge} {high} {period})
VPOSTB src_postb 0 pulse(0 {vdd} {t0 + ui - edge/2} {edge} {edge} {high} {period})

* The post code counts up every 8 UI from the sweep's first slot, each step
* 1.25 UI ahead of its first high bit, so that the low flat level of the
* code before has been taken. It wraps to 0 after code 15, past the last
* level taken.
VPOST0 post0 0 pulse(0 {vdd} {t0 + (sweep + 8 - 1.25)*ui - edge/2}  {edge} {edge} {8*ui - edge}  {16*ui})
VPOST1 post1 0 pulse(0 {vdd} {t0 + (sweep + 16 - 1.25)*ui - edge/2} {edge} {edge} {16*ui - edge} {32*ui})
VPOST2 post2 0 pulse(0 {vdd} {t0 + (sweep + 32 - 1.25)*ui - edge/2} {edge} {edge} {32*ui - edge} {64*ui})
VPOST3 post3 0 pulse(0 {vdd} {t0 + (sweep + 64 - 1.25)*ui - edge/2} {edge} {edge} {64*ui - edge} {128*ui})

VIDLE  idle  0 0

* kit inverters as in the driver bench
XMIPREN pre src_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIPREP pre src_pre vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMIPREBN preb src_preb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIPREBP preb src_preb vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMIMAINN main src_main 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMIMAINP main src_main vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

XMIMAINBN mainb src_mainb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMIMAINBP mainb src_mainb vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

XMIPOSTN post src_post 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIPOSTP post src_post vbench vbench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

XMIPOSTBN postb src_postb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIPOSTBP postb src_postb vbench vbench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* Predrivers and driver core, as in the lane
* ----------------------------------------------------------------------------

.include $ROOT/circuits/tx_output.sp

xout main mainb pre preb post postb post0 post1 post2 post3 0 0
+    idle vbp vcmref vcm txp txn vdd 0 tx_output

* ----------------------------------------------------------------------------
* Pads and matched load
* ----------------------------------------------------------------------------

CPADP  txp 0 200f
CPADN  txn 0 200f
RNEARP txp centre 50
RNEARN txn centre 50

.save v(txp) v(txn)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.options klu
.csparam sweep_start = {sweep}

.control
let ui = 333.333333p
let t0 = 666.666667p
let t_end = t0 + (sweep_start + 130) * ui
tran 50p $&t_end
let vdiff = v(txp) - v(txn)

* latency from the inputs to the pad crossing
meas tran t_pad when vdiff=0 cross=1 from=$&t0 > /dev/null
let lat = t_pad - t0

* Post code sweep, 8 UI a code, read as in the driver bench. The flat
* levels are taken 2.25 UI after each edge.
let deemph = vector(16)
let code = 0
while code < 16
  let tp = t0 + (sweep_start + code * 8) * ui + lat
  let ts = tp + 0.5 * ui
  meas tran high_edge find vdiff at=$&ts > /dev/null
  let ts = tp + 2.25 * ui
  meas tran high_flat find vdiff at=$&ts > /dev/null
  let ts = tp + 4.5 * ui
  meas tran low_edge find vdiff at=$&ts > /dev/null
  let ts = tp + 6.25 * ui
  meas tran low_flat find vdiff at=$&ts > /dev/null
  * The offsets keep the ratio defined when a broken driver has no swing,
  * so swing_vppd still prints and fails its row.
  let deemph[code] = 20 * log10(abs(high_edge - low_edge) / (abs(high_flat - low_flat) + 1e-6) + 1e-6)
  if code eq 0
    let swing_vppd = high_flat - low_flat
  end
  let code = code + 1
end
let deemph_step_db = 0
let code = 1
while code < 16
  let step = abs(deemph[code] - deemph[code - 1])
  if step gt deemph_step_db
    let deemph_step_db = step
  end
  let code = code + 1
end
print swing_vppd
print deemph_step_db
.endc

.end
