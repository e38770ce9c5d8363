* dipdrive start-up: clock path from reset with the driver bias off
* ============================================================================
* startup.sp  clk187 must run with bias_en low
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp
.include ../circuits/tx_div2.sp
.include ../circuits/tx_latch.sp
.include ../circuits/tx_mux2.sp
.include ../circuits/tx_ser16.sp
.include ../circuits/tx_tapgen.sp
.include ../circuits/tx_bias.sp

.param vdd=1.8
.param code=64

* ----------------------------------------------------------------------------
* Supply, reference, bench clock
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
iiref 0 iref 100u

* 1.5 GHz at 45 % duty, 50 ps edges, 50 ohm sources
vckp ckp_src 0 pulse(0 {vdd} 0.2n 50p 50p 250p 666.67p)
vckn ckn_src 0 pulse({vdd} 0 0.2n 50p 50p 250p 666.67p)
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* ----------------------------------------------------------------------------
* Register bits at reset
* ----------------------------------------------------------------------------

* bias_en low, swing code 4, DCC code from the sweep below
vbias_en bias_en 0 0
vcode0 code0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vswing0 swing0 0 0
vswing1 swing1 0 0
vswing2 swing2 0 {vdd}
vdata data 0 0

* ----------------------------------------------------------------------------
* Clock path with its real loads
* ----------------------------------------------------------------------------

xbias    iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd 0             tx_bias
xclkbuf  ck_p ck_n ckb_p ckb_n vdd 0                                          tx_clkbuf
xdcc     ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd 0 tx_dcc
xclkdist c15_p c15_n clk1500 clk1500b vdd 0                                   tx_clkdist
xdiv750  clk1500 clk750 clk750b vdd 0                                         tx_div2
xdiv375  clk750 clk375 clk375b vdd 0                                          tx_div2
xdiv187  clk375 clk187 clk187b vdd 0                                          tx_div2
xser16 data data data data data data data data data data data data data data data data
+ clk187 clk187b clk375 clk375b clk750 clk750b clk1500 clk1500b e o vdd 0      tx_ser16
xtapgen e o clk1500 clk1500b pre preb main mainb post postb vdd 0             tx_tapgen

* The dividers have no reset and come up here with clk187 high, where the
* corrector's code register holds. Its held nodes, the complement of each
* bit, start at the run's code, as a register that powered up holding it.
.ic v(xdcc.held0)={vdd*(1 - floor(code/1)  + 2*floor(code/2))}
+   v(xdcc.held1)={vdd*(1 - floor(code/2)  + 2*floor(code/4))}
+   v(xdcc.held2)={vdd*(1 - floor(code/4)  + 2*floor(code/8))}
+   v(xdcc.held3)={vdd*(1 - floor(code/8)  + 2*floor(code/16))}
+   v(xdcc.held4)={vdd*(1 - floor(code/16) + 2*floor(code/32))}
+   v(xdcc.held5)={vdd*(1 - floor(code/32) + 2*floor(code/64))}
+   v(xdcc.held6)={vdd*(1 - floor(code/64) + 2*floor(code/128))}

* logic clock tree input and the tap generator's fan-out
cclk187 clk187 0 20f
cmain   main   0 60f
cmainb  mainb  0 60f
cpost   post   0 30f
cpostb  postb  0 30f
cpre    pre    0 15f
cpreb   preb   0 15f

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.save v(clk187) v(vbp) v(vdd)

* KLU halves the transient time of decks this size, as in the lane
.options klu

* The reset code 64 and both range ends, where the calibration parks when
* its range runs out. A clock that stops leaves its measure empty, and the
* ngspice error that follows voids the run.

.control
set noaskquit
let codes = vector(3)
let codes[0] = 64
let codes[1] = 0
let codes[2] = 127
let k = 0
while k lt 3
  let value = codes[k]
  alterparam code = $&value
  reset
  tran 20p 24n
  let vmid = v(vdd)[0]/2
  meas tran clk187_first when v(clk187)=$&vmid rise=1 from=8n
  meas tran clk187_last when v(clk187)=$&vmid rise=3 from=8n
  meas tran vbp_off find v(vbp) at=22n
  let clk187_period_ns = (clk187_last - clk187_first)/2*1e9
  echo startup_code $&value
  echo clk187_period_ns = $&clk187_period_ns
  echo vbp_off_v = $&vbp_off
  destroy all
  let k = k + 1
end
.endc

.end
