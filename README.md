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
with junction areas and estimated wire loads. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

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

RESULTS_TABLE

## Getting started

Two commands set everything up on a fresh machine with the tools below:

    make lane     # the lane at the typical corner; writes doc/plots/lane_eye_tt.png
    make test     # pytest, then signoff run on every configuration, then the open items

`make test` is what CI runs (`.ci/run`). The signoff run takes about half an
hour on 8 cores. `make lane-behavioural` runs the same lane on the behavioural
stand-ins of benches/lane_behavioural.sp, and `python3 benches/lane.py lane
--behavioural tx_dcc,...` swaps any set of blocks.

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | every simulation |
| SKY130 kit under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) and the standard cells of the bench's stand-in logic |
| Python 3 with NumPy, SciPy, scikit-rf, matplotlib and pytest | channels, measurements and tests (installed by `make venv` from PyPI) |

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the list of open items in
[signoff/pending](signoff/pending), which CI prints after each run.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, plus the parents tx_ser16 and tx_lane |
| benches/ | ngspice decks, the lane script and the behavioural stand-ins |
| channel/ | the scikit-rf channel builder and the SPICE it writes |
| model/ | the Python package of measurements and its pytest cases |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest cases of the channels; tests/cases and tests/fixtures for inputs |
| doc/ | datasheet, design review, design notes and plots |
| rtl/, tb/, flow/, layout/ | the logic, its bench, its flow and the drawn driver (not built yet) |
