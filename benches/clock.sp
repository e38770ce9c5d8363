clock path, duty-cycle corrector code sweep
* ============================================================================
* clock.sp  Clock path and corrector range and step
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp

.param vdd    = 1.8
.param code   = 64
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
VC6    code6   0  {vdd*(floor(code/64) - 2*floor(code/128))}

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------

XBUF   ck_p ck_n ckb_p ckb_n vdd 0 tx_clkbuf
XDCC   ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 ibias c15_p c15_n vdd 0 tx_dcc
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
*
* Not every one of the 128 codes is run. The first pass takes every eighth
* code (0 to 120, and 127) for the range, both codes around every carry of
* bits 3 to 6 (7 and 8 up to 119 and 120), where an error in the binary
* weights shows as the largest step, and the four codes at each range end,
* which the calibration parks on when its range runs out. The second pass
* runs every code within eight of the first pass's code nearest zero. The
* zero crossing then lies inside a run of consecutive codes, so the centred
* code is the true one. About 50 codes are run in all.

.control
set noaskquit
let codes = 128
let eo = vector(codes)
let wanted = vector(codes)*0
let done = vector(codes)*0

* coarse codes and carries
let k = 0
while k < codes
  let wanted[k] = 1
  if k > 0
    let below = k - 1
    let wanted[below] = 1
  end
  let k = k + 8
end
let wanted[127] = 1

* range ends
let k = 0
while k < 4
  let wanted[k] = 1
  let top = 124 + k
  let wanted[top] = 1
  let k = k + 1
end

let pass = 0
while pass < 2
  let k = 0
  while k < codes
    if wanted[k] - done[k] > 0.5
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
      let done[k] = 1
      echo code $&k even_odd_ps $measured
      destroy all
    end
    let k = k + 1
  end

  * centred code so far, then the codes around it
  let best = 64
  let k = 0
  while k < codes
    if done[k] > 0.5
      if abs(eo[k]) < abs(eo[best])
        let best = k
      end
    end
    let k = k + 1
  end
  let k = best - 8
  while k <= best + 8
    if k >= 0
      if k < codes
        let wanted[k] = 1
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

let lowrange = eo[64] - eo[0]
let highrange = eo[127] - eo[64]
let stepmax = 0
let k = 1
while k < codes
  let below = k - 1
  if done[k] + done[below] > 1.5
    let step = abs(eo[k] - eo[below])
    if step > stepmax
      let stepmax = step
    end
  end
  let k = k + 1
end

echo dcc_range_low_ps = $&lowrange
echo dcc_range_high_ps = $&highrange
echo dcc_step_max_ps = $&stepmax
let middle = eo[64]
echo dcc_even_odd_mid_ps = $&middle
echo dcc_code_centred = $&best
.endc

.end
