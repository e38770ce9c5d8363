serializer testbench: clock path, dividers, 16:2 tree and tap generator
* ============================================================================
* serializer.sp  serializer timing and bit order on the corrected clock
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp
.include ../circuits/tx_bias.sp
.include ../circuits/tx_latch.sp
.include ../circuits/tx_mux2.sp
.include ../circuits/tx_div2.sp
.include ../circuits/tx_ser16.sp
.include ../circuits/tx_tapgen.sp

.param tck     = {1/1.5g}
.param duty    = 0.45
.param tedge   = 50p
.param code    = 64
.param mission = 1

* Outside a mission run every even word bit is held high and every odd one
* low, so the tree sends 1010 with e high and o low, as in calibration.
.param even_low = {vdd*(1-mission)}
.param odd_high = {vdd*mission}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* ----------------------------------------------------------------------------
* Bench clock, 45 % duty at the half-swing points, 50 ohm sources
* ----------------------------------------------------------------------------

Vckp ckp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tck-tedge} {tck})
Vckn ckn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {duty*tck-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

* ----------------------------------------------------------------------------
* Bias and corrector code
* ----------------------------------------------------------------------------

Iref    0 iref 100u
Vbiasen bias_en 0 {vdd}
Vswing0 swing0  0 0
Vswing1 swing1  0 0
Vswing2 swing2  0 {vdd}

Vcode0 code0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}

Xbias iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd 0 tx_bias

* ----------------------------------------------------------------------------
* Clock path and dividers
* ----------------------------------------------------------------------------

Xclkbuf  ck_p ck_n ckb_p ckb_n vdd 0 tx_clkbuf
Xdcc     ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd 0 tx_dcc
Xclkdist c15_p c15_n clk1500 clk1500b vdd 0 tx_clkdist

Xdiv750 clk1500 clk750 clk750b vdd 0 tx_div2
Xdiv375 clk750  clk375 clk375b vdd 0 tx_div2
Xdiv187 clk375  clk187 clk187b vdd 0 tx_div2

* The dividers have no reset, and the corrector's output latch powers up
* either way. All four are set in the operating point (no uic), so clk187
* first rises about 0.7 ns after the first clk1500 rising edge and the word
* timing below holds.
.ic v(xdiv750.state)=0 v(xdiv375.state)=0 v(xdiv187.state)=0 v(c15_p)=0

* The tree starts out holding the words present at t = 0, all low in a
* mission run and 1010 in calibration, so no stale bits need flushing.
.ic v(xser.xs1_0.held0)={even_low} v(xser.xs1_0.mid1)={even_low} v(xser.xs1_0.held1)={even_low} v(xser.s1_0)={even_low}
+ v(xser.xs1_1.held0)=0 v(xser.xs1_1.mid1)=0 v(xser.xs1_1.held1)=0 v(xser.s1_1)=0
+ v(xser.xs1_2.held0)={even_low} v(xser.xs1_2.mid1)={even_low} v(xser.xs1_2.held1)={even_low} v(xser.s1_2)={even_low}
+ v(xser.xs1_3.held0)=0 v(xser.xs1_3.mid1)=0 v(xser.xs1_3.held1)=0 v(xser.s1_3)=0
+ v(xser.xs1_4.held0)={even_low} v(xser.xs1_4.mid1)={even_low} v(xser.xs1_4.held1)={even_low} v(xser.s1_4)={even_low}
+ v(xser.xs1_5.held0)=0 v(xser.xs1_5.mid1)=0 v(xser.xs1_5.held1)=0 v(xser.s1_5)=0
+ v(xser.xs1_6.held0)={even_low} v(xser.xs1_6.mid1)={even_low} v(xser.xs1_6.held1)={even_low} v(xser.s1_6)={even_low}
+ v(xser.xs1_7.held0)=0 v(xser.xs1_7.mid1)=0 v(xser.xs1_7.held1)=0 v(xser.s1_7)=0
+ v(xser.xs2_0.held0)={even_low} v(xser.xs2_0.mid1)={even_low} v(xser.xs2_0.held1)={even_low} v(xser.s2_0)={even_low}
+ v(xser.xs2_1.held0)=0 v(xser.xs2_1.mid1)=0 v(xser.xs2_1.held1)=0 v(xser.s2_1)=0
+ v(xser.xs2_2.held0)={even_low} v(xser.xs2_2.mid1)={even_low} v(xser.xs2_2.held1)={even_low} v(xser.s2_2)={even_low}
+ v(xser.xs2_3.held0)=0 v(xser.xs2_3.mid1)=0 v(xser.xs2_3.held1)=0 v(xser.s2_3)=0
+ v(xser.xs3_0.held0)={even_low} v(xser.xs3_0.mid1)={even_low} v(xser.xs3_0.held1)={even_low} v(e)={even_low}
+ v(xser.xs3_1.held0)=0 v(xser.xs3_1.mid1)=0 v(xser.xs3_1.held1)=0 v(o)=0

