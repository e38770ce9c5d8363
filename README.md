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
and simulated from its extraction in every bench that holds it. The control logic is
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
(`.ci/run`) on 2026-12-20, whose `signoff run signoff/dipdrive.toml` ended
SIGNOFF OPEN and `signoff run signoff/drvcore.toml` SIGNOFF PASS. The driver
core (tx_drvcore) is simulated from its extraction (capacitance only) in
every bench that holds it: the lane, model, driver, driver_ac and drvcore_ac
rows. Every other block is a schematic with junction areas and estimated wire
loads. Each value is the worst over the four corners tt, ss_hot, ss_cold and
ff_cold, the driver rows' two temperatures and the mismatch samples. The lane
at every corner ran on the DCC code that the logic found on that corner's
plant (51 at tt, 53 at ss_hot, 58 at ss_cold, 52 at ff_cold) and on the
model's preset of the long channel (pre 3, post 15, except pre 2 at ss_cold).

| Row | Limit | Worst value | At |
|---|---|---|---|
| PRBS7 errors over the long channel, tt alone and every corner | 0 | 0 of 255 bits | every corner |
| Far-end eye height, trained preset | >= 80 mV | 118.7 mV | ss_cold |
| Far-end eye width, trained preset | >= 0.5 UI | 0.726 UI | ss_hot |
| Eye height at tt (stretch) | >= 120 mV | 142.1 mV | tt |
| Even and odd UI difference at the pads, after calibration | <= 15 ps | 6.4 ps | ss_hot |
| Energy | <= 24 pJ/bit | 18.16 pJ/bit | tt |
| Model against transistors, eye height of the same bits | <= 20 % | 22.9 %, **unmet** | ss_cold |
| Model against transistors, eye width of the same bits | <= 20 % | 15.1 % | ss_hot |
| Statistical eye width at 1e-12 (model) | >= 0.25 UI | 0.657 UI | ss_cold |
| Low-frequency swing, nominal and 8 mismatch samples | >= 0.6 Vppd | 0.728 Vppd | ff_cold temp=-40 |
| De-emphasis at post code 0 | +-0.5 dB | -0.04 / +0.06 dB | ff_cold temp=105 / tt temp=-40 |
| Largest de-emphasis | >= 6 dB | 7.23 dB | ff_cold temp=105 |
| Largest de-emphasis step, nominal and 8 mismatch samples | <= 1.0 dB | 0.758 dB | tt temp=105 |
| Idle differential | <= 10 mV | 0.97 mV | ff_cold temp=105 |
| CM excursion, data to idle and back | <= 50 mV | 13.7 mV | ss_hot temp=-40 |
| CM shift between data, 1010 and idle | <= 30 mV | 16.1 mV | ss_hot temp=105 |
| Return loss, 100 MHz to 1.5 GHz, data | >= 10 dB | 10.89 dB | ff_cold temp=105 |
| Return loss, 100 MHz to 1.5 GHz, idle | >= 10 dB | 11.86 dB | ff_cold temp=105 |
| Return loss at 1.5 GHz (stretch) | >= 14 dB | 11.15 dB, **unmet** | ff_cold |
| CM loop phase margin, pads, short and long channel | >= 45 deg | 82.5 deg | ff_cold temp=-40 |
| Logic bench failures, cases, unknown outputs after reset | 0, >= 6, 0 | 0, 27, 0 | tt (Icarus) |

The drawn core's own configuration judges the drawing:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 | 0 errors | |
| LVS against circuits/tx_drvcore.sp | match | match, 59 devices after merging (348 drawn) | |
| Return loss of the extracted core alone, 200 fF pads, data | >= 10 dB | 10.91 dB | ff_cold temp=105 |
| Area | | 30322 um2 (211.3 by 143.5 um) | |

