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

The figures below come from the release run (`signoff run --release`) of
both configurations on a clean clone of commit 21ac556 on 2026-12-22, quoted
under Release below. The dipdrive run passed 63 of 67 spec items and the
three planted faults, and the drvcore run passed every check. The
circuits and benches are those of 3fff3f0 but for the duty deck's search
limit, and the clean-clone CI run of 3fff3f0 (Getting started) gave the
same verdicts and every figure within 1 %, apart from idle differentials
under 0.1 mV. The driver
core (tx_drvcore) is drawn as eight group cells of multi-finger devices, 78
devices in all, and simulated from its extraction (capacitance only, the
fingers of each device joined into one multi-finger device) in every bench
that holds it: the lane, modes, model, driver, driver_match, driver_ac and
drvcore_ac rows. Every other block is a schematic with junction areas and
estimated wire loads. Each value is the worst over the four corners tt,
ss_hot, ss_cold and ff_cold, the driver rows' two temperatures and the
mismatch samples. The lane at every corner ran on the DCC code that the
logic found on that corner's plant (28 at tt, 25 at ss_hot, 25 at ss_cold,
32 at ff_cold, of 128) and on the model's preset of the long channel (pre 1,
post 15 at tt; pre 2, post 14 at ss_hot and ss_cold; pre 2, post 15 at
ff_cold). The model that the agreement rows judge is fitted on 96 bits of
PRBS9 at each channel's preset and never sees the PRBS7 it is compared on,
and each corner's plant takes its detector offset from the dcc bench's own
deck over 16 mismatch seeds at that corner (datasheet sections 9.3 and
9.5). The datasheet gives every row at each corner (section 10).

| Row | Limit | Worst value | At |
|---|---|---|---|
| PRBS7 errors over the long channel, tt alone and every corner | 0 | 0 of 255 bits | every corner |
| Far-end eye height, trained preset | >= 80 mV | 152.8 mV | ss_cold |
| Far-end eye width, trained preset | >= 0.5 UI | 0.870 UI | ff_cold |
| Eye height at tt (stretch) | >= 120 mV | 167.7 mV | tt |
| Even and odd UI difference at the pads, after calibration | <= 15 ps | 2.15 ps | ss_hot |
| Energy | <= 24 pJ/bit | 15.34 pJ/bit | tt |
| Model against transistors, eye height of the same bits, fitted on another pattern | <= 20 % | 2.8 % | ff_cold |
| Model against transistors, eye width of the same bits, fitted on another pattern | <= 20 % | 0.5 % | ss_cold |
| Statistical eye width at 1e-12 (model) | >= 0.25 UI | 0.697 UI | ff_cold |
| Low-frequency swing, nominal and 8 mismatch samples | >= 0.6 Vppd | 0.742 Vppd | ff_cold temp=-40 |
| De-emphasis at post code 0 | +-0.5 dB | -0.11 / +0.02 dB | ff_cold temp=105 / ss_hot temp=105 |
| Largest de-emphasis | >= 6 dB | 7.20 dB | ff_cold temp=105 |
| Largest de-emphasis step, nominal and 8 mismatch samples | <= 1.0 dB | 0.766 dB | tt sample 2 |
| Idle differential | <= 10 mV | 0.53 mV | ff_cold temp=105 |
| CM excursion, data to idle and back | <= 50 mV | 9.4 mV | ss_hot temp=105 |
| CM shift between data, 1010 and idle | <= 30 mV | 15.6 mV | ss_hot temp=105 |
| Return loss, 100 MHz to 1.5 GHz, data | >= 10 dB | 11.67 dB | ff_cold temp=105 |
| Return loss, 100 MHz to 1.5 GHz, idle | >= 10 dB | 13.31 dB | ff_cold temp=105 |
| Return loss at 1.5 GHz (stretch) | >= 14 dB | 11.93 dB, **unmet** | ff_cold |
| CM loop phase margin, pads, short and long channel | >= 45 deg | 82.4 deg | ff_cold temp=-40 |
| Detector offset, one input order, mean +-3 sigma of 16 samples | +-25 mV | -13.9 / +16.5 mV | tt |
| Logic bench failures, cases, unknown outputs after reset | 0, >= 6, 0 | 0, 31, 0 | tt (Icarus) |
| Setup and hold slack of the routed logic, 5 % derate | >= 0 ns | 0.193 / 0.113 ns | slow / fast (flow) |
| Violations left by the detailed router | 0 | 0 | flow |