* clock pins of the logic
Clogic clk187 0 30f

* ----------------------------------------------------------------------------
* Words, launched about 0.6 ns after each clk187 rising edge at tt
* ----------------------------------------------------------------------------
* word  0 FFFF   1 0000   2 0001   3 5555   4 3C5A   5 C3A5   6 8000   7 00FF

Vword0 word0 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  12.667n {even_low} 12.767n {vdd}
+ 23.333n {vdd} 23.433n {even_low}  28.667n {even_low} 28.767n {vdd}  34.000n {vdd} 34.100n {even_low}
+ 39.333n {even_low} 39.433n {vdd})
Vword1 word1 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  23.333n 0 23.433n {odd_high}
+ 28.667n {odd_high} 28.767n 0  39.333n 0 39.433n {odd_high})
Vword2 word2 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 23.333n {vdd} 23.433n {even_low}  28.667n {even_low} 28.767n {vdd}  34.000n {vdd} 34.100n {even_low}
+ 39.333n {even_low} 39.433n {vdd})
Vword3 word3 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  23.333n 0 23.433n {odd_high}
+ 28.667n {odd_high} 28.767n 0  39.333n 0 39.433n {odd_high})
Vword4 word4 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 28.667n {vdd} 28.767n {even_low}  39.333n {even_low} 39.433n {vdd})
Vword5 word5 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  28.667n 0 28.767n {odd_high}
+ 34.000n {odd_high} 34.100n 0  39.333n 0 39.433n {odd_high})
Vword6 word6 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 28.667n {vdd} 28.767n {even_low}  39.333n {even_low} 39.433n {vdd})
Vword7 word7 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  28.667n 0 28.767n {odd_high}
+ 34.000n {odd_high} 34.100n 0  39.333n 0 39.433n {odd_high})
Vword8 word8 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 23.333n {vdd} 23.433n {even_low}  28.667n {even_low} 28.767n {vdd}  34.000n {vdd} 34.100n {even_low})
Vword9 word9 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  28.667n 0 28.767n {odd_high}
+ 34.000n {odd_high} 34.100n 0)
Vword10 word10 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 28.667n {vdd} 28.767n {even_low})
Vword11 word11 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  23.333n 0 23.433n {odd_high}
+ 28.667n {odd_high} 28.767n 0)
Vword12 word12 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 28.667n {vdd} 28.767n {even_low})
Vword13 word13 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  23.333n 0 23.433n {odd_high}
+ 28.667n {odd_high} 28.767n 0)
Vword14 word14 0 pwl(0 {even_low}
+ 2.000n {even_low} 2.100n {vdd}  7.333n {vdd} 7.433n {even_low}  18.000n {even_low} 18.100n {vdd}
+ 23.333n {vdd} 23.433n {even_low}  28.667n {even_low} 28.767n {vdd}  34.000n {vdd} 34.100n {even_low})
Vword15 word15 0 pwl(0 0
+ 2.000n 0 2.100n {odd_high}  7.333n {odd_high} 7.433n 0  28.667n 0 28.767n {odd_high}
+ 39.333n {odd_high} 39.433n 0)

* Stand-in for the logic's output cells, two inverters on kit devices
.subckt word_buffer in out vdd vss
XMN1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum input stage
XMP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ about 1.5 times the NMOS
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ output stage of a small buffer cell
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ rise close to the fall
.ends word_buffer

