clock path, corrector range and carry steps under mismatch
* ============================================================================
* dcc_match.sp  Corrector range and top-bit carries, mismatch samples
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp

.param vdd = 1.8
.include $ROOT/benches/clock_source.inc

.save v(clk1500) v(vdd)

* ----------------------------------------------------------------------------
* Range ends and carries
* ----------------------------------------------------------------------------

.options klu

* The clock deck's even-odd measurement at codes 0, 64 and 127 and at both
* codes of every carry of the top three bits, 15/16 up to 111/112, where a
* unit error of a segment shows as a step. One run is one mismatch sample.

.control
set noaskquit
let codes = 128
let eo = vector(codes)
let wanted = vector(codes)*0
let wanted[0] = 1
let wanted[127] = 1
let k = 16
while k < codes
  let below = k - 1
  let wanted[k] = 1
  let wanted[below] = 1
  let k = k + 16
end

let k = 0
while k < codes
  if wanted[k] > 0.5
    alterparam code = $&k
    reset
    tran 1p 5.75n 0 2p
    source $ROOT/benches/even_odd.ngs
    set measured = $&even_odd
    setplot const
    let eo[k] = $measured
    echo code $&k even_odd_ps $measured
    destroy all
  end
  let k = k + 1
end

let lowrange = eo[64] - eo[0]
let highrange = eo[127] - eo[64]
let stepmin = 1e6
let stepmax = -1e6
let k = 16
while k < codes
  let below = k - 1
  let step = eo[k] - eo[below]
  echo carry $&below to $&k step_ps $&step
  if step < stepmin
    let stepmin = step
  end
  if step > stepmax
    let stepmax = step
  end
  let k = k + 16
end

echo dcc_match_range_low_ps = $&lowrange
echo dcc_match_range_high_ps = $&highrange
echo dcc_match_step_min_ps = $&stepmin
echo dcc_match_step_max_ps = $&stepmax
.endc

.end