The drawn core's own configuration judges the drawing:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 | 0 errors | |
| LVS against circuits/tx_drvcore.sp | match | match, 78 devices and 39 ports | |
| Kit device-generator instances in the drawing (drvcore_devices) | <= 150 | 78 (48 in the group cells, 12 terminations, 7 OTA devices, 11 capacitors) | |
| Return loss of the extracted core alone, 200 fF pads, data | >= 10 dB | 11.68 dB | ff_cold temp=105 |
| Area | | 30322 um2 (211.3 by 143.5 um) | |

The project's own rows from the plan:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DCC range from code 64, each way (clock bench) | >= 90 ps | 118.9 ps | ss_hot |
| DCC largest step (clock bench) | <= 3 ps | 5.20 ps at ss_cold, **unmet**; 2.17 to 2.24 ps at the other corners | ss_cold |
| DCC restore margin, 55 % clock, codes 0, 64 and 127 | >= 100 ps | 297.5 ps | ss_hot |
| DCC even-odd difference at code 64, 50 % clock | +-20 ps | -7.2 / +12.6 ps | ff_cold / ss_hot |
| DCC balance codes for 40, 45, 50 and 55 % clocks, tt and ss_cold | 8 to 119 | 28 to 102 for 45 to 55 %; none for 40 % (code 0 reads +14.2 ps), **unmet** | tt |
| DCC range under mismatch, 8 samples at tt | >= 90 ps | 121.5 ps | tt sample 6 |
| DCC step at the top-bit carries under mismatch, 8 samples at tt | 0 to 3 ps | 0.11 to 4.76 ps, **unmet** in 3 samples | tt sample 5 |
| Serializer setup at codes 0, calibrated and 127 | >= 0.15 ns | 0.159 ns | ss_hot |
| Serializer hold at codes 0, calibrated and 127 | >= 0.15 ns | 0.198 ns | ff_cold |
| Serializer bits out of place at codes 0, calibrated and 127 | 0 | 0 | every corner |
| clk1500 periods lost over 24 code steps across 31/32, 63/64 and 95/96 with 150 ps of bit skew | 0 | 0 | every corner |
| clk187 period from reset with bias_en low, codes 64, 0 and 127 | 5.2 to 5.5 ns | 5.334 to 5.338 ns | every corner |
| CM window errors, vcmref from tx_bias | 0 | 0 | every corner |
| On-die pad capacitance, either pad, data and idle | <= 900 fF | 1030.4 fF, **unmet**, three attempts recorded and the group cells measured (1058.8 fF before) | ff_cold temp=105 |
| Statistical eye width at 1e-12, short channel with its own preset (model) | >= 0.25 UI | 0.850 UI | ss_hot |
| Errors of PRBS7, idle and back, 1010, PRBS15 and mission data in one deck, logic under d_cosim, long channel | 0 | 0 of 136, 128, 45, 109 and 97 bits | tt |
| CM window errors and CM departure through idle | 0, <= 50 mV | 0 of 6, 3.52 mV | tt |
| PRBS7 over the short channel, errors, eye height and width | 0, >= 80 mV, >= 0.5 UI | 0 of 139 bits, 779.1 mV, 0.981 UI | tt |
| Short channel model agreement, height and width | <= 20 % | 0.4 %, 0.2 % | tt |

Outside CI, `make modes-corners MODES_CORNERS="ss_hot ss_cold ff_cold"`
ran the modes bench on the benches and circuits of commit 614e4b2 (the
group-cell core and the 128-code corrector): every mode row was met at
every corner, with 0 errors in every mode and on the short channel, and
the short channel's model within 0.5 % in height and 0.9 % in width
(datasheet section 7).

The routed logic has 1248 cells (13141 um2, 52 % utilisation, flow bench of
the run of 3e78fcd, with the code ports budgeted for the corrector's code
register). OpenSTA estimates 4.35 mW at the fast corner with its
default switching activity,
against the 2 mW that the plan gives the logic stage; no workload has been
simulated on it.

The drawn core is eight group cells, one for each of main A and B, the post
ladder 1, 2, 4 and 8 and the pre ladder 1 and 2. Each is six multi-finger
devices (source, two PMOS switches, two NMOS switches, sink) whose source
and sink nodes stay inside the cell, so tap weights are finger ratios of one
device and the drawing holds 78 kit devices against the specification's 150.
Magic extracts every finger as a device, so the project's extraction joins
the fingers of each drawn device into one multi-finger device before any
bench simulates it; each group then draws one mismatch sample for its whole
area, as the kit's models do, and a deck holds 53 MOSFETs of the core
instead of 427. With the predrivers resized for the shorter gate lines the
lane at tt draws 44.5 mW (14.83 pJ/bit, 18.22 before the group cells). The high pad in data
carries 1030.4 fF at ff_cold and 105 C, lower than the unit-column
drawing's 1058.8 fF but still over the 900 fF of the plan, so
pad_capacitance stays open.