Xbuf0  word0  d0  vddl 0 word_buffer
Xbuf1  word1  d1  vddl 0 word_buffer
Xbuf2  word2  d2  vddl 0 word_buffer
Xbuf3  word3  d3  vddl 0 word_buffer
Xbuf4  word4  d4  vddl 0 word_buffer
Xbuf5  word5  d5  vddl 0 word_buffer
Xbuf6  word6  d6  vddl 0 word_buffer
Xbuf7  word7  d7  vddl 0 word_buffer
Xbuf8  word8  d8  vddl 0 word_buffer
Xbuf9  word9  d9  vddl 0 word_buffer
Xbuf10 word10 d10 vddl 0 word_buffer
Xbuf11 word11 d11 vddl 0 word_buffer
Xbuf12 word12 d12 vddl 0 word_buffer
Xbuf13 word13 d13 vddl 0 word_buffer
Xbuf14 word14 d14 vddl 0 word_buffer
Xbuf15 word15 d15 vddl 0 word_buffer

* logic to tree wiring
Cd0  d0  0 10f
Cd1  d1  0 10f
Cd2  d2  0 10f
Cd3  d3  0 10f
Cd4  d4  0 10f
Cd5  d5  0 10f
Cd6  d6  0 10f
Cd7  d7  0 10f
Cd8  d8  0 10f
Cd9  d9  0 10f
Cd10 d10 0 10f
Cd11 d11 0 10f
Cd12 d12 0 10f
Cd13 d13 0 10f
Cd14 d14 0 10f
Cd15 d15 0 10f

* ----------------------------------------------------------------------------
* Serializer and tap generator
* ----------------------------------------------------------------------------

Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ clk187 clk187b clk375 clk375b clk750 clk750b clk1500 clk1500b e o vdd 0 tx_ser16
Xtap e o clk1500 clk1500b pre preb main mainb post postb vdd 0 tx_tapgen

* ----------------------------------------------------------------------------
* Loads: predriver inputs, detector and wiring
* ----------------------------------------------------------------------------

* One predriver input an driver unit (1.6 fF), multiplied on each device
* because a multiplier on the instance does not reach the kit's devices.
.subckt predriver_input in vdd vss units=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units} mult={units}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
Cout out vss {units*1f}
.ends predriver_input

* 52 units on main and mainb, 15 on post, 3 on pre, as in the lane
Xmain0  main  vdd 0 predriver_input units=52
Xmainb0 mainb vdd 0 predriver_input units=52
Xpost0  post  vdd 0 predriver_input units=15
Xpostb0 postb vdd 0 predriver_input units=15
Xpre0   pre   vdd 0 predriver_input units=3
Xpreb0  preb  vdd 0 predriver_input units=3

* wire to the predrivers, and the detector on main and mainb
Cmain  main  0 14f
Cmainb mainb 0 14f
Cpost  post  0 6f
Cpostb postb 0 6f
Cpre   pre   0 3f
Cpreb  preb  0 3f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* KLU halves the run time against the default solver
.options klu

* Only the nodes that the checks read are kept, which also keeps every
* measure below fast.
.save v(vdd) v(clk1500) v(clk1500b) v(clk750) v(clk750b) v(clk375) v(clk375b)
+ v(clk187) v(clk187b) v(main) v(mainb) v(pre) v(preb) v(post) v(postb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xser.s1_0) v(xser.s1_1) v(xser.s1_2) v(xser.s1_3)
+ v(xser.s1_4) v(xser.s1_5) v(xser.s1_6) v(xser.s1_7)
+ v(xser.s2_0) v(xser.s2_1) v(xser.s2_2) v(xser.s2_3)
+ v(e) v(o) v(xtap.en) v(xtap.eb) v(xtap.ebn) v(xtap.ob) v(xtap.obn)
+ v(xtap.oc) v(xtap.ocn)

.control
set noaskquit

* ----------------------------------------------------------------------------
* Calibrated code
* ----------------------------------------------------------------------------
* With the 1010 pattern the calibrated code is the one whose main and mainb
* averages differ least, on either side of the sign change. The difference
* rises with the code. The search keeps the highest code known to be below
* balance (low) and the lowest known to be above it (high), where -1 and 128
* stand for range ends not yet tried. The first trial is the reset code 64,
* and the second assumes 2 ps a code. Every later trial is a secant step
* from the last two, kept strictly between low and high, so the search
* always ends.
*
* The averages are taken over the last eight periods of a 9 ns run (one
* clk187 period), because the even-odd difference on main moves by a few ps
* from one period to the next. A trial only counts if e and o held still
* through it.

alterparam mission = 0
setplot const
let clock_period = 1/1.5e9
let cal_low     = -1
let cal_high    = 128
let cal_low_ps  = 0
let cal_high_ps = 0
let cal_last    = 64
let cal_last_ps = 0
let cal_prev    = 64
let cal_prev_ps = 0
let cal_trials  = 0
let cal_stale   = 0

