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
with junction areas and estimated wire loads. The control logic is
synthesisable SystemVerilog, and a statistical link model in Python is built
at each corner from transistor block runs. The slice trains itself: the
logic calibrates the duty-cycle corrector on the model's plant, the model
picks the tap preset, and the transistor lane runs with both. The datasheet
is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 d16[15:0] ---------->+----------+ e,o 1.5 Gb/s +---------+ pre/main/post +---------+ 8 seg +-----------+ txp/txn +---------+   +----------+
 (logic, 187.5 MHz)   | tx_ser16 |------------->| tapgen  |-------------->| predrv  |------>| drvcore   |--pads-->| channel |-->| far end  |
                      | 3 stages |              |         |--+ main,mainb | x8      |       | CMFB, term|         | short / |   | 50R 200fF|
                      +----------+              +---------+  |            +---------+       +-----------+         | long    |   | decision |
                          ^ clk187/375/750           ^ clk1500 v                               ^ vbp, vcmref    +---------+   +----------+
                          |                          |     tx_dcd (RC, select, swap, StrongARM) <-- vcm
 ck_p/ck_n --> tx_clkbuf --> tx_dcc (code, ibias) --> tx_clkdist --> tx_div2 /2 /2 /2          tx_bias (iref, swing, bias_en)
```

## Results

The figures below come from one run of `signoff run signoff/dipdrive.toml`
on 2026-12-19 (verdict SIGNOFF OPEN, 21 minutes on 8 cores), on schematics
with junction areas and estimated wire loads at the four corners tt, ss_hot,
ss_cold and ff_cold. Each value is the worst over the corners, the driver
rows' two temperatures and the mismatch samples. No block is drawn yet.

| Row | Limit | Worst value | At |
|---|---|---|---|
| PRBS7 errors over the long channel, tt alone and every corner | 0 | 0 of 266 bits | every corner |
| Far-end eye height, pre 3 and post 15 | >= 80 mV | 125.3 mV | ss_cold |
| Far-end eye width | >= 0.5 UI | 0.737 UI | ss_cold |
| Eye height at tt (stretch) | >= 120 mV | 157.8 mV | tt |
| Even and odd UI difference at the pads | <= 15 ps | 43.8 ps, **unmet** (fixed DCC code, no calibration yet) | ss_cold |
| Energy | <= 24 pJ/bit | 12.08 pJ/bit | tt |
| Low-frequency swing, nominal and 8 mismatch samples | >= 0.6 Vppd | 0.743 Vppd | ff_cold, -40 C |
| De-emphasis at post code 0 | +-0.5 dB | -0.09 dB | ff_cold, 105 C |
| Largest de-emphasis | >= 6 dB | 7.25 dB | ff_cold, 105 C |
| Largest de-emphasis step, nominal and 8 mismatch samples | <= 1.0 dB | 0.761 dB | tt sample 4 |
| Idle differential | <= 10 mV | 0.076 mV | tt, 105 C |
| CM excursion, data to idle and back | <= 50 mV | 11.5 mV | ss_hot, 105 C |
| CM shift between data, 1010 and idle | <= 30 mV | 14.4 mV | ss_hot, 105 C |
| Return loss, 100 MHz to 1.5 GHz, data | >= 10 dB | 12.76 dB | ff_cold, 105 C |
| Return loss, 100 MHz to 1.5 GHz, idle | >= 10 dB | 14.71 dB | ff_cold, 105 C |
| Return loss at 1.5 GHz (stretch) | >= 14 dB | 12.86 dB, unmet | ff_cold |
| CM loop phase margin, pads, short and long channel | >= 45 deg | 82.2 deg | ff_cold, -40 C |
| Detector offset, mean +-3 sigma of 16 samples | +-25 mV | +13.4 / -12.7 mV | tt |
| Statistical eye width at 1e-12 (model) | >= 0.25 UI | not built yet | |
| Model against transistors, eye height and width | <= 20 % | not built yet | |
| Logic bench, reset test and flow slack | | not built yet | |

The project's own rows from the plan:

| Row | Limit | Worst value | At |
|---|---|---|---|
| DCC range from code 32, each way | >= 90 ps | 108.0 ps | ff_cold |
| DCC largest step | <= 3 ps | 14.8 ps, **unmet** | ss_cold |
| Serializer setup and hold, every hop | >= 0.15 ns | 0.157 / 0.198 ns | ss_hot / ff_cold |
| Serializer bits out of place | 0 | 0 | every corner |
| clk187 period from reset with bias_en low | 5.2 to 5.5 ns | 5.333 ns | every corner |

The planted fault (CM OTA inputs swapped) fails the swing row, as it must.
Every open item is listed in signoff/pending.

## Getting started

Two commands set everything up on a fresh machine with the tools below:

    make lane     # training and the lane at the typical corner, writes doc/plots/lane_eye_tt.png
    make test     # pytest, then signoff run on every configuration, then the open items

`make test` is what CI runs (`.ci/run`). `make model` runs the model bench at
tt and writes the statistical eye and bathtub plots, `make logic` runs the
logic bench, and `make trials` runs the lane on the two trial copies of the
detector in tests/trials. `make lane-behavioural` runs the lane on the
behavioural stand-ins of benches/lane_behavioural.sp with fixed registers, and
`python3 benches/lane.py lane --fixed --behavioural tx_dcc,...` swaps any set
of blocks.

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | every simulation |
| SKY130 kit under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) and the standard cells of the bench's stand-in logic |
| Icarus Verilog 13 | the logic bench and the calibration runs of the model and lane benches |
| Python 3 with NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb | channels, model, measurements, the logic bench and tests (installed by `make venv` from PyPI) |

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the list of open items in
[signoff/pending](signoff/pending), which CI prints after each run.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, plus the parents tx_ser16 and tx_lane |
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
