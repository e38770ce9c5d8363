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
.subckt bench_data vref vcm txp txn vdd
iref  vdd iref 100u
vibs  ibsrc 0 1.0
ribs  ibsrc ibias 1k
xbias iref 0 0 vdd vdd vbp ibias vcmref vdd 0 tx_bias
vinj  vref vcmref dc 0 ac 0
xcore 0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd
+     0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd  0 vdd 0 vdd
+     vbp vref vcm txp txn vdd 0 tx_drvcore
.ends bench_data

.subckt bench_idle vref vcm txp txn vdd
iref  vdd iref 100u
vibs  ibsrc 0 1.0
ribs  ibsrc ibias 1k
xbias iref 0 0 vdd vdd vbp ibias vcmref vdd 0 tx_bias
vinj  vref vcmref dc 0 ac 0
xcore 0 vdd 0 vdd  vdd 0 vdd 0  0 vdd 0 vdd  vdd 0 vdd 0
+     vdd 0 vdd 0  0 vdd 0 vdd  vdd 0 vdd 0  vdd 0 vdd 0
+     vbp vref vcm txp txn vdd 0 tx_drvcore
.ends bench_idle

xdata  ref_data vcm_data pin_p_data pin_n_data vdd bench_data
xidle  ref_idle vcm_idle pin_p_idle pin_n_idle vdd bench_idle

* ----------------------------------------------------------------------------
* Pads and ports
* ----------------------------------------------------------------------------
* 50 ohm ports around a floating centre: the pads see 100 ohm differential
* at DC as with the far-end termination, and with port sources of +1 and -1
* the reflection is S11dd = v(p) - v(n) - 1.
*
* For pad capacitance one pad is driven, the other pad and vcm are held at
* AC ground, so the terminations and the Miller path add nothing to Im(Y).
* The ammeter sits between the core and its 200 fF pad, so the figure is
* on-die only.

* data
vmeter_p_data  pin_p_data   pad_p_data   dc 0
vmeter_n_data  pin_n_data   pad_n_data   dc 0
cpad_p_data    pad_p_data   0            200f
cpad_n_data    pad_n_data   0            200f
rport_p_data   pad_p_data   port_p_data  50
rport_n_data   pad_n_data   port_n_data  50
vport_p_data   port_p_data  centre_data  dc 0 ac 1
vport_n_data   port_n_data  centre_data  dc 0 ac 1 180
ccentre_data   centre_data  0            1
rhold_data     vcm_data     hold_data    1e12
chold_data     hold_data    0            1

* idle
vmeter_p_idle  pin_p_idle   pad_p_idle   dc 0
vmeter_n_idle  pin_n_idle   pad_n_idle   dc 0
cpad_p_idle    pad_p_idle   0            200f
cpad_n_idle    pad_n_idle   0            200f
rport_p_idle   pad_p_idle   port_p_idle  50
rport_n_idle   pad_n_idle   port_n_idle  50
vport_p_idle   port_p_idle  centre_idle  dc 0 ac 1
vport_n_idle   port_n_idle  centre_idle  dc 0 ac 1 180
ccentre_idle   centre_idle  0            1
rhold_idle     vcm_idle     hold_idle    1e12
chold_idle     hold_idle    0            1

* ----------------------------------------------------------------------------
* CM loop loads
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

* short channel
rshort_p_data    pad_p_data        short_p_data      1e12
rshort_n_data    pad_n_data        short_n_data      1e12
xshort_p_data    short_p_data      far_short_p_data  channel_short
xshort_n_data    short_n_data      far_short_n_data  channel_short
xfar_short_data  far_short_p_data  far_short_n_data  bench_far

rshort_p_idle    pad_p_idle        short_p_idle      1e12
rshort_n_idle    pad_n_idle        short_n_idle      1e12
xshort_p_idle    short_p_idle      far_short_p_idle  channel_short
xshort_n_idle    short_n_idle      far_short_n_idle  channel_short
xfar_short_idle  far_short_p_idle  far_short_n_idle  bench_far

* long channel
rlong_p_data     pad_p_data        long_p_data       1e12
rlong_n_data     pad_n_data        long_n_data       1e12
xlong_p_data     long_p_data       far_long_p_data   channel_long
xlong_n_data     long_n_data       far_long_n_data   channel_long
xfar_long_data   far_long_p_data   far_long_n_data   bench_far

rlong_p_idle     pad_p_idle        long_p_idle       1e12
rlong_n_idle     pad_n_idle        long_n_idle       1e12
xlong_p_idle     long_p_idle       far_long_p_idle   channel_long
xlong_n_idle     long_n_idle       far_long_n_idle   channel_long
xfar_long_idle   far_long_p_idle   far_long_n_idle   bench_far

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* An extracted core takes about 0.5 GB, so the deck holds one core per state
* and alters only bench elements between analyses: a series resistor of 1e12
* ohm detaches a port, channel or vcm hold and one of 1e-3 ohm attaches it,
* and a pad capacitor of 1 F holds its pad at AC ground.
.control
* 10 MHz steps put 1.5 GHz on the grid, where a decade sweep ends short of it
ac lin 141 100meg 1.5g