while cal_high - cal_low > 1
  let trial = cal_last
  if cal_trials = 1
    let trial = cal_last - cal_last_ps/2
  end
  if cal_trials > 1
    let trial = (cal_low + cal_high)/2
    if cal_last_ps <> cal_prev_ps
      let trial = cal_last - cal_last_ps*(cal_last - cal_prev)/(cal_last_ps - cal_prev_ps)
    end
  end
  let trial = floor(trial + 0.5)
  if trial < cal_low + 1
    let trial = cal_low + 1
  end
  if trial > cal_high - 1
    let trial = cal_high - 1
  end
  set trial_code = $&trial
  alterparam code = $trial_code
  reset
  tran 20p 9n

  let vmid = v(vdd)[0]/2
  meas tran t_to when v(clk1500)=$&vmid rise=last > /dev/null
  let t_from = t_to - 8*clock_period
  meas tran main_avg avg v(main) from=$&t_from to=$&t_to > /dev/null
  meas tran mainb_avg avg v(mainb) from=$&t_from to=$&t_to > /dev/null
  meas tran e_low min v(e) from=0 to=$&t_to > /dev/null
  meas tran o_high max v(o) from=0 to=$&t_to > /dev/null
  let difference = (main_avg - mainb_avg)/v(vdd)[0]*clock_period*1e12
  let stale = (e_low lt vmid) or (o_high gt vmid)
  echo "calibration code $trial_code main minus mainb $&difference ps"
  set trial_ps = $&difference
  set trial_stale = $&stale
  setplot const
  destroy all

  if $trial_stale <> 0
    echo "calibration pattern not settled at code $trial_code"
    let cal_stale = 1
    break
  end
  let cal_trials = cal_trials + 1
  let cal_prev    = cal_last
  let cal_prev_ps = cal_last_ps
  let cal_last    = $trial_code
  let cal_last_ps = $trial_ps
  if $trial_ps < 0
    let cal_low    = $trial_code
    let cal_low_ps = $trial_ps
  else
    let cal_high    = $trial_code
    let cal_high_ps = $trial_ps
  end
end

* A range end is parked on, as the calibration loop does.
let cal_code = cal_low
if abs(cal_high_ps) < abs(cal_low_ps)
  let cal_code = cal_high
end
if cal_low < 0
  let cal_code = 0
end
if cal_high > 127
  let cal_code = 127
end
if cal_stale <> 0
  echo "no calibrated code, the 1010 pattern had not reached main"
  quit 1
end
echo "dcc_code_calibrated = $&cal_code"
echo "dcc_calibration_trials = $&cal_trials"

* ----------------------------------------------------------------------------
* Mission runs at both range ends and the calibrated code
* ----------------------------------------------------------------------------

set calibrated = $&cal_code
alterparam mission = 1

foreach dcc_code 0 $calibrated 127
  alterparam code = $dcc_code
  reset

  * UI 127, the last one the order check samples, closes about 51.3 ns in at
  * ss_cold, so the run goes on to 52 ns.
  tran 20p 52n
  echo "dcc_code = $dcc_code"

  let vmid  = v(vdd)[0]/2
  let tstop = time[length(time)-1]

  * even-odd difference of clk1500 over four periods
  let tr1 = 0
  let tf4 = 0
  let tr5 = 0
  meas tran tr1 when v(clk1500)=$&vmid rise=1 td=12n > /dev/null
  meas tran tf4 when v(clk1500)=$&vmid fall=4 td=$&tr1 > /dev/null
  meas tran tr5 when v(clk1500)=$&vmid rise=5 td=12n > /dev/null
  let clk_period = (tr5 - tr1)/4
  let clk_high = (tf4 - tr1 - 3*clk_period)
  let clk1500_even_odd_ps = (2*clk_high - clk_period)*1e12
  echo "clk1500_even_odd_ps = $&clk1500_even_odd_ps"

