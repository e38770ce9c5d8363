serializer testbench: dividers, 16:2 tree and tap generator
* ============================================================================
* serializer.sp  timing and bit order of the serializer
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/tx_latch.sp
.include ../circuits/tx_mux2.sp
.include ../circuits/tx_div2.sp
.include ../circuits/tx_ser16.sp
.include ../circuits/tx_tapgen.sp

.param vdd   = 1.8
.param tck   = 666.667p
.param tedge = 40p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}

* ----------------------------------------------------------------------------
* 1.5 GHz clock, complementary, 100 ohm source
* ----------------------------------------------------------------------------

Vclk  clk_src  0 pulse(0 {vdd} 200p {tedge} {tedge} {tck/2-tedge} {tck})
Vclkb clkb_src 0 pulse({vdd} 0 200p {tedge} {tedge} {tck/2-tedge} {tck})
Rclk  clk_src  clk1500  100
Rclkb clkb_src clk1500b 100

* ----------------------------------------------------------------------------
* Dividers
* ----------------------------------------------------------------------------

Xdiv750 clk1500 clk750 clk750b vdd 0 tx_div2
Xdiv375 clk750  clk375 clk375b vdd 0 tx_div2
Xdiv187 clk375  clk187 clk187b vdd 0 tx_div2

* The dividers have no reset. Their state nodes are set in the operating
* point (no uic), so clk187 first rises about 0.7 ns after the first clk1500
* rising edge and the word timing below holds.
.ic v(xdiv750.state)=0 v(xdiv375.state)=0 v(xdiv187.state)=0

* stand-in for the clock pins of the logic
Clogic clk187 0 30f

* ----------------------------------------------------------------------------
* Words, launched about 1 ns after each clk187 rising edge
* ----------------------------------------------------------------------------
* word  0 FFFF   1 0000   2 0001   3 5555   4 3C5A   5 C3A5   6 8000   7 00FF

Vword0 word0 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  12.667n 0 12.767n {vdd}
+ 23.333n {vdd} 23.433n 0  28.667n 0 28.767n {vdd}  34.000n {vdd} 34.100n 0
+ 39.333n 0 39.433n {vdd})
Vword1 word1 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  23.333n 0 23.433n {vdd}
+ 28.667n {vdd} 28.767n 0  39.333n 0 39.433n {vdd})
Vword2 word2 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 23.333n {vdd} 23.433n 0  28.667n 0 28.767n {vdd}  34.000n {vdd} 34.100n 0
+ 39.333n 0 39.433n {vdd})
Vword3 word3 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  23.333n 0 23.433n {vdd}
+ 28.667n {vdd} 28.767n 0  39.333n 0 39.433n {vdd})
Vword4 word4 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 28.667n {vdd} 28.767n 0  39.333n 0 39.433n {vdd})
Vword5 word5 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  28.667n 0 28.767n {vdd}
+ 34.000n {vdd} 34.100n 0  39.333n 0 39.433n {vdd})
Vword6 word6 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 28.667n {vdd} 28.767n 0  39.333n 0 39.433n {vdd})
Vword7 word7 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  28.667n 0 28.767n {vdd}
+ 34.000n {vdd} 34.100n 0  39.333n 0 39.433n {vdd})
Vword8 word8 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 23.333n {vdd} 23.433n 0  28.667n 0 28.767n {vdd}  34.000n {vdd} 34.100n 0)
Vword9 word9 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  28.667n 0 28.767n {vdd}
+ 34.000n {vdd} 34.100n 0)
Vword10 word10 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 28.667n {vdd} 28.767n 0)
Vword11 word11 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  23.333n 0 23.433n {vdd}
+ 28.667n {vdd} 28.767n 0)
Vword12 word12 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 28.667n {vdd} 28.767n 0)
Vword13 word13 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  23.333n 0 23.433n {vdd}
+ 28.667n {vdd} 28.767n 0)
Vword14 word14 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  18.000n 0 18.100n {vdd}
+ 23.333n {vdd} 23.433n 0  28.667n 0 28.767n {vdd}  34.000n {vdd} 34.100n 0)
Vword15 word15 0 pwl(0 0
+ 2.000n 0 2.100n {vdd}  7.333n {vdd} 7.433n 0  28.667n 0 28.767n {vdd}
+ 39.333n {vdd} 39.433n 0)

