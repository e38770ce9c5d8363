# dipdrive

dipdrive is a 3 Gb/s NRZ current-mode transmitter slice in SKY130 at 1.8 V,
made to stream the samples of a data-acquisition chip across a board to an
FPGA. A 16:1 tree of CMOS latch muxes serialises 16-bit words at 187.5 MHz.
TSPC stages divide the 1.5 GHz half-rate clock for the tree, and a
duty-cycle corrector with a StrongARM detector centres the clock that makes
the last mux stage. A segmented push-pull current-mode driver with pre-, main
and post-cursor taps drives the pads through res_high_po terminations, and an
OTA loop holds the output common mode in data and in idle.

Every block is a hand-written SPICE subcircuit on the SKY130 kit, simulated
with junction areas and estimated wire loads, except the driver's output
stage (tx_drvcore), which is drawn in Magic from the kit's device generators
as eight group cells of multi-finger devices, 78 devices in all, and
simulated from its extraction in every bench that holds it. The control logic is
synthesisable SystemVerilog, and a statistical link model in Python is built
at each corner from transistor block runs. The slice trains itself: the
logic calibrates the duty-cycle corrector on the model's plant, the model
picks the tap preset, and the transistor lane runs with both. The datasheet
is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 word[31:0] --->+---------+ d16[15:0] +----------+ e,o 1.5 Gb/s +---------+ pre/main/post +---------+ 8 seg +-----------+ txp/txn +---------+   +----------+
 word_clk <-----| tx_ctrl |---------->| tx_ser16 |------------->| tapgen  |-------------->| predrv  |------>| drvcore   |--pads-->| channel |-->| far end  |
 reg bus <----->| (RTL)   |  codes    | 3 stages |              |         |--+ main,mainb | x8      |       | CMFB, term|         | short / |   | 50R 200fF|
                +---------+---------->+----------+              +---------+  |            +---------+       +-----------+         | long    |   | decision |
                  ^  ^ clk187            ^ clk187/375/750           ^ clk1500 v                               ^ vbp, vcmref    +---------+   +----------+
                  |  +-- dcd_out --------|--------------------------|-- tx_dcd (RC, select, swap, StrongARM) <-- vcm
 ck_p/ck_n --> tx_clkbuf --> tx_dcc (code, ibias) --> tx_clkdist --> tx_div2 /2 /2 /2          tx_bias (iref, swing, bias_en)