* ----------------------------------------------------------------------------
* Setup and hold of every hop
* ----------------------------------------------------------------------------
* A capture is the pair of clock edges that closes a latch, riser on the
* latch clkb pin and faller on its clk pin. Setup runs from the last data
* crossing to the earlier of the two, hold from the later one to the next
* data crossing. Only captures between the first and last data crossing of
* a node are counted, so every search below finds an edge. The hand-over from
* master to slave inside a flip-flop is not a hop.

  let setup_min = 1
  let hold_min  = 1

  foreach hop 1 2 3 4 5
    if $hop = 1
      set hopname = stage1
      set nodes = ( d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 )
      set riser = clk187b
      set faller = clk187
      let period = 16/3*1e-9
    end
    if $hop = 2
      set hopname = stage2
      set nodes = ( xser.s1_0 xser.s1_1 xser.s1_2 xser.s1_3 xser.s1_4 xser.s1_5 xser.s1_6 xser.s1_7 )
      set riser = clk375b
      set faller = clk375
      let period = 8/3*1e-9
    end
    if $hop = 3
      set hopname = stage3
      set nodes = ( xser.s2_0 xser.s2_1 xser.s2_2 xser.s2_3 )
      set riser = clk750
      set faller = clk750b
      let period = 4/3*1e-9
    end
    if $hop = 4
      set hopname = tapgen_in
      set nodes = ( e o xtap.en )
      set riser = clk1500
      set faller = clk1500b
      let period = 2/3*1e-9
    end
    if $hop = 5
      set hopname = tapgen_rise
      set nodes = ( xtap.eb xtap.ebn xtap.ob xtap.obn xtap.oc xtap.ocn )
      set riser = clk1500
      set faller = clk1500b
      let period = 2/3*1e-9
    end

    let hop_setup  = 1
    let hop_hold   = 1
    let hop_failed = 0
    foreach node $nodes
      let tfirst = -1
      let tlast  = -1
      meas tran tfirst when v($node)=$&vmid cross=1 > /dev/null
      meas tran tlast when v($node)=$&vmid cross=last > /dev/null
      if (tfirst < 0) or (tlast < 0)
        let hop_failed = 1
        break
      end
      let tc = tfirst + 100e-12
      let captures = 0
      while tc + period < tstop
        * A clock that dithers about mid-rail gives many more crossings than
        * periods and kept this loop going past the bench's time-out; more
        * than twice the periods of the run fails the hop.
        let captures = captures + 1
        if captures > 2*tstop/period
          echo "clock $riser crosses mid-rail more often than once a period in hop $hopname"
          let hop_failed = 1
          break
        end
        let trise = -1
        meas tran trise when v($riser)=$&vmid rise=1 td=$&tc > /dev/null
        if trise < 0
          let hop_failed = 1
          break
        end
        if trise + 100e-12 > tlast
          break
        end
        let tfrom = trise - 100e-12
        let tfall = -1
        meas tran tfall when v($faller)=$&vmid fall=1 td=$&tfrom > /dev/null
        let tearly = trise
        let tlate  = tfall
        if tfall < trise
          let tearly = tfall
          let tlate  = trise
        end
        let tprev = -1
        let tnext = -1
        meas tran tprev when v($node)=$&vmid cross=last from=0 to=$&tearly > /dev/null
        meas tran tnext when v($node)=$&vmid cross=1 td=$&tlate > /dev/null
        if (tfall < 0) or (tprev < 0) or (tnext < 0)
          let hop_failed = 1
          break
        end
        if tearly - tprev < hop_setup
          let hop_setup = tearly - tprev
        end
        if tnext - tlate < hop_hold
          let hop_hold = tnext - tlate
        end
        * The next search starts a quarter period on, since a search from
        * 1 ps after an edge can find that edge again inside one time step.
        let tc = trise + period/4
      end
    end

    * A search that finds no edge leaves a stale value behind, so the hop is
    * failed outright rather than judged on it.
    if hop_failed > 0
      echo "no clock or data edge found in hop $hopname"
      let hop_setup = -1e-9
      let hop_hold  = -1e-9
    end

    let setup_ns = hop_setup*1e9
    let hold_ns  = hop_hold*1e9
    echo "setup_$hopname = $&setup_ns"
    echo "hold_$hopname = $&hold_ns"
    if hop_setup < setup_min
      let setup_min = hop_setup
    end
    if hop_hold < hold_min
      let hold_min = hop_hold
    end
  end

  let setup_min_ns = setup_min*1e9
  let hold_min_ns  = hold_min*1e9
  echo "setup_min_ns = $&setup_min_ns"
  echo "hold_min_ns = $&hold_min_ns"