Xbuf0  word0  0 0 vddl vddl d0  sky130_fd_sc_hd__buf_2
Xbuf1  word1  0 0 vddl vddl d1  sky130_fd_sc_hd__buf_2
Xbuf2  word2  0 0 vddl vddl d2  sky130_fd_sc_hd__buf_2
Xbuf3  word3  0 0 vddl vddl d3  sky130_fd_sc_hd__buf_2
Xbuf4  word4  0 0 vddl vddl d4  sky130_fd_sc_hd__buf_2
Xbuf5  word5  0 0 vddl vddl d5  sky130_fd_sc_hd__buf_2
Xbuf6  word6  0 0 vddl vddl d6  sky130_fd_sc_hd__buf_2
Xbuf7  word7  0 0 vddl vddl d7  sky130_fd_sc_hd__buf_2
Xbuf8  word8  0 0 vddl vddl d8  sky130_fd_sc_hd__buf_2
Xbuf9  word9  0 0 vddl vddl d9  sky130_fd_sc_hd__buf_2
Xbuf10 word10 0 0 vddl vddl d10 sky130_fd_sc_hd__buf_2
Xbuf11 word11 0 0 vddl vddl d11 sky130_fd_sc_hd__buf_2
Xbuf12 word12 0 0 vddl vddl d12 sky130_fd_sc_hd__buf_2
Xbuf13 word13 0 0 vddl vddl d13 sky130_fd_sc_hd__buf_2
Xbuf14 word14 0 0 vddl vddl d14 sky130_fd_sc_hd__buf_2
Xbuf15 word15 0 0 vddl vddl d15 sky130_fd_sc_hd__buf_2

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

.tran 20p 49.9n

.control
run

* ----------------------------------------------------------------------------
* Setup and hold of every hop
* ----------------------------------------------------------------------------
* A capture is the pair of clock edges that closes a latch, riser on the
* latch clkb pin and faller on its clk pin. Setup runs from the last data
* crossing to the earlier of the two, hold from the later one to the next
* data crossing. Only captures between the first and last data crossing of
* a node are counted, so every search below finds an edge. The hand-over from
* master to slave inside a flip-flop is not a hop.

let vmid  = v(vdd)[0]/2
let tstop = time[length(time)-1]
let setup_min = 1
let hold_min  = 1

foreach hop 1 2 3 4 5 6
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
  if $hop = 6
    set hopname = tapgen_fall
    set nodes = ( xtap.e1 xtap.o1 xtap.o3 )
    set riser = clk1500b
    set faller = clk1500
    let period = 2/3*1e-9
  end

  let hop_setup = 1
  let hop_hold  = 1
  foreach node $nodes
    meas tran tfirst when v($node)=$&vmid cross=1 > /dev/null
    meas tran tlast when v($node)=$&vmid cross=last > /dev/null
    let tc = tfirst + 100e-12
    while tc + period < tstop
      meas tran trise when v($riser)=$&vmid rise=1 td=$&tc > /dev/null
      if trise + 100e-12 > tlast
        break
      end
      let tfrom = trise - 100e-12
      meas tran tfall when v($faller)=$&vmid fall=1 td=$&tfrom > /dev/null
      let tearly = trise
      let tlate  = tfall
      if tfall < trise
        let tearly = tfall
        let tlate  = trise
      end
      meas tran tprev when v($node)=$&vmid cross=last from=0 to=$&tearly > /dev/null
      meas tran tnext when v($node)=$&vmid cross=1 td=$&tlate > /dev/null
      if tearly - tprev < hop_setup
        let hop_setup = tearly - tprev
      end
      if tnext - tlate < hop_hold
        let hop_hold = tnext - tlate
      end
      let tc = trise + 1e-12
    end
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

meas tran tclk_first when v(clk1500)=$&vmid rise=1 > /dev/null
meas tran tclk_last when v(clk1500)=$&vmid rise=61 > /dev/null
let ui = (tclk_last - tclk_first)/120
meas tran tmain when v(main)=$&vmid cross=1 td=20e-9 > /dev/null
let phase = (tmain - tclk_first)/ui
let clk_to_main = (phase - floor(phase))*ui

let order_errors = 0
let n = 16
while n < 128
  let tsample = tclk_first + clk_to_main + (first_ui + n + 0.5)*ui
  let bit_main = expected[n]
  let bit_pre  = expected[n+1]
  let bit_post = expected[n-1]
  meas tran level find v(main) at=$&tsample > /dev/null
  if (level > vmid) <> bit_main
    let order_errors = order_errors + 1
  end
  meas tran level find v(mainb) at=$&tsample > /dev/null
  if (level > vmid) = bit_main
    let order_errors = order_errors + 1
  end
  meas tran level find v(pre) at=$&tsample > /dev/null
  if (level > vmid) <> bit_pre
    let order_errors = order_errors + 1
  end
  meas tran level find v(preb) at=$&tsample > /dev/null
  if (level > vmid) = bit_pre
    let order_errors = order_errors + 1
  end
  meas tran level find v(post) at=$&tsample > /dev/null
  if (level > vmid) <> bit_post
    let order_errors = order_errors + 1
  end
  meas tran level find v(postb) at=$&tsample > /dev/null
  if (level > vmid) = bit_post
    let order_errors = order_errors + 1
  end
  let n = n + 1
end

meas tran tlaunch when v(clk187)=$&vmid rise=1 > /dev/null
let latency_ns = (tclk_first + clk_to_main + first_ui*ui - tlaunch)*1e9
let clk_to_main_ns = clk_to_main*1e9
echo "order_errors = $&order_errors"
echo "latency_ns = $&latency_ns"
echo "clk_to_main_ns = $&clk_to_main_ns"
.endc

.end
