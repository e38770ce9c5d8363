dipdrive driver_ac bench: return loss, pad capacitance and CM loop margin
* ============================================================================
* driver_ac.sp  driver core small-signal bench
* ============================================================================

.include ../channel/short.sp
.include ../channel/long.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Driver with its own bias, swing code 4
* ----------------------------------------------------------------------------
* Segment gates are static levels, which is enough for small-signal work.
* Data is every segment positive. Idle is the balanced pattern (main A,
* post 8 and post 1 positive, the rest negative). The driver bench sets it
* through the real predrivers.
.subckt bench_data vref vcm txp txn vdd inject=0
iref  vdd iref 100u
vibs  ibsrc 0 1.0
ribs  ibsrc ibias 1k
xbias iref 0 0 vdd vdd vbp ibias vcmref vdd 0 tx_bias
vinj  vref vcmref dc 0 ac {inject}
xcore 0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd
+     0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd
+     vbp vref vcm txp txn vdd 0 tx_drvcore
.ends bench_data

.subckt bench_idle vref vcm txp txn vdd inject=0
iref  vdd iref 100u
vibs  ibsrc 0 1.0
ribs  ibsrc ibias 1k
xbias iref 0 0 vdd vdd vbp ibias vcmref vdd 0 tx_bias
vinj  vref vcmref dc 0 ac {inject}
xcore 0 vdd 0 vdd  vdd 0 vdd 0  0 vdd 0 vdd  vdd 0 vdd 0
+     vdd 0 vdd 0  0 vdd 0 vdd  vdd 0 vdd 0  vdd 0 vdd 0
+     vbp vref vcm txp txn vdd 0 tx_drvcore
.ends bench_idle

* ----------------------------------------------------------------------------
* Return loss
* ----------------------------------------------------------------------------
* 50 ohm ports around a floating centre: the pads see 100 ohm differential
* at DC as with the far-end termination, and with port sources of +1 and -1
* the reflection is S11dd = v(p) - v(n) - 1.
xrd   rrd crd prd nrd vdd bench_data
cprd  prd 0 200f
cnrd  nrd 0 200f
rprd  prd eprd 50
rnrd  nrd enrd 50
vprd  eprd ctrd dc 0 ac 1
vnrd  enrd ctrd dc 0 ac 1 180
cctrd ctrd 0 1

xri   rri cri pri nri vdd bench_idle
cpri  pri 0 200f
cnri  nri 0 200f
rpri  pri epri 50
rnri  nri enri 50
vpri  epri ctri dc 0 ac 1
vnri  enri ctri dc 0 ac 1 180
cctri ctri 0 1

* ----------------------------------------------------------------------------
* Pad capacitance
* ----------------------------------------------------------------------------
* One pad is driven, the other pad and vcm are held at AC ground, so the
* terminations and the Miller path add nothing to Im(Y). The ammeter sits
* between the core and its 200 fF pad, so the figure is on-die only.
xkdp  rkdp kdp dkdp nkdp vdd bench_data
xkdn  rkdn kdn pkdn dkdn vdd bench_data
xkip  rkip kip dkip nkip vdd bench_idle
xkin  rkin kin pkin dkin vdd bench_idle

vadp  dkdp adp dc 0
vadn  dkdn adn dc 0
vaip  dkip aip dc 0
vain  dkin ain dc 0

.subckt bench_cpad pad other vcm
cpad  pad 0 200f
coth  other 0 200f
rpad  pad epad 50
roth  other ctr 50
vpad  epad ctr dc 0 ac 1
cctr  ctr 0 1
cgnd  other 0 1
cvcm  vcm 0 1
.ends bench_cpad

xadp  adp nkdp kdp bench_cpad
xadn  adn pkdn kdn bench_cpad
xaip  aip nkip kip bench_cpad
xain  ain pkin kin bench_cpad

* ----------------------------------------------------------------------------
* CM loop, three loads in data and in idle
* ----------------------------------------------------------------------------
* The loop is opened at the OTA's reference input. The source in series
* with vcmref gives the closed-loop response H = vcm/vref, and because
* reference and feedback meet the same differential pair with unity
* feedback, the return ratio is T = H/(1-H).
*
* Far end of a channel: 50 ohm from each side to a floating centre, so the
* common mode sees an open line with its 200 fF pads.
.subckt bench_far out_p out_n
cfp   out_p 0 200f
cfn   out_n 0 200f
rfp   out_p ctr 50
rfn   out_n ctr 50
.ends bench_far

xlpd  rlpd clpd plpd nlpd vdd bench_data inject=1
cplpd plpd 0 200f
cnlpd nlpd 0 200f

xlpi  rlpi clpi plpi nlpi vdd bench_idle inject=1
cplpi plpi 0 200f
cnlpi nlpi 0 200f