* ----------------------------------------------------------------------------
* Bit order at the UI centres
* ----------------------------------------------------------------------------
* Bit 0 of word 0 is on main 20 UI after the first clk1500 rising edge,
* which launches word 0 through the dividers. The last word stays on the
* inputs, so it is repeated at the end of the expected stream.
*
* UI k opens at clk1500 crossing k+1 (a rising edge for even k) plus the
* delay to main. At code 0 the two halves of the period differ by well
* over 100 ps, so every UI is sampled midway between its own opening and
* closing edges. The rising and falling delays are taken at the end of
* word 0 (UI 36, rising) and after the first bit of word 2 (UI 53, falling).

  compose words values 65535 0 1 21845 15450 50085 32768 255 255
  let first_ui = 20
  let expected = vector(144)
  let k = 0
  while k < 9
    let word = words[k]
    let j = 0
    while j < 16
      let expected[16*k+j] = floor(word/2^j) - 2*floor(word/2^(j+1))
      let j = j + 1
    end
    let k = k + 1
  end

  let tclk_first = -1
  let tedge36 = -1
  let tedge52 = -1
  let tedge53 = -1
  let tmain36 = -1
  let tmain53 = -1
  meas tran tclk_first when v(clk1500)=$&vmid rise=1 > /dev/null
  meas tran tedge36 when v(clk1500)=$&vmid cross=37 > /dev/null
  meas tran tedge52 when v(clk1500)=$&vmid cross=53 > /dev/null
  meas tran tedge53 when v(clk1500)=$&vmid cross=54 > /dev/null
  let tfrom = tedge36 - 2e-9
  meas tran tmain36 when v(main)=$&vmid fall=1 td=$&tfrom > /dev/null
  meas tran tmain53 when v(main)=$&vmid fall=1 td=$&tedge52 > /dev/null
  let delay_rise = tmain36 - tedge36
  let delay_fall = tmain53 - tedge53

  * Every sample starts at the threshold, so one that a failed measure
  * leaves behind counts as a bit out of place.
  let order_errors = 0
  let n = 16
  while n < 128
    let opening = first_ui + n + 1
    let closing = opening + 1
    let topen  = -1
    let tclose = -1
    meas tran topen when v(clk1500)=$&vmid cross=$&opening > /dev/null
    meas tran tclose when v(clk1500)=$&vmid cross=$&closing > /dev/null
    let delay_open  = delay_rise
    let delay_close = delay_fall
    if opening = 2*floor(opening/2)
      let delay_open  = delay_fall
      let delay_close = delay_rise
    end
    let tsample = (topen + delay_open + tclose + delay_close)/2
    if (topen < 0) or (tclose < 0)
      let tsample = -1
    end
    if tsample > tstop
      echo "UI $&n falls after the end of the run"
      let tsample = -1
    end
    let bit_main = expected[n]
    let bit_pre  = expected[n+1]
    let bit_post = expected[n-1]
    foreach index 1 2 3 4 5 6
      if $index = 1
        set output = main
        let bit = bit_main
      end
      if $index = 2
        set output = mainb
        let bit = 1 - bit_main
      end
      if $index = 3
        set output = pre
        let bit = bit_pre
      end
      if $index = 4
        set output = preb
        let bit = 1 - bit_pre
      end
      if $index = 5
        set output = post
        let bit = bit_post
      end
      if $index = 6
        set output = postb
        let bit = 1 - bit_post
      end
      let level = vmid
      if tsample > 0
        meas tran level find v($output) at=$&tsample > /dev/null
      end
      let right = (level gt vmid)*bit + (level lt vmid)*(1 - bit)
      if right = 0
        let order_errors = order_errors + 1
      end
    end
    let n = n + 1
  end

  let tlaunch = -1
  meas tran tlaunch when v(clk187)=$&vmid rise=1 > /dev/null
  let tfirst_ui = -1
  meas tran tfirst_ui when v(clk1500)=$&vmid cross=21 > /dev/null
  let latency_ns = (tfirst_ui + delay_rise - tlaunch)*1e9
  let clk_to_main_ns = delay_rise*1e9
  echo "order_errors = $&order_errors"
  echo "latency_ns = $&latency_ns"
  echo "clk_to_main_ns = $&clk_to_main_ns"
  let clk_to_main_fall_ns = delay_fall*1e9
  echo "clk_to_main_fall_ns = $&clk_to_main_fall_ns"

  setplot const
  destroy all
end
.endc

.end
