dipdrive drvcore_ac bench: return loss and pad capacitance of the driver core
* ============================================================================
* drvcore_ac.sp  driver core alone, kit gates on the segment lines
* ============================================================================

* tx_bias is not drawn with the core, so it always runs from its schematic
.include $ROOT/circuits/tx_bias.sp

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Driver core with its own bias, swing code 4
* ----------------------------------------------------------------------------
* Kit inverters with static inputs hold the 32 gate lines, so that the pads
* couple into gates with a real driver impedance behind them. Each line's
* inverter is about as strong as its segment has units, near the predriver.
* A segment is positive with pos at vdd and neg at 0: gpl and gnl low, gpr
* and gnr high.
.subckt bench_core pos0 neg0 pos1 neg1 pos2 neg2 pos3 neg3 pos4 neg4 pos5 neg5 pos6 neg6 pos7 neg7
+ vcm txp txn vdd

* main A and B, 17 units
xpl0  pos0 0 0 vdd vdd gpl0 sky130_fd_sc_hd__inv_16
xpr0  neg0 0 0 vdd vdd gpr0 sky130_fd_sc_hd__inv_16
xnl0  pos0 0 0 vdd vdd gnl0 sky130_fd_sc_hd__inv_16
xnr0  neg0 0 0 vdd vdd gnr0 sky130_fd_sc_hd__inv_16
xpl1  pos1 0 0 vdd vdd gpl1 sky130_fd_sc_hd__inv_16
xpr1  neg1 0 0 vdd vdd gpr1 sky130_fd_sc_hd__inv_16
xnl1  pos1 0 0 vdd vdd gnl1 sky130_fd_sc_hd__inv_16
xnr1  neg1 0 0 vdd vdd gnr1 sky130_fd_sc_hd__inv_16

* post 1, 2, 4 and 8
xpl2  pos2 0 0 vdd vdd gpl2 sky130_fd_sc_hd__inv_1
xpr2  neg2 0 0 vdd vdd gpr2 sky130_fd_sc_hd__inv_1
xnl2  pos2 0 0 vdd vdd gnl2 sky130_fd_sc_hd__inv_1
xnr2  neg2 0 0 vdd vdd gnr2 sky130_fd_sc_hd__inv_1
xpl3  pos3 0 0 vdd vdd gpl3 sky130_fd_sc_hd__inv_2
xpr3  neg3 0 0 vdd vdd gpr3 sky130_fd_sc_hd__inv_2
xnl3  pos3 0 0 vdd vdd gnl3 sky130_fd_sc_hd__inv_2
xnr3  neg3 0 0 vdd vdd gnr3 sky130_fd_sc_hd__inv_2
xpl4  pos4 0 0 vdd vdd gpl4 sky130_fd_sc_hd__inv_4
xpr4  neg4 0 0 vdd vdd gpr4 sky130_fd_sc_hd__inv_4
xnl4  pos4 0 0 vdd vdd gnl4 sky130_fd_sc_hd__inv_4
xnr4  neg4 0 0 vdd vdd gnr4 sky130_fd_sc_hd__inv_4
xpl5  pos5 0 0 vdd vdd gpl5 sky130_fd_sc_hd__inv_8
xpr5  neg5 0 0 vdd vdd gpr5 sky130_fd_sc_hd__inv_8
xnl5  pos5 0 0 vdd vdd gnl5 sky130_fd_sc_hd__inv_8
xnr5  neg5 0 0 vdd vdd gnr5 sky130_fd_sc_hd__inv_8

* pre 1 and 2
xpl6  pos6 0 0 vdd vdd gpl6 sky130_fd_sc_hd__inv_1
xpr6  neg6 0 0 vdd vdd gpr6 sky130_fd_sc_hd__inv_1
xnl6  pos6 0 0 vdd vdd gnl6 sky130_fd_sc_hd__inv_1
xnr6  neg6 0 0 vdd vdd gnr6 sky130_fd_sc_hd__inv_1
xpl7  pos7 0 0 vdd vdd gpl7 sky130_fd_sc_hd__inv_2
xpr7  neg7 0 0 vdd vdd gpr7 sky130_fd_sc_hd__inv_2
xnl7  pos7 0 0 vdd vdd gnl7 sky130_fd_sc_hd__inv_2
xnr7  neg7 0 0 vdd vdd gnr7 sky130_fd_sc_hd__inv_2

* bias
iref  vdd iref 100u
vibs  ibsrc 0 1.0
ribs  ibsrc ibias 1k
xbias iref 0 0 vdd vdd vbp ibias vcmref vdd 0 tx_bias

xcore gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3
+     gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+     vbp vcmref vcm txp txn vdd 0 tx_drvcore
.ends bench_core

* Data is every segment positive. Idle is the balanced pattern: main A,
* post 1 and post 8 positive, the rest negative.
.subckt bench_data vcm txp txn vdd
xdrv  vdd 0  vdd 0  vdd 0  vdd 0  vdd 0  vdd 0  vdd 0  vdd 0  vcm txp txn vdd bench_core
.ends bench_data

.subckt bench_idle vcm txp txn vdd
xdrv  vdd 0  0 vdd  vdd 0  0 vdd  0 vdd  vdd 0  0 vdd  0 vdd  vcm txp txn vdd bench_core
.ends bench_idle

xdata  vcm_data pin_p_data pin_n_data vdd bench_data
xidle  vcm_idle pin_p_idle pin_n_idle vdd bench_idle

* ----------------------------------------------------------------------------
* Pads and ports
* ----------------------------------------------------------------------------
* 50 ohm ports around a floating centre, and port sources of +1 and -1, so
* S11dd = v(p) - v(n) - 1.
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
* Analysis and figures
* ----------------------------------------------------------------------------
* KLU gives the same figures here as the default solver in 0.6 of the time
.options klu

* An extracted core takes about 0.5 GB, so the deck holds one core per state
* and alters only bench elements between analyses: a series resistor of 1e12
* ohm detaches a port or vcm hold and one of 1e-3 ohm attaches it, and a pad
* capacitor of 1 F holds its pad at AC ground.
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
print rl_data_db rl_idle_db rl_data_1g5_db rl_idle_1g5_db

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
.endc

.end