xlsd  rlsd clsd plsd nlsd vdd bench_data inject=1
cplsd plsd 0 200f
cnlsd nlsd 0 200f
xtsdp plsd fsdp channel_short
xtsdn nlsd fsdn channel_short
xfsd  fsdp fsdn bench_far

xlsi  rlsi clsi plsi nlsi vdd bench_idle inject=1
cplsi plsi 0 200f
cnlsi nlsi 0 200f
xtsip plsi fsip channel_short
xtsin nlsi fsin channel_short
xfsi  fsip fsin bench_far

xlld  rlld clld plld nlld vdd bench_data inject=1
cplld plld 0 200f
cnlld nlld 0 200f
xtldp plld fldp channel_long
xtldn nlld fldn channel_long
xfld  fldp fldn bench_far

xlli  rlli clli plli nlli vdd bench_idle inject=1
cplli plli 0 200f
cnlli nlli 0 200f
xtlip plli flip channel_long
xtlin nlli flin channel_long
xfli  flip flin bench_far

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
.control
ac dec 50 1k 2g

* return loss
let rl_data = -db(v(prd) - v(nrd) - 1)
let rl_idle = -db(v(pri) - v(nri) - 1)
meas ac rl_data_db min rl_data from=100e6 to=1.5e9
meas ac rl_idle_db min rl_idle from=100e6 to=1.5e9
meas ac rl_data_1g5_db find rl_data at=1.5e9
meas ac rl_idle_1g5_db find rl_idle at=1.5e9
let rl_1g5_db = rl_data_1g5_db
if rl_idle_1g5_db < rl_data_1g5_db
  let rl_1g5_db = rl_idle_1g5_db
end
print rl_data_db rl_idle_db rl_1g5_db

* pad capacitance, on-die, at 100 MHz
let cdp = imag(-i(vadp)/v(dkdp))/(2*pi*frequency)*1e15
let cdn = imag(-i(vadn)/v(dkdn))/(2*pi*frequency)*1e15
let cip = imag(-i(vaip)/v(dkip))/(2*pi*frequency)*1e15
let cin = imag(-i(vain)/v(dkin))/(2*pi*frequency)*1e15
meas ac cpad_data_p_ff find cdp at=100e6
meas ac cpad_data_n_ff find cdn at=100e6
meas ac cpad_idle_p_ff find cip at=100e6
meas ac cpad_idle_n_ff find cin at=100e6
print cpad_data_p_ff cpad_data_n_ff cpad_idle_p_ff cpad_idle_n_ff

* CM loop margin: 180 - |phase of T| at every unity crossing, worst kept
let freq = real(frequency)
let npts = length(freq)
let pm_all = vector(6)
let fc_all = vector(6)
let k = 0
foreach load lpd lpi lsd lsi lld lli
  let h = v(c$load)/v(r$load)
  let t = h/(1 - h)
  let mt = mag(t)
  let pt = 180/pi*ph(t)
  let pm = -1
  let fc = 0
  let i = 1
  while i < npts
    if (mt[i-1] - 1)*(mt[i] - 1) <= 0
      let frac = ln(mt[i-1])/(ln(mt[i-1]) - ln(mt[i]))
      let phc = pt[i-1] + frac*(pt[i] - pt[i-1])
      let pmc = 180 - abs(phc)
      if (pm < 0) | (pmc < pm)
        let pm = pmc
        let fc = freq[i-1]*exp(frac*ln(freq[i]/freq[i-1]))
      end
    end
    let i = i + 1
  end
  let pm_all[k] = pm
  let fc_all[k] = fc
  let k = k + 1
end
let cm_pm_pads_data_deg = pm_all[0]
let cm_pm_pads_idle_deg = pm_all[1]
let cm_pm_short_data_deg = pm_all[2]
let cm_pm_short_idle_deg = pm_all[3]
let cm_pm_long_data_deg = pm_all[4]
let cm_pm_long_idle_deg = pm_all[5]
let cm_fc_pads_data_mhz = fc_all[0]/1e6
let cm_fc_short_data_mhz = fc_all[2]/1e6
let cm_fc_long_data_mhz = fc_all[4]/1e6
let cm_pm_deg = pm_all[0]
let k = 1
while k < 6
  if pm_all[k] < cm_pm_deg
    let cm_pm_deg = pm_all[k]
  end
  let k = k + 1
end
print cm_pm_pads_data_deg cm_pm_pads_idle_deg cm_pm_short_data_deg cm_pm_short_idle_deg cm_pm_long_data_deg cm_pm_long_idle_deg
print cm_pm_deg
print cm_fc_pads_data_mhz cm_fc_short_data_mhz cm_fc_long_data_mhz
.endc

.end