The duty-cycle corrector interpolates in each phase between the rising
edges of the two input clocks: the code current starts at the cell's own
edge and the rest of 687 units at the other clock's edge, so a code moves
the even-odd difference of clk1500 by about 2 T / N (1.9 ps), a current
ratio times the period, with no reference to settle. Each phase has two
interpolating nodes used on alternate periods, so every node is restored
more than a period before it is used again (design note 7.20): the least
restore margin with a 55 % clock is 297.5 ps (ss_hot), the even-odd difference at
code 64 with a 50 % clock lies within -7.2 to +12.6 ps at every corner, and the
45 % bench clock balances between codes 20 and 37 instead of 15 to 53. One
reviewer with no part in it ran the corrector before it was integrated
(design review section 11, findings 71 to 79). Three rows of the
corrector stay open: the largest step at ss_cold (5.20 ps, at the top of
the range, where the last codes still settle in the bench's window), a
40 % input clock, which does not balance inside the range at tt and
ss_cold, and the 63/64 step under the kit's mismatch at tt (4.76 ps in the
worst of 8 samples); the attempts on them are recorded in doc/attempts and
none was kept. The tap generator's registers now clock on rising edges only
and pre, post and main leave it together (design notes 5.9 and 5.10), so
the serializer keeps its margins and its bit order at codes 0, calibrated
and 127 at every corner, with clk1500 even-odd differences from -79 to +259 ps.
The four planted faults (CM OTA inputs swapped,
post segments fed uninverted data, calibration with one detector order, a
termination unit drawn at the wrong length) fail the cm_loop_margin,
model_eye_width, logic_failures and lvs checks, as they must. Every open
item is listed in signoff/pending.

## Release

`signoff run --release` was run on both configurations of a clean clone of
commit 21ac556 on 2026-12-22 (HOME empty), in the clone of its own CI run
(34.7 minutes and 199.3 CPU minutes, SIGNOFF OPEN and PASS). signoff/drvcore.toml printed SIGNOFF PASS
(lock, pex, lvs, spec, drc and faults passed) in 33 seconds, beside that CI
run. signoff/dipdrive.toml took 35.5 minutes and 214.7 CPU minutes, with
`make crossed` beside it for its first 23 minutes, and printed:

