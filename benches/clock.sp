clock path, duty-cycle corrector code sweep
* ============================================================================
* clock.sp  Clock path and corrector range and step
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp

.param vdd    = 1.8
.param code   = 32
.param period = {1/1.5g}
.param edge   = 50p
.param duty   = 0.45

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------

VDD    vdd     0  {vdd}

* 1.5 GHz complementary clock, 45 % duty at the half-swing points
VCKP   ckp_src 0  pulse(0 {vdd} 100p {edge} {edge} {duty*period-edge} {period})
VCKN   ckn_src 0  pulse({vdd} 0 100p {edge} {edge} {duty*period-edge} {period})
RCKP   ckp_src ck_p  50
RCKN   ckn_src ck_n  50

* DCC starving reference, sunk out of the pin as tx_bias does
IBIAS  ibias   0  20u

* code register bits
VC0    code0   0  {vdd*(floor(code/1)  - 2*floor(code/2))}
VC1    code1   0  {vdd*(floor(code/2)  - 2*floor(code/4))}
VC2    code2   0  {vdd*(floor(code/4)  - 2*floor(code/8))}
VC3    code3   0  {vdd*(floor(code/8)  - 2*floor(code/16))}
VC4    code4   0  {vdd*(floor(code/16) - 2*floor(code/32))}
VC5    code5   0  {vdd*(floor(code/32) - 2*floor(code/64))}

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------

XBUF   ck_p ck_n ckb_p ckb_n vdd 0 tx_clkbuf
XDCC   ckb_p ckb_n code0 code1 code2 code3 code4 code5 ibias c15_p c15_n vdd 0 tx_dcc
XDIST  c15_p c15_n clk1500 clk1500b vdd 0 tx_clkdist

* Stand-in for the tap generator and the first divider on each output: 16
* kit inverters for the clocked gates plus 80 fF of clock trunk, about
* 150 fF in all.
XLDP   clk1500  ldp vdd 0 stand_in_load
XLDN   clk1500b ldn vdd 0 stand_in_load
CWLDP  clk1500  0  80f
CWLDN  clk1500b 0  80f

.subckt stand_in_load in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16 mult=16
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=16 mult=16
CL  out vss 20f
.ends stand_in_load

.save v(clk1500) v(clk1500b) v(c15_p) v(ckb_p) v(vdd)

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* KLU halves the transient time of decks this size, as in the lane
.options klu

* Every code gets its own short transient. The even-odd difference is the
* high time minus the low time of clk1500, averaged over two periods after
* 2 ns of settling. A code whose clock stops leaves its measures empty, and
* the ngspice error that follows voids the whole run.

.control
set noaskquit
let codes = 64
let eo = vector(codes)
let k = 0
while k < codes
  alterparam code = $&k
  reset
  tran 1p 4.25n 0 2p
  let vmid = v(vdd)[0]/2
  meas tran r1 when v(clk1500)=$&vmid rise=1 td=2n
  meas tran f1 when v(clk1500)=$&vmid fall=1 td=$&r1
  meas tran r2 when v(clk1500)=$&vmid rise=1 td=$&f1
  meas tran f2 when v(clk1500)=$&vmid fall=1 td=$&r2
  meas tran r3 when v(clk1500)=$&vmid rise=1 td=$&f2
  let value = ((f1 - r1 + f2 - r2) - (r2 - f1 + r3 - f2))*0.5e12
  set measured = $&value
  setplot const
  let eo[k] = $measured
  echo code $&k even_odd_ps $measured
  destroy all
  let k = k + 1
end

let lowrange = eo[32] - eo[0]
let highrange = eo[63] - eo[32]
let stepmax = 0
let best = 0
let k = 1
while k < codes
  let step = abs(eo[k] - eo[k-1])
  if step > stepmax
    let stepmax = step
  end
  if abs(eo[k]) < abs(eo[best])
    let best = k
  end
  let k = k + 1
end

echo dcc_range_low_ps = $&lowrange
echo dcc_range_high_ps = $&highrange
echo dcc_step_max_ps = $&stepmax
let middle = eo[32]
echo dcc_even_odd_mid_ps = $&middle
echo dcc_code_centred = $&best
.endc

.end