```

## Results

The figures below come from the run of `make test` in a clean clone
(`.ci/run`) of commit d8cd680 on 2026-12-21, whose `signoff run
signoff/dipdrive.toml` ended SIGNOFF FAIL and `signoff run
signoff/drvcore.toml` SIGNOFF PASS. The dipdrive run passed 53 of 58 spec
items and the three planted faults. Its serializer deck at ss_cold ran past
signoff's 30-minute time-out in a hop whose clock dithered, so serializer_hold,
which was then off the list of open items, had no value there. The bench now
fails such a hop at once (commit c692536, design note 15.11), and its ss_cold
deck alone finished in 11 minutes; the list carries serializer_hold again. No
clean-clone run of that commit has been made yet.
The driver core (tx_drvcore) is simulated from its extraction (capacitance
only) in every bench that holds it: the lane, modes, model, driver,
driver_ac and drvcore_ac rows. Every other block is a schematic with
junction areas and estimated wire loads. Each value is the worst over the
four corners tt, ss_hot, ss_cold and ff_cold, the driver rows' two
temperatures and the mismatch samples. The lane at every corner ran on the
DCC code that the logic found on that corner's plant (61 at tt, 60 at
ss_hot, 63 at ss_cold, 70 at ff_cold, of 128) and on the model's preset of
the long channel (pre 2, post 15 at every corner). The datasheet gives every
row at each corner (section 10).

| Row | Limit | Worst value | At |
|---|---|---|---|
| PRBS7 errors over the long channel, tt alone and every corner | 0 | 0 of 255 bits | every corner |
| Far-end eye height, trained preset | >= 80 mV | 166.0 mV | ff_cold |
| Far-end eye width, trained preset | >= 0.5 UI | 0.870 UI | tt |
| Eye height at tt (stretch) | >= 120 mV | 175.4 mV | tt |
| Even and odd UI difference at the pads, after calibration | <= 15 ps | 4.13 ps | ss_hot |
| Energy | <= 24 pJ/bit | 18.22 pJ/bit | tt |
| Model against transistors, eye height of the same bits | <= 20 % | 8.9 % | tt |
| Model against transistors, eye width of the same bits | <= 20 % | 3.2 % | tt |
| Statistical eye width at 1e-12 (model) | >= 0.25 UI | 0.710 UI | ff_cold |
| Low-frequency swing, nominal and 8 mismatch samples | >= 0.6 Vppd | 0.744 Vppd | ff_cold temp=-40 |
| De-emphasis at post code 0 | +-0.5 dB | -0.02 / +0.07 dB | ff_cold temp=105 / tt temp=-40 |
| Largest de-emphasis | >= 6 dB | 7.26 dB | ff_cold temp=105 |
| Largest de-emphasis step, nominal and 8 mismatch samples | <= 1.0 dB | 0.764 dB | tt sample 3 |
| Idle differential | <= 10 mV | 1.04 mV | ff_cold temp=105 |
| CM excursion, data to idle and back | <= 50 mV | 12.9 mV | ss_hot temp=-40 |
| CM shift between data, 1010 and idle | <= 30 mV | 14.0 mV | ss_hot temp=105 |
| Return loss, 100 MHz to 1.5 GHz, data | >= 10 dB | 11.48 dB | ff_cold temp=105 |
| Return loss, 100 MHz to 1.5 GHz, idle | >= 10 dB | 12.98 dB | ff_cold temp=105 |
| Return loss at 1.5 GHz (stretch) | >= 14 dB | 11.76 dB, **unmet** | ff_cold |
| CM loop phase margin, pads, short and long channel | >= 45 deg | 82.4 deg | ff_cold temp=-40 |
| Logic bench failures, cases, unknown outputs after reset | 0, >= 6, 0 | 0, 31, 0 | tt (Icarus) |
| Setup and hold slack of the routed logic, 5 % derate | >= 0 ns | 0.199 / 0.123 ns | slow / fast (flow) |
| Violations left by the detailed router | 0 | 0 | flow |

The drawn core's own configuration judges the drawing:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 | 0 errors | |
| LVS against circuits/tx_drvcore.sp | match | match, 452 devices as extracted (362 after parallel devices merge, see count:drvcore_devices) | |
| Return loss of the extracted core alone, 200 fF pads, data | >= 10 dB | 11.51 dB | ff_cold temp=105 |
| Area | | 30322 um2 (211.3 by 143.5 um) | |

The project's own rows from the plan:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DCC range from code 64, each way (clock bench) | >= 90 ps | 91.9 ps | ff_cold |
| DCC largest step (clock bench) | <= 3 ps | 3.81 ps, **unmet**, four attempts recorded (2.92 ps at ss_cold, 2.02 ps at tt) | ss_hot |
| Serializer setup and hold at the calibrated code | >= 0.15 ns | 0.150 / 0.198 ns | ss_hot / ff_cold |
| Serializer setup and hold at codes 0 and 127 | >= 0.15 ns | met at tt and ff_cold; 0.064 and 0.072 ns at ss_hot, -1 ns (clk1500b dithers) and 0.103 ns at ss_cold, **unmet** | |
| Serializer bits out of place | 0 | 0 at tt and ff_cold; 254 and 320 at codes 0 and 127 at ss_hot, 288 and 330 at ss_cold, and 6 at the calibrated code at ss_cold, **unmet** | |
| clk187 period from reset with bias_en low, codes 64, 0 and 127 | 5.2 to 5.5 ns | 5.333 ns | every corner |
| CM window errors, vcmref from tx_bias | 0 | 0 | every corner |
| On-die pad capacitance, either pad, data and idle | <= 900 fF | 1058.8 fF, **unmet**, three attempts recorded | ff_cold temp=105 |
| Statistical eye width at 1e-12, short channel with its own preset (model) | >= 0.25 UI | 0.916 UI | ss_cold |
| Errors of PRBS7, idle and back, 1010, PRBS15 and mission data in one deck, logic under d_cosim, long channel | 0 | 0 of 136, 128, 45, 109 and 97 bits | tt |
| CM window errors and CM departure through idle | 0, <= 50 mV | 0 of 6, 3.59 mV | tt |
| PRBS7 over the short channel, errors, eye height and width | 0, >= 80 mV, >= 0.5 UI | 0 of 139 bits, 778.1 mV, 0.979 UI | tt |
| Short channel model agreement, height and width | <= 20 % | 1.1 %, 2.1 % | tt |

Outside CI, `make modes-corners` ran the modes bench at ss_hot and ff_cold
(commit 9f3c14e) and at ss_cold (commit ea5457e): every mode row was met
there, with 0 errors in every mode (datasheet section 7).

The routed logic has 1230 cells (12972 um2, 51 % utilisation, `make flow` on
the seven-bit logic). OpenSTA estimates 4.29 mW at the fast corner with its
default switching activity,
against the 2 mW that the plan gives the logic stage; no workload has been
simulated on it.

The duty-cycle corrector now has 128 codes over 254 unit currents, and its
output latch passes both clock edges through two stages. Code 64 sits within
60 ps of an even clock at every corner, so the logic balances main and mainb
within ten codes of reset (61 at tt, 70 at ff_cold) and the even and odd UI
at the pads differ by 0.22 to 4.13 ps. The range from code 64 is 91.9 to
184.8 ps each way. The largest step is 2.02 ps at tt, 2.92 ps at ss_cold and
1.54 ps at ff_cold, but 3.81 ps at the top of the range at ss_hot, so
dcc_step stays open with four recorded attempts. The serializer keeps its
margins at the calibrated code everywhere and at both range ends at tt and
ff_cold, not at ss_hot and ss_cold (design note 7.13 shows why no corrector
can at ss_hot: the tap
generator leaves about 58 ps of even-odd difference for both half-period
hops there). The plan's reference locked to the clock period was not built;
a switched-capacitor trial and the reviewer's reading of it are in design
note 7.11 and design review finding 39. The open rows that remain are
dcc_step, the serializer rows at the range ends (and the order of 6 bits at
the calibrated code at ss_cold) and pad_capacitance. The four
planted faults (CM OTA inputs swapped, post segments fed uninverted data,
calibration with one detector order, a termination unit drawn at the wrong
length) fail the cm_loop_margin, model_eye_width, logic_failures and lvs
checks, as they must. Every open item is listed in signoff/pending.

The release runs were not made for this corrector. A `--release` run of
d8cd680 started beside its CI run, and the two together ran out of the
machine's 23 GB (the kernel stopped ngspice processes of both), so both were
stopped and the CI run was started again alone. A release run takes about 90
minutes alone and was not started again. The last release runs, on
b70b514 with the 64-code corrector, ended SIGNOFF PASS for drvcore and
SIGNOFF FAIL for dipdrive on dcc_step, the serializer rows at the range ends
and pad_capacitance, which are still open, so the slice is not released.

## Getting started

Two commands set everything up on a fresh machine with the tools below:

    make lane     # training and the lane at the typical corner, writes doc/plots/lane_eye_tt.png
    make test     # pytest, then signoff run on every configuration, then the open items

`make test` is what CI runs (`.ci/run`). In the clean-clone run of
d8cd680, `/usr/bin/time -v bash .ci/run` gave 72.4 minutes of wall time and
344.6 CPU minutes (19911 s user, 765 s system) on 8 cores, with nothing else
beside it but crossed-corner runs at the lowest priority in its first 40
minutes and three or four ngspice runs in its last 15. signoff/dipdrive.toml took 55.7
minutes for its benches (one of them stopped at its 30-minute time-out) and
15.0 for the three planted faults, and signoff/drvcore.toml under two. Both
figures miss the project's aims of 150 CPU minutes and 30 minutes on 8
cores, and a machine with 2 cores would need about three hours, past the
120 minutes at which CI stops. The open item ci:signoff_time carries three
recorded attempts (doc/attempts/signoff_time_*.txt) and the analysis of
design note 16.20: the lane and mode decks, the driver, the serializer and
the clock bench alone take about 240 CPU minutes at the bits, codes, corners
and samples that their rows judge. Each bench's share in that run, in
minutes of run time over all its corners, samples and temperatures (from
its run folders; each deck is one ngspice process with one thread):

| Bench | Run minutes | What takes the time |
|---|---|---|
| lane | 86.5 | four transistor lanes of 256 compared UI, 19.7 to 26.1 minutes each with the plant and pulse runs of the training |
| driver | 65.5 | sixteen transient runs: eight mismatch samples and two temperatures at tt, two temperatures elsewhere |
| serializer | 34.4 and the time-out | codes 0, calibrated and 127 at four corners, with the calibration search; ss_cold stopped at 30 minutes |
| modes | 31.1 | at tt, the long-channel deck and the short one side by side |
| clock | 20.4 | at most 50 of the 128 codes at four corners |
| startup | 14.7 | codes 64, 0 and 127 from reset at four corners |
| driver_ac | 10.6 | AC analyses at four corners and both temperatures |
| flow | 7.5 | the logic through the stock OpenROAD flow |
| model | 4.3 | the tap search and edge fit on pulse and PRBS runs shared with the lane bench |
| dcc, logic, window | 6.3 | sixteen detector samples, the cocotb cases, the window checks |

The lane, model and modes benches share their training decks: a pulse,
PRBS or plant deck whose text and inputs another bench has already run is
copied from build/spice_shared, not simulated again (design note 16.17).
The modes bench's long deck starts about 20 minutes into the run and sets
its wall time.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the driver core into build/layout/tx_drvcore.gds and extracts it into build/layout/tx_drvcore.spice, the fingers of each device joined |
| `make layout-plot` | renders doc/plots/drvcore_layout.png from the drawing |
| `make model` | the model bench at tt, with the statistical eye and bathtub plots |
| `make training-plot` | the logic's calibration trace on the plant of the tt lane run (doc/plots/training_tt.png) |
| `make logic` | the logic bench |
| `make flow` | the logic through the stock OpenROAD flow, outside signoff |
| `make modes-corners` | the modes bench at every corner, two corners at a time (about 58 CPU minutes a corner) |
| `make crossed` | each block's shortest bench at the crossed corners of datasheet section 11.2 |
| `make trials` | the lane on the two trial copies of the detector in tests/trials |
| `make lane-behavioural`, `make lane-swaps` | the lane on behavioural stand-ins, and the swap sequence one block at a time |

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to its limit; for the drawn core also DRC, LVS and the extraction. Its SDC helpers (`/opt/signoff/sdc.tcl`) set the logic's port budgets in flow/tx_ctrl.sdc |
| ngspice 45 | every simulation |
| Magic 8.3 | draws tx_drvcore from the kit's device generators and extracts its capacitance (`make layout`) |
| KLayout's Python module (`$PYTHON_EXE`) | the picture of the drawn core (`make layout-plot`) |
| SKY130 kit under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) and the standard cells of the bench's stand-in logic |
| Icarus Verilog 13 | the logic bench, the calibration runs of the model and lane benches, and the logic inside the mode runs (ngspice's d_cosim through `ivlng.so`) |
| Yosys with slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the logic's stock sky130hd flow (`make flow`, bench flow) |
| Python 3 with NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb | channels, model, measurements, the logic bench and tests (installed by `make venv` from PyPI) |

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the list of open items in
[signoff/pending](signoff/pending), which CI prints after each run.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, plus the parents tx_ser16, tx_output and tx_lane |
| benches/ | ngspice decks, the lane and mode scripts, the crossed-corner configuration and the behavioural stand-ins |
| channel/ | the scikit-rf channel builder and the SPICE it writes |
| rtl/ | the SystemVerilog control logic, one module a file |
| tb/ | the cocotb logic bench, its reset test, the calibration runner and its trace plot, and the d_cosim wrapper of the mode runs (tb/cosim) |
| flow/ | the stock OpenROAD flow of the logic: script, configuration, SDC and the after-tree repair |
| layout/ | the Magic scripts that draw and extract the driver core, the script that joins each device's extracted fingers, and the core's picture |
| model/ | the Python package (link model, statistical eye, DCC plant, measurements) and its pytest cases |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest cases, test inputs written here (tests/cases), planted faults (tests/faults) and trial copies (tests/trials) |
| doc/ | datasheet, its corner table and generator, design review, design notes, records of attempts and plots |