```
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         63 of 67 items passed, 1817 s
        fail dcc_step: 5.197 ps (at most 3) at ss_cold; 4 values from 2.169 to 5.197, 1 outside [open: ...]
        fail dcc_match_step_max: 4.764 ps (at most 3) at tt sample 5; 8 values from 2.181 to 4.764, 3 outside [open: ...]
        fail dcc_balance_code_min: 0 code (at least 8) at tt; 2 values from 0 to 0, 2 outside [open: ...]
        fail pad_capacitance: 1030.43 fF (at most 900) at ff_cold temp=105; 8 values from 659.33 to 1030.4, 3 outside [open: ...]
PASS  faults       3 of 3 items passed, 313 s
SIGNOFF FAIL dipdrive (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

(the N/A lines and notes are left out here; the bracketed reasons are the
rows of signoff/pending). Four rows stop the release:

| Row | Value | Reason |
|---|---|---|
| dcc_step | 5.20 ps between codes 125 and 126 at ss_cold, against 3 ps | the top codes at ss_cold still settle in the clock bench's window (design review findings 78 and 79); three attempts are recorded (doc/attempts/dcc_step_7.txt to _9.txt) but the row is not shown out of reach |
| dcc_match_step_max | 4.76 ps at 63/64 in one of 8 mismatch samples at tt, against 3 ps | the binary DAC of 1 by 1 um units; thermometer-coded top bits and larger units were tried in three recorded attempts and broke other rows (doc/attempts/dcc_match_step_max_1.txt to _3.txt) |
| dcc_balance_code_min | a 40 % clock has no balance inside the range at tt and ss_cold | the late current, left on the node in use until the other clock falls, takes over faster in the phase with the shorter half period, so a duty error passes more strongly than the equation gives (design note 7.22); N = 539 gave codes 9 and 7, and a late dump at the node's crossing met the row and broke the lane's calibration at three corners, and a settled form of it met the row and the lane but was not integrated (doc/attempts/dcc_balance_code_min_1.txt to _4.txt) |
| pad_capacitance | 1030.4 fF at ff_cold and 105 C, against 900 fF | recorded as out of reach after three attempts (doc/attempts/pad_capacitance_*.txt), which the specification allows at a release |

Only SIGNOFF PASS is signed off, so the slice is not released.

## Getting started

Two commands set everything up on a fresh machine with the tools below:

    make lane     # training and the lane at the typical corner, about 11 minutes, eye plot in build/lane_eye_tt.png
    make test     # pytest, then signoff run on every configuration, then the open items

`make test` is what CI runs (`.ci/run`). In the clean-clone run of
054404e, with ../shared beside it and nothing else on the machine,
`/usr/bin/time -v bash .ci/run` with an empty HOME gave 27.5 minutes of
wall time and 182.9 CPU minutes (10787 s user, 184 s system) on 8 cores:
349 pytest cases, signoff/dipdrive.toml's spec items in 22.3 minutes and
its three planted faults in 4.4, and signoff/drvcore.toml in under one; it
ended SIGNOFF OPEN (63 of 67 spec items, every failure on the list of open
items) and SIGNOFF PASS. Its circuits and benches are those of 3fff3f0, whose
clean-clone run (34.6 minutes and 205.7 CPU minutes) had a design round's
ngspice runs beside it. No bench reads another's runs and no store of runs
is written. The wall time is within the 35 minutes kept for CI and the
project's aim of 30, but the CPU misses the aim of 150 CPU minutes: the
two-node corrector's clock decks run each code for 5.75 ns instead of
4.25 ns and its rows add two decks (design note 16.23). The open item
ci:signoff_time keeps the figures. Each bench's share in that run, in
minutes of run time over all its corners, samples and temperatures (from
the first to the last file of each run folder; each deck is one ngspice
process with one thread, and runs beside each other stretch each other's
run time):

| Bench | Run minutes | What takes the time |
|---|---|---|
| lane | 51.9 | four transistor lanes of 256 compared UI, each with its own pulse runs, PRBS9 run, plant (coarse codes 64, 88, 40, 16 and 0) and 16 detector samples for the training |
| clock | 29.2 | at most 50 of the 128 codes, 24 carry steps with 150 ps of bit skew, the 55 % restore runs at three codes and the 50 % offset run, at four corners |
| modes | 19.3 | at tt, its own training, then the long-channel deck and the short one side by side |
| serializer | 17.6 | codes 0, calibrated and 127 at four corners, with the calibration search |
| driver | 12.2 | eight transient runs: two temperatures at each corner |
| dcc_match | 11.7 | the corrector's range ends and top-bit carries in eight mismatch samples at tt |
| model | 9.5 | its own pulse runs, the tap search, and a PRBS9 run and edge fit for each channel |
| startup | 4.9 | codes 64, 0 and 127 from reset at four corners |
| flow | 3.8 | the logic through the stock OpenROAD flow |
| dcc_duty | 2.4 | balance searches for 40, 45, 50 and 55 % clocks at tt and ss_cold |
| driver_match | 2.2 | the driver's post-code sweep alone (benches/driver_match.sp) with eight mismatch samples at tt |
| logic, dcc, driver_ac, window | 4.2 | the cocotb cases, sixteen detector samples, AC analyses at four corners and both temperatures, the window checks |

The clean-clone run of c89f02b, made the same way, whose model bench runs
its two PRBS decks one after the other to lower the memory peak (design
note 15.15), took 30.4 minutes and 193.3 CPU minutes (11489 s user, 111 s
system): 350 pytest cases, SIGNOFF OPEN with the same 63 of 67 spec items,
faults 3 of 3, and SIGNOFF PASS. Against the clean-clone run of da8b2a4,
which differs only in running those decks side by side (28.2 minutes,
193.8 CPU minutes), the spec items took the same 23.5 minutes, the planted
faults 6.2 minutes instead of 3.9, and the memory in use, read every 2 s,
peaked at 15.0 GB of 23.5 GB instead of 17.7 GB. Two later clean-clone
runs with the same benches gave the same verdicts in 28.0 minutes and
180.6 CPU minutes (10fad1f) and in 33.6 minutes and 216.3 CPU minutes
(ada1bfd, 12844 s user and 132 s system), the spread of one run on this
machine.

After the list of open items, `make test` repeats the failing lines of
open rows, then the last lines of each project command's log that holds a
Python traceback, then each sign-off's other failing lines and its verdict,
so the tail of a CI log names what failed (design note 15.15). The Python
packages are pinned in requirements.txt to the set of that run.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the driver core into build/layout/tx_drvcore.gds and extracts it into build/layout/tx_drvcore.spice, the fingers of each device joined |
| `make layout-plot` | renders doc/plots/drvcore_layout.png from the drawing |
| `make model` | the model bench at tt, with the statistical eye and bathtub plots |
| `make training-plot` | the logic's calibration trace on the plant of the tt lane run of `make lane` (doc/plots/training_tt.png) |
| `make logic` | the logic bench |
| `make flow` | the logic through the stock OpenROAD flow, outside signoff |
| `make modes-corners` | the modes bench at every corner, side by side (15 to 18 minutes of run time a corner on commit 614e4b2) |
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
