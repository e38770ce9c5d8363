dcc detector offset, swap and common-mode window
* ============================================================================
* dcc.sp  Detector offset search and decision checks
* ============================================================================

.param vdiff   = 0
.param cmdelta = 0
.param cmratio = 0.4175
.param swapbit = 0
.param sel0bit = 0
.param sel1bit = 0

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------

VDD    vdd      0  {vdd}

* main and mainb held at their averages through the tap generator's output
* resistance, so the operating point puts the filters where the search wants
VMAIN  mainsrc  0  {vdd/2 + vdiff/2}
VMAINB mainbsrc 0  {vdd/2 - vdiff/2}
RMAIN  mainsrc  main   200
RMAINB mainbsrc mainb  200

* vcmref as tx_bias's divider, vcm as the centre of two 50 ohm terminations
VREF   refsrc   0  {cmratio*vdd}
RREF   refsrc   vcmref 14k
VCM    cmsrc    0  {cmratio*vdd + cmdelta}
RCM    cmsrc    vcm    25

* register bits
VSEL0  dcd_sel0 0  {sel0bit*vdd}
VSEL1  dcd_sel1 0  {sel1bit*vdd}
VSWAP  swap     0  {swapbit*vdd}

* strobe at 187.5 MHz from a logic clock buffer
VSTB   stbsrc   0  pulse(0 {vdd} 2n 80p 80p 2.587n 5.333n)
RSTB   stbsrc   strobe 500

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

XDUT   main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd 0 tx_dcd
CLOAD  dcd_out  0  10f

.options noinit
.save v(dcd_out) v(vdd)

* ----------------------------------------------------------------------------
* Searches and checks
* ----------------------------------------------------------------------------

* Every transient takes two decisions and reads the second one at 10 ns,
* after the first has cleared the latch's power-up state.
.control
set noaskquit

* trip points of the averages, one per input order
let trip = vector(2)
let order = 0
while order lt 2
  alterparam swapbit = $&order
  let lo = -0.2
  let hi = 0.2
  while hi - lo gt 0.0005
    let mid = (lo + hi)/2
    alterparam vdiff = $&mid
    reset
    tran 20p 10n
    let out = v(dcd_out)
    let supply = v(vdd)
    let decision = out[length(out)-1] gt supply[0]/2
    if order eq 0
      if decision
        let hi = mid
      else
        let lo = mid
      end
    else
      if decision
        let lo = mid
      else
        let hi = mid
      end
    end
    destroy all
  end
  let trip[order] = (lo + hi)/2
  let order = order + 1
end

* A trip at the edge of the range means no flip was found, so the offset
* is left unprinted and the run fails.
let offset = 1000*trip[0]
let swapped = 1000*trip[1]
let residual = (offset + swapped)/2
if abs(offset) lt 199
  echo offset_mv = $&offset
else
  echo no flip of dcd_out within 200 mV with swap = 0
end
if abs(swapped) lt 199
  echo offset_swapped_mv = $&swapped
  echo offset_residual_mv = $&residual
end

* swap = 1 at +5 mV and -5 mV
alterparam swapbit = 1
let level = vector(2)
let level[0] = 0.005
let level[1] = -0.005
let swapdecision = vector(2)
let k = 0
while k lt 2
  let value = level[k]
  alterparam vdiff = $&value
  reset
  tran 20p 10n
  let out = v(dcd_out)
  let supply = v(vdd)
  let swapdecision[k] = out[length(out)-1] gt supply[0]/2
  destroy all
  let k = k + 1
end
let swap_plus = swapdecision[0]
let swap_minus = swapdecision[1]
echo swap_decision_plus5mv = $&swap_plus
echo swap_decision_minus5mv = $&swap_minus

* common-mode window at 0 and +-100 mV, dcd_sel = 01 then 10
alterparam swapbit = 0
alterparam vdiff = 0
let delta = vector(3)
let delta[0] = 0
let delta[1] = 0.1
let delta[2] = -0.1
let expected = vector(6)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 1
let expected[5] = 0
let errors = 0
let k = 0
while k lt 6
  let high = k lt 3
  let low = k gt 2
  let value = delta[k - 3*floor(k/3)]
  alterparam sel0bit = $&high
  alterparam sel1bit = $&low
  alterparam cmdelta = $&value
  reset
  tran 20p 10n
  let out = v(dcd_out)
  let supply = v(vdd)
  let decision = out[length(out)-1] gt supply[0]/2
  if decision ne expected[k]
    let errors = errors + 1
  end
  destroy all
  let k = k + 1
end
echo window_errors = $&errors
.endc

.end