* return loss
let rl_data = -db(v(pad_p_data) - v(pad_n_data) - 1)
let rl_idle = -db(v(pad_p_idle) - v(pad_n_idle) - 1)
meas ac rl_data_db min rl_data from=100e6 to=1.5e9
meas ac rl_idle_db min rl_idle from=100e6 to=1.5e9
meas ac rl_data_1g5_db find rl_data at=1.5e9
meas ac rl_idle_1g5_db find rl_idle at=1.5e9
let rl_1g5_db = rl_data_1g5_db
if rl_idle_1g5_db < rl_data_1g5_db
  let rl_1g5_db = rl_idle_1g5_db
end
print rl_data_db rl_idle_db rl_1g5_db

* pad capacitance, p driven, at 100 MHz
alter @vport_n_data[acmag]=0
alter @vport_n_idle[acmag]=0
alter @cpad_n_data[capacitance]=1
alter @cpad_n_idle[capacitance]=1
alter @rhold_data[resistance]=1e-3
alter @rhold_idle[resistance]=1e-3
ac lin 1 100meg 100meg
let cpad_data_p_ff = imag(-i(vmeter_p_data)/v(pin_p_data))/(2*pi*real(frequency))*1e15
let cpad_idle_p_ff = imag(-i(vmeter_p_idle)/v(pin_p_idle))/(2*pi*real(frequency))*1e15
print cpad_data_p_ff cpad_idle_p_ff

* Vectors stay with the plot of their analysis, so the larger p figure is
* kept as a variable for the n run below.
let cpad_p_max = cpad_data_p_ff
if cpad_idle_p_ff > cpad_p_max
  let cpad_p_max = cpad_idle_p_ff
end
set cpad_p_max = $&cpad_p_max

* pad capacitance, n driven
alter @vport_p_data[acmag]=0
alter @vport_p_idle[acmag]=0
alter @vport_n_data[acmag]=1
alter @vport_n_idle[acmag]=1
alter @cpad_n_data[capacitance]=200f
alter @cpad_n_idle[capacitance]=200f
alter @cpad_p_data[capacitance]=1
alter @cpad_p_idle[capacitance]=1
ac lin 1 100meg 100meg
let cpad_data_n_ff = imag(-i(vmeter_n_data)/v(pin_n_data))/(2*pi*real(frequency))*1e15
let cpad_idle_n_ff = imag(-i(vmeter_n_idle)/v(pin_n_idle))/(2*pi*real(frequency))*1e15
print cpad_data_n_ff cpad_idle_n_ff
let cpad_max_ff = $cpad_p_max
if cpad_data_n_ff > cpad_max_ff
  let cpad_max_ff = cpad_data_n_ff
end
if cpad_idle_n_ff > cpad_max_ff
  let cpad_max_ff = cpad_idle_n_ff
end
print cpad_max_ff

* CM loop, pads alone
alter @cpad_p_data[capacitance]=200f
alter @cpad_p_idle[capacitance]=200f
alter @vport_n_data[acmag]=0
alter @vport_n_idle[acmag]=0
alter @rport_p_data[resistance]=1e12
alter @rport_n_data[resistance]=1e12
alter @rport_p_idle[resistance]=1e12
alter @rport_n_idle[resistance]=1e12
alter @rhold_data[resistance]=1e12
alter @rhold_idle[resistance]=1e12
alter @v.xdata.vinj[acmag]=1
alter @v.xidle.vinj[acmag]=1
ac dec 50 1k 2g
set plot_pads = $curplot

* CM loop, short channel
alter @rshort_p_data[resistance]=1e-3
alter @rshort_n_data[resistance]=1e-3
alter @rshort_p_idle[resistance]=1e-3
alter @rshort_n_idle[resistance]=1e-3
ac dec 50 1k 2g
set plot_short = $curplot

* CM loop, long channel
alter @rshort_p_data[resistance]=1e12
alter @rshort_n_data[resistance]=1e12
alter @rshort_p_idle[resistance]=1e12
alter @rshort_n_idle[resistance]=1e12
alter @rlong_p_data[resistance]=1e-3
alter @rlong_n_data[resistance]=1e-3
alter @rlong_p_idle[resistance]=1e-3
alter @rlong_n_idle[resistance]=1e-3
ac dec 50 1k 2g
set plot_long = $curplot

* CM loop margin: 180 - |phase of T| at every unity crossing, worst kept
setplot const
let pm_all = vector(6)
let fc_all = vector(6)
let k = 0
foreach load_plot $plot_pads $plot_short $plot_long
  setplot $load_plot
  let freq = real(frequency)
  let npts = length(freq)
  foreach state data idle
    let h = v(vcm_$state)/v(ref_$state)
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
