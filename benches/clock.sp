clock path, duty-cycle corrector code sweep
* ============================================================================
* clock.sp  Clock path, corrector range, step and carry steps
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp

.param vdd = 1.8
.include $ROOT/benches/clock_source.inc

.save v(clk1500) v(clk1500b) v(c15_p) v(ckb_p) v(ckb_n) v(vdd) v(clk187)
.save v(xdcc.xphp.xa) v(xdcc.xphp.xb) v(xdcc.xphn.xa) v(xdcc.xphn.xb)
.save v(xdcc.code0_t) v(xdcc.code1_t) v(xdcc.code2_t) v(xdcc.code3_t) v(xdcc.code4_t) v(xdcc.code5_t) v(xdcc.code6_t)
.save v(xdcc.code0_b) v(xdcc.code1_b) v(xdcc.code2_b) v(xdcc.code3_b) v(xdcc.code4_b) v(xdcc.code5_b) v(xdcc.code6_b)

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* KLU halves the transient time of decks this size, as in the lane
.options klu

* Every code gets its own short transient. The even-odd difference is the
* high time minus the low time of clk1500, averaged over two periods after
* 3.5 ns of settling. A code whose clock stops leaves its measures empty, and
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
*
* Three carry runs then step the code across 31 and 32 (4 steps), 63 and 64
* (16 steps, since a skewed step there passes through code 0 or 127), and 95
* and 96 (4 steps), as set out at the code sources. A clk1500 or clk1500b
* period, rising edge to rising edge at mid-rail from 2 ns on, counts as lost
* when it is longer than 1.25 or shorter than 0.75 of the bench period: a
* dropped cycle gives a period of about two, a runt a short one. The code skew
* is the largest spread, over the bits that change in one step, of the times
* at which code_t and code_b of a bit cross inside the corrector, since that
* is where its steering pair hands over.
*
* With a 55 % clock at codes 0, 64 and 127, every interpolating node of both
* cells must be back above 0.9 VDD well before the own clock's rising edge
* that next starts its code current. A 50 % clock at code 64 gives the
* corrector's own offset.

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
      tran 1p 5.75n 0 2p
      source $ROOT/benches/even_odd.ngs
      set measured = $&even_odd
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

* restore margin, 55 % clock
alterparam duty = 0.55
let margin = 1e6
foreach level 0 64 127
  alterparam code = $level
  reset
  tran 1p 7n 0 2p
  source $ROOT/benches/restore_margin.ngs
  set measured = $&restore
  setplot const
  if $measured < margin
    let margin = $measured
  end
  echo code $level restore_ps $measured
  destroy all
end
echo dcc_restore_margin_ps = $&margin

* offset, 50 % clock
alterparam duty = 0.5
alterparam code = 64
reset
tran 1p 5.75n 0 2p
source $ROOT/benches/even_odd.ngs
echo dcc_offset_ps = $&even_odd
destroy all
alterparam duty = 0.45

* carry runs
let tck = 1/1.5e9
let p187 = 8*tck + 5*tck/16
let carries = vector(3)
let carries[0] = 32
let carries[1] = 64
let carries[2] = 96
let counts = vector(3)
let counts[0] = 4
let counts[1] = 16
let counts[2] = 4
let lost = 0
let longest = 0
let shortest = 1
let spread = 0
let run = 0
while run < 3
  let value = carries[run]
  let start = value - 1
  let steps = counts[run]
  let stop = 1.2e-9 + (steps - 0.5)*p187 + 3e-9
  let scan = stop - 2*tck
  set lines = ( dif0 dif1 dif2 dif3 dif4 dif5 )
  if value eq 64
    set lines = ( dif0 dif1 dif2 dif3 dif4 dif5 dif6 )
  end
  alterparam carry = $&value
  alterparam code = $&start
  reset
  tran 1p $&stop 0 2p
  let vmid = v(vdd)[0]/2

  * periods of both outputs
  let run_lost = 0
  let run_long = 0
  let run_short = 1
  foreach wave clk1500 clk1500b
    meas tran edge_at when v($wave)=$&vmid rise=1 td=2n > /dev/null
    let previous = edge_at
    while previous < scan
      let after = previous + 20p
      meas tran edge_at when v($wave)=$&vmid rise=1 td=$&after > /dev/null
      let length = edge_at - previous
      if length > 1.25*tck
        let run_lost = run_lost + 1
      end
      if length < 0.75*tck
        let run_lost = run_lost + 1
      end
      if length > run_long
        let run_long = length
      end
      if length < run_short
        let run_short = length
      end
      let previous = edge_at
    end
  end

  * hand-over times of the steering pairs, one step after each clk187 rise
  let dif0 = v(xdcc.code0_t) - v(xdcc.code0_b)
  let dif1 = v(xdcc.code1_t) - v(xdcc.code1_b)
  let dif2 = v(xdcc.code2_t) - v(xdcc.code2_b)
  let dif3 = v(xdcc.code3_t) - v(xdcc.code3_b)
  let dif4 = v(xdcc.code4_t) - v(xdcc.code4_b)
  let dif5 = v(xdcc.code5_t) - v(xdcc.code5_b)
  let dif6 = v(xdcc.code6_t) - v(xdcc.code6_b)
  let run_spread = 0
  let step = 0
  while step < steps
    let nth = step + 1
    meas tran rise_at when v(clk187)=$&vmid rise=$&nth > /dev/null
    let after = rise_at + 0.3e-9
    let earliest = 1
    let latest = 0
    foreach line $lines
      meas tran cross_at when $line=0 cross=1 td=$&after > /dev/null
      if cross_at < earliest
        let earliest = cross_at
      end
      if cross_at > latest
        let latest = cross_at
      end
    end
    if latest - earliest > run_spread
      let run_spread = latest - earliest
    end
    let step = step + 1
  end

  let run_long_ps = run_long*1e12
  let run_short_ps = run_short*1e12
  let run_spread_ps = run_spread*1e12
  echo carry $&value lost_periods $&run_lost longest_ps $&run_long_ps shortest_ps $&run_short_ps code_skew_ps $&run_spread_ps
  set run_lost = $&run_lost
  set run_long = $&run_long_ps
  set run_short = $&run_short_ps
  set run_spread = $&run_spread_ps
  destroy all
  let lost = lost + $run_lost
  if $run_long > longest
    let longest = $run_long
  end
  if $run_short < shortest*1e12
    let shortest = $run_short*1e-12
  end
  if $run_spread > spread
    let spread = $run_spread
  end
  let run = run + 1
end

let shortest_ps = shortest*1e12
echo carry_lost_periods = $&lost
echo carry_period_max_ps = $&longest
echo carry_period_min_ps = $&shortest_ps
echo carry_code_skew_ps = $&spread
.endc

.end
