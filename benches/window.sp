dipdrive common-mode window check against the tx_bias reference
* ============================================================================
* window.sp  CM window decisions and trip points about vcmref
* ============================================================================

.param vcmlevel = 0.75
.param sel0bit  = 1
.param sel1bit  = 0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VDD    vdd      0  {vdd}
VBENCH vbench   0  {vdd}
IREF   vbench   iref 100u
VON    on       0  {vdd}

* tx_dcc stand-in, a diode-connected PMOS on the 20 uA ibias sink
XMDCC  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing code 4, bias on
XBIAS  iref 0 0 on on vbp ibias vcmref vdd 0 tx_bias

* driver core's CM OTA input and wire on vcmref
CREFLOAD vcmref 0 20f

* ----------------------------------------------------------------------------
* Common mode and detector inputs
* ----------------------------------------------------------------------------

* vcm as the centre of two 50 ohm terminations, set to vcmref plus a delta
* from the operating point of each case
VCM    cmsrc    0  {vcmlevel}
RCM    cmsrc    vcm  25
CCM    vcm      0  100f

* main and mainb parked at mid-rail through the tap generator's output
* resistance, as in idle with the select on vcm
VMAIN  mainsrc  0  {vdd/2}
RMAIN  mainsrc  main   200
RMAINB mainsrc  mainb  200

* register bits
VSEL0  dcd_sel0 0  {sel0bit*vdd}
VSEL1  dcd_sel1 0  {sel1bit*vdd}
VSWAP  swap     0  0

* strobe at 187.5 MHz from a logic clock buffer
VSTB   stbsrc   0  pulse(0 {vdd} 2n 80p 80p 2.587n 5.333n)
RSTB   stbsrc   strobe 500

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

XDUT   main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd 0 tx_dcd
CLOAD  dcd_out  0  10f

.options noinit
.save v(dcd_out) v(vdd) v(vcmref)

* ----------------------------------------------------------------------------
* Decisions and trip points
* ----------------------------------------------------------------------------

* Each case is a transient from its own operating point with two strobes,
* and the second decision is read at 10 ns, after the first has cleared the
* latch's power-up state. Select 01 compares vcm with the upper tap and 10
* with the lower one, and both read 1 above their tap.
.control
set noaskquit

op
let reference = v(vcmref)
set reference = $&reference
destroy all
let vcmref_v = $reference
echo vcmref_v = $&vcmref_v

* decisions at fixed deltas, upper tap then lower tap
let delta = vector(5)
let delta[0] = -0.125
let delta[1] = -0.025
let delta[2] = 0
let delta[3] = 0.025
let delta[4] = 0.125
let expected = vector(10)
let expected[0] = 0
let expected[1] = 0
let expected[2] = 0
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 1
let expected[8] = 1
let expected[9] = 1
let errors = 0
let k = 0
while k lt 10
  let high = k lt 5
  let low = k gt 4
  let level = $reference + delta[k - 5*floor(k/5)]
  alterparam sel0bit = $&high
  alterparam sel1bit = $&low
  alterparam vcmlevel = $&level
  reset
  tran 20p 10n
  let out = v(dcd_out)
  let supply = v(vdd)
  let decision = out[length(out)-1] gt supply[0]/2
  set decided = $&decision
  destroy all
  let shown = 1000*delta[k - 5*floor(k/5)]
  echo case sel0 $&high sel1 $&low delta_mv $&shown dcd_out $decided
  if $decided ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo window_errors = $&errors

* trip points by bisection, 0.5 mV, over 0 to 200 mV on each side
let trip = vector(2)
let side = 0
while side lt 2
  let high = side eq 0
  let low = side eq 1
  alterparam sel0bit = $&high
  alterparam sel1bit = $&low
  let lo = 0
  let hi = 0.2
  if side eq 1
    let lo = -0.2
    let hi = 0
  end
  while hi - lo gt 0.0005
    let mid = (lo + hi)/2
    let level = $reference + mid
    alterparam vcmlevel = $&level
    reset
    tran 20p 10n
    let out = v(dcd_out)
    let supply = v(vdd)
    let decision = out[length(out)-1] gt supply[0]/2
    set decided = $&decision
    destroy all
    if $decided
      let hi = mid
    else
      let lo = mid
    end
  end
  let trip[side] = 1000*(lo + hi)/2
  let side = side + 1
end

* A trip at the end of a search range means no flip was found, and it is
* left unprinted.
let window_high_mv = trip[0]
let window_low_mv = trip[1]
if (window_high_mv gt 1) and (window_high_mv lt 199)
  echo window_high_mv = $&window_high_mv
else
  echo no flip of dcd_out for vcm from vcmref to vcmref + 200 mV, select 01
end
if (window_low_mv lt -1) and (window_low_mv gt -199)
  echo window_low_mv = $&window_low_mv
else
  echo no flip of dcd_out for vcm from vcmref - 200 mV to vcmref, select 10
end
.endc

.end