The project's own rows from the plan:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DCC range from code 32, each way (clock bench) | >= 90 ps | 108.0 ps | ff_cold |
| DCC largest step (clock bench) | <= 3 ps | 14.8 ps, **unmet** | ss_cold |
| Serializer setup and hold at the calibrated code | >= 0.15 ns | 0.154 / 0.197 ns | ss_hot / ff_cold |
| Serializer setup and hold at codes 0 and 63 | >= 0.15 ns | no edges at code 0 at ss_hot and ss_cold, 0.103 ns at code 0 at tt, 0.144 ns at code 63 at ss_hot, **unmet** | |
| Serializer bits out of place | 0 | 0 at the calibrated code and code 63, 672 at code 0 at ss_hot and ss_cold, **unmet** | |
| clk187 period from reset with bias_en low, codes 32, 0 and 63 | 5.2 to 5.5 ns | 5.333 ns | every corner |
| CM window errors, vcmref from tx_bias | 0 | 0 | every corner |

Drawing the core moved two figures out of their limits, both listed in
signoff/pending: the model's eye-height agreement at ss_cold (22.9 % against
20 %), and the plan's pad-capacitance budget (the high pad in data carries
1.19 pF on-die at ff_cold and 105 C against 0.9 pF). The four planted faults
(CM OTA inputs swapped, post segments fed uninverted data, calibration with
one detector order, a termination unit drawn at the wrong length) fail the
swing, model_eye_width, logic_failures and lvs checks, as they must. Every
open item is listed in signoff/pending, and the datasheet gives the figures
at each corner.

## Getting started

Two commands set everything up on a fresh machine with the tools below:

    make lane     # training and the lane at the typical corner, writes doc/plots/lane_eye_tt.png
    make test     # pytest, then signoff run on every configuration, then the open items

`make test` is what CI runs (`.ci/run`). Its signoff runs took 60.3 minutes
on 8 cores (57.5 for signoff/dipdrive.toml, of which 41.2 for the benches and
16.3 for the three planted faults, and 2.8 for signoff/drvcore.toml), and all
of `.ci/run` took 61 minutes and 365 CPU minutes. That is against the 30
minutes that the project aims at, and the open item signoff_time gives the
breakdown.
`make layout` draws the driver core into build/layout/tx_drvcore.gds, and
`make layout-plot` renders doc/plots/drvcore_layout.png from it. `make model` runs the model bench at tt and writes the statistical eye and
bathtub plots, `make logic` runs the logic bench, and `make trials` runs the lane on the two trial copies of the
detector in tests/trials. `make lane-behavioural` runs the lane on the
behavioural stand-ins of benches/lane_behavioural.sp with fixed registers, and
`python3 benches/lane.py lane --fixed --behavioural tx_dcc,...` swaps any set
of blocks.

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to its limit; for the drawn core also DRC, LVS and the extraction |
| ngspice 45 | every simulation |
| Magic 8.3 | draws tx_drvcore from the kit's device generators (`make layout`) |
| KLayout's Python module (`$PYTHON_EXE`) | the picture of the drawn core (`make layout-plot`) |
| SKY130 kit under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) and the standard cells of the bench's stand-in logic |
| Icarus Verilog 13 | the logic bench and the calibration runs of the model and lane benches |
| Python 3 with NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb | channels, model, measurements, the logic bench and tests (installed by `make venv` from PyPI) |

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the list of open items in
[signoff/pending](signoff/pending), which CI prints after each run.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, plus the parents tx_ser16, tx_output and tx_lane |
| benches/ | ngspice decks, the lane script and the behavioural stand-ins |
| channel/ | the scikit-rf channel builder and the SPICE it writes |
| rtl/ | the SystemVerilog control logic, one module a file |
| tb/ | the cocotb logic bench, its reset test and the calibration runner |
| model/ | the Python package (link model, statistical eye, DCC plant, measurements) and its pytest cases |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest cases, test inputs written here (tests/cases), planted faults (tests/faults) and trial copies (tests/trials) |
| doc/ | datasheet, design review, design notes and plots |

The logic's flow and the drawn driver will go in flow/ and layout/. Neither
is built yet.
