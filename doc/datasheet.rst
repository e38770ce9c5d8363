==========================================
dipdrive 3 Gb/s NRZ transmitter slice
==========================================

1. Description
==============

dipdrive is a 3 Gb/s NRZ current-mode transmitter slice in SKY130 at 1.8 V
(1.71 to 1.89 V, -40 to 105 C). Words of 16 bits at 187.5 MHz enter a 16:2
tree of CMOS latch muxes clocked by TSPC dividers. A tap generator makes the
pre-, main and post-cursor streams at 3 Gb/s, eight predrivers steer the
segments of a push-pull current-mode driver, and res_high_po terminations of
50 ohm a side match the pads to a doubly terminated 100 ohm channel. An OTA
loop holds the output common mode, Miller-compensated to the termination
centre. The 1.5 GHz half-rate input clock passes a duty-cycle corrector whose
StrongARM detector compares the averages of main and mainb.

A synthesisable control block on clk187 brings the slice up, checks the
common mode through the detector, calibrates the corrector and sends mission
data through a 32-to-16 gearbox, PRBS7, PRBS15, 1010 or idle. A statistical
link model, built at each corner from transistor block runs, picks the tap
preset for each channel, and the logic's calibration runs on the model's
duty-cycle plant. The transistor lane is signed off with the code and the
preset found that way.

The driver core (tx_drvcore) is drawn, and every figure that involves it
comes from its extraction (capacitance only, fingers joined, section 4.1). Every other block
is simulated from its schematic with junction areas and estimated wire
loads, and figures of the model say so.

The block diagram below shows the data path from the logic's word to the far
end, with the clock path and the detector underneath.

::

    word[31:0] --->+---------+ d16[15:0] +----------+ e,o 1.5 Gb/s +---------+ pre/main/post +---------+ 8 seg +-----------+ txp/txn +---------+   +----------+
    word_clk <-----| tx_ctrl |---------->| tx_ser16 |------------->| tapgen  |-------------->| predrv  |------>| drvcore   |--pads-->| channel |-->| far end  |
    reg bus <----->| (RTL)   |  codes    | 3 stages |              |         |--+ main,mainb | x8      |       | CMFB, term|         | short / |   | 50R 200fF|
                   +---------+---------->+----------+              +---------+  |            +---------+       +-----------+         | long    |   | decision |
                     ^  ^ clk187            ^ clk187/375/750           ^ clk1500 v                               ^ vbp, vcmref    +---------+   +----------+
                     |  +-- dcd_out --------|--------------------------|-- tx_dcd (RC, select, swap, StrongARM) <-- vcm
    ck_p/ck_n --> tx_clkbuf --> tx_dcc (code, ibias) --> tx_clkdist --> tx_div2 /2 /2 /2          tx_bias (iref, swing, bias_en)

2. Blocks and ports
===================

The slice is built from the leaf blocks below, one subcircuit a file in
circuits/. Every block has the supply pins vdd and vss last.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Function
     - Ports
   * - tx_clkbuf
     - restores complementary CMOS edges of the input clock
     - ck_p ck_n ckb_p ckb_n
   * - tx_dcc
     - current-starved duty-cycle corrector, 7-bit code through a register
       clocked by clk187, starving currents mirrored from ibias
     - ckb_p ckb_n code0..code6 clk187 ibias c15_p c15_n
   * - tx_clkdist
     - clk1500 buffers for the tap generator and the first divider
     - c15_p c15_n clk1500 clk1500b
   * - tx_div2
     - TSPC divide-by-2, buffered complementary outputs, no reset
     - clk q qb
   * - tx_latch
     - CMOS latch, transparent while clk is high
     - d clk clkb q
   * - tx_mux2
     - half-rate 2:1 latch mux, d0 out first
     - d0 d1 clk clkb q
   * - tx_tapgen
     - retiming registers and six matched final muxes
     - e o clk1500 clk1500b pre preb main mainb post postb
   * - tx_predrv
     - tap select, idle polarity and switch drive of one segment
       (parameter units)
     - main mainb tap tapb sel idle idlepol gp_l gp_r gn_l gn_r
   * - tx_drvcore
     - eight group cells of 52 unit currents, terminations, CM OTA and Miller capacitor
     - gpl0 gpr0 gnl0 gnr0 ... gpl7 gpr7 gnl7 gnr7 vbp vcmref vcm txp txn
   * - tx_bias
     - reference mirrors, swing scaling, DCC bias, common-mode reference
     - iref swing0 swing1 swing2 bias_en vbp ibias vcmref
   * - tx_dcd
     - RC averages, input select, swap, StrongARM and SR latch
     - main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out

The parents tx_ser16 (stages 1 to 3) and tx_lane (the slice) hold no devices
of their own. The ports of tx_lane are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Dir
     - Description
   * - d0..d15
     - in
     - word from the logic, launched on clk187 rising, bit 0 sent first
   * - clk187
     - out
     - word clock of the logic (187.5 MHz)
   * - ck_p, ck_n
     - in
     - 1.5 GHz complementary half-rate clock, CMOS levels
   * - iref
     - in
     - 100 uA reference current into the pin
   * - code0..code6
     - in
     - DCC code, 64 at reset. A higher code lengthens the high time of clk1500
   * - swing0..swing2
     - in
     - unit current 154 uA x (0.6 + 0.1 code), code 4 gives 8 mA in all
   * - bias_en
     - in
     - enables the driver sources and the CM loop. ibias and vcmref stay on
   * - idle
     - in
     - balanced idle: 26 units steer each way, the common mode is held
   * - post0..post3
     - in
     - post-cursor code. A set bit moves its 1, 2, 4 or 8 units to inverted post
   * - pre0, pre1
     - in
     - pre-cursor code. A set bit moves its 1 or 2 units to inverted pre
   * - dcd_sel0, dcd_sel1
     - in
     - detector inputs: 00 main and mainb, 01 vcm against vcmref + 75 mV,
       10 vcm against vcmref - 75 mV
   * - swap, strobe
     - in
     - detector input swap and decision clock (187.5 MHz or slower)
   * - dcd_out
     - out
     - detector decision, valid 1 ns after strobe rises
   * - txp, txn
     - out
     - pads, 200 fF each of pad and ESD capacitance outside the slice

3. Clocking and timing
======================

The dividers toggle on the rising edge of their input. Stages 1 and 2 sample
on the falling edge of their clock, half a period after the edge that moved
their inputs, and stage 3 samples on the rising edge of clk750. The tap
generator captures stage 3 a full clk1500 period after launch, and every
register inside it is a rising-edge flip-flop followed by three inverters,
so no register hop moves with the clk1500 duty cycle. pre, post and main
leave its final multiplexers within 5 ps of each other. A word
launched on clk187 rising shows its bit 0 on main 20 UI after the clk1500
edge that made that clk187 edge (6.1 ns at tt). The TSPC stages have no
reset, so the word framing is fixed only to within the divider phase, and a
receiver's PRBS checker aligns itself.

4. Driver
=========

The driver has 52 unit currents of 154 uA in eight groups. Each group is one
cell of six multi-finger devices: a PMOS source, lvt PMOS and NMOS switches
to each pad, and an NMOS sink whose gate the CM OTA drives. A unit is one
finger pair of the source and of the sink and one finger of each switch, so
tap weights are finger ratios of one device and every group is built from
the same finger.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Group
     - Units
     - Data
     - Idle
   * - main A, main B
     - 17, 17
     - main
     - A positive, B negative
   * - post ladder
     - 1, 2, 4, 8
     - main or inverted post
     - 8 and 1 positive, 4 and 2 negative
   * - pre ladder
     - 1, 2
     - main or inverted pre
     - negative

In idle exactly one PMOS and one NMOS switch is on in every group, so the
output impedance is that of the data state and the differential current
cancels to group mismatch. The common-mode reference vcmref is a
kit-resistor tap at 0.41 vdd, which leaves the sources and the sinks about
0.4 V each at 1.71 V. The Miller capacitor (5 pF, cap_mim_m3_1) runs from
the OTA output to vcm, which carries only the common mode.

The devices of one unit finger are listed below. A group of N units has
2N source and sink fingers and N fingers in each switch.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 26

   * - Device
     - Kit device
     - Finger width (um)
     - Length (um)
     - Fingers a unit, reason
   * - source
     - pfet_01v8
     - 6
     - 0.35
     - 2, 154 uA with 0.4 V across it at ss
   * - PMOS switch (each pad)
     - pfet_01v8_lvt
     - 4
     - 0.35
     - 1, about 0.37 V drop at ss
   * - NMOS switch (each pad)
     - nfet_01v8_lvt
     - 2
     - 0.15
     - 1, 0.12 V drop at ss
   * - sink
     - nfet_01v8_lvt
     - 3
     - 0.5
     - 2, keeps vng inside the OTA's range

The groups as drawn follow. Current is at the default swing code.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 20 15 15

   * - Group
     - Units
     - Source and sink fingers
     - Switch fingers (each)
     - Current (mA)
     - Cell width (um)
   * - main A, main B
     - 17
     - 34
     - 17
     - 2.62
     - 30.2
   * - post 8
     - 8
     - 16
     - 8
     - 1.23
     - 16.0
   * - post 4
     - 4
     - 8
     - 4
     - 0.62
     - 10.4
   * - post 2, pre 2
     - 2
     - 4
     - 2
     - 0.31
     - 7.9
   * - post 1, pre 1
     - 1
     - 2
     - 1
     - 0.15
     - 6.6

4.1 Drawn core
--------------

tx_drvcore is drawn by layout/tx_drvcore.tcl, a Magic script that places the
kit's device generators and wires them with plain paint, and ``make layout``
writes build/layout/tx_drvcore.gds. Every other block, the predrivers
included, stays schematic. The eight group cells stand side by side (main A,
post 8, post 4, post 2, post 1, pre 1, pre 2, main B) against the OTA end of
the array. From the bottom, the array holds the vss rail, the n gate tracks,
the sinks, the n switches, the pad buses, the p switches, the sources, the p
gate tracks and the vdd rail. In each cell the left switches (to txp) take
the left half of their rows and the right switches the right half.

Inside a group cell each device row carries a met2 strap for each of its two
diffusion nets, joined by via1 to metal 1 over the li strips. The source and
sink put their drains (sp, sn) on the inner strips, each shared by two
fingers, and every switch puts its pad on its odd strips, the fewer of the
two. The sp and sn nodes reach the switch rows on short met3 risers inside
the cell, so no track joins two groups. The pads leave each switch strap on
met3 risers to the met4 buses, and the supplies leave the source and sink
straps on met2 risers to the rails. The switch gates leave on met1 bars to a
side channel at each edge of the cell and rise on met2 to the group's met3
gate track, which runs to its port at the left edge. The l = 0.15 um NMOS
switches have their gate contacts on alternate sides, so their two bars join
in the side channel.

The twelve termination units sit under the pad buses at their port end,
txp and txn alternating. The CM OTA stands above them, each device in its own
guard ring and each input device in a well tied to the tail. The vbp
decoupling (seven 26.5 um units) lies over the vdd rail and the Miller
capacitor (four 25 um units) under the vss rail. The supply rails are met1 to
met4, 2.4 um wide, and the well and substrate tap rows between the device
rows are strapped in met1 and tied to their rails.

Magic extracts every finger as a device of its own. layout/extract.tcl runs
the same flat capacitance extraction that signoff runs, and layout/lump.py
joins the fingers of each drawn device into one multi-finger device (total
width, nf and the summed junction areas and perimeters), so each group draws
one mismatch sample for its whole area, as the kit's models do for one
device. signoff/drvcore.toml and signoff/dipdrive.toml name that netlist as
the project's extraction, and signoff matches it against the schematic
before any bench simulates it.

.. image:: plots/drvcore_layout.png

The drawing's figures are given below. DRC, LVS, area and the device count
come from ``signoff run signoff/drvcore.toml`` in the clean-clone run of
section 10, and the wiring figures from the core's extraction at the same
commit, summed over each net's capacitors.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Size
     - 211.3 um by 143.5 um, 30322 um2 (the array itself 119.9 um by 85.9 um)
   * - Devices (kit device-generator instances, drvcore_devices)
     - 78: 48 in the eight group cells, 12 terminations, 7 in the OTA, 11 capacitors (specification: at most 150); the extraction as simulated holds the same 78
   * - DRC (KLayout deck and Magic full rules)
     - 0 errors
   * - LVS (Magic extraction, netgen)
     - match, 78 devices and 39 ports
   * - Extraction
     - capacitance only, 2809 fF of wiring
   * - Wiring on each pad
     - 116.9 fF (txp), 121.2 fF (txn), 25.1 fF of it between them
   * - Wiring on the source and sink nodes
     - 213.5 fF (all eight sp), 127.6 fF (all eight sn)
   * - Wiring on the gate lines
     - 13.9 to 31.7 fF on the main lines, 17.8 to 20.4 fF on the one-unit lines

Each predriver sizes its output gates for its segment's line capacitance
from the extraction (gp_wire and gn_wire in circuits/tx_output.sp), and its
two buffers for those gates, so that every segment keeps the edge rates of
the one-unit cell (design note 13.9). With the groups packed, the main lines
carry 14 to 32 fF instead of the 73 to 113 fF of the unit-column drawing.

The ports are labelled on metal in the top cell: the 32 gate lines on met3
at the left edge, txp and txn on met4 and vcm on met1 at the right end of
the buses, vcmref on met3 at the OTA, vbp on its met1 bar, and vdd and vss
on their rails at the left edge.

Each pad's on-die capacitance at 100 MHz on the extracted core is listed
below, from the drvcore_ac runs of the clean-clone run of section 10 (the
core alone, 200 fF pads, gates held by kit inverters). The ss corners give the
same figures at the same temperature. The budget of the plan is 0.9 pF
on-die a pad, 1.1 pF with the pad, and the high pad in data exceeds it at
105 C at tt and at both temperatures at ff_cold. The devices alone
(``driver_ac --schematic`` at ff_cold) give 836.6 fF there, of which about
565 fF is the channel of the on PMOS switches (design review finding 49), so
the wiring would have to stay within 63 fF, where it adds about 200 fF:
116.9 fF on txp's own buses, risers and straps, and the rest on the sp nodes
that the on switches hang on the high pad. pad_capacitance stays open after three recorded
attempts (doc/attempts, design notes 13.10 to 13.12), and the group cells'
figure is recorded beside them (doc/attempts/pad_capacitance_4.txt).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Data, txp high (fF)
     - Data, txn low (fF)
     - Idle, txp / txn (fF)
     - Return loss, data (dB)
   * - tt -40 C
     - 751
     - 654
     - 521 / 525
     - 12.90
   * - tt 105 C
     - 964
     - 655
     - 626 / 631
     - 12.09
   * - ss -40 C
     - 583
     - 663
     - 462 / 466
     - 13.49
   * - ss 105 C
     - 816
     - 669
     - 554 / 559
     - 12.61
   * - ff_cold -40 C
     - 912
     - 636
     - 589 / 594
     - 11.91
   * - ff_cold 105 C
     - 1038
     - 634
     - 698 / 704
     - 11.68

The unit-column drawing gave 1067 fF and 11.51 dB at ff_cold and 105 C in
the same bench, and the first drawing, with group tracks on the source and
sink nodes, 1186 fF and 10.91 dB.

5. Duty-cycle correction and common-mode check
==============================================

The corrector interpolates in each phase between the rising edges of the
two input clocks. From the rising edge of its own clock (A) an interpolating
node, precharged to VDD, is discharged by the code current alone: the code's
units of 0.8 uA from a 7-bit binary DAC and one unit that is always on. At
the rising edge of the other clock (B) 559 fixed units and the rest of the
DAC join it, so after B the node carries N = 687 units at every code, and
it crosses the sense point at::

    t_x = t_B + (C dV - (code + 1) u t_B) / (N u)

where t_B is the time from A to B. A code moves the cell's edge by t_B / N.
The p cell's pulse sets and the n cell's pulse resets an output latch, and
the two cells' t_B add up to the clock period T, so a code moves the
even-odd difference of clk1500 by about 2 T / N (1.9 ps), a current ratio
times the period, with no reference to settle. A higher code lengthens the
high time of c15_p.

Each cell has two interpolating nodes (xa and xb, each a 5.5 by 5.5 um MIM
and its switches, enables, sense latch and precharge) that are used on
alternate periods. A select latch flips when the late current of the node
in use starts, half a period before the next own edge, so a node crosses,
is sensed and then has more than a whole period to be restored before it is
used again. The DAC, its cascodes and dumps are shared. vbn runs from
160 uA into 200 units and vcas sits on about 1.5 pF, so the bias settles
within 20 ns of the operating point and carries a few mV of clock ripple.
The forms before this one are described in design notes 7.9 to 7.19, this
one in notes 7.20 and 7.21.

The clock bench gives the range, step, restore margin and offset below at
each corner, the range and step with a 45 % 1.5 GHz input clock, the
restore margin with a 55 % clock at codes 0, 64 and 127, and the offset at
code 64 with a 50 % clock, with the lane's calibrated code (release run on a clean clone of commit 21ac556).

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - Range low (ps)
     - Range high (ps)
     - Largest step (ps)
     - Restore margin, 55 % (ps)
     - Even-odd at code 64, 50 % (ps)
     - Even-odd at code 64, 45 % (ps)
     - Zero even-odd at code, 45 %
     - Lane's code
   * - tt
     - 127.46
     - 123.99
     - 2.17
     - 456.5
     - +1.8
     - +71.2
     - 28
     - 28
   * - ss_hot
     - 121.86
     - 118.92
     - 2.24
     - 297.5
     - +12.6
     - +85.8
     - 20
     - 25
   * - ss_cold
     - 139.34
     - 149.74
     - 5.20
     - 311.0
     - -3.0
     - +77.1
     - 29
     - 25
   * - ff_cold
     - 132.58
     - 124.25
     - 2.17
     - 561.9
     - -7.2
     - +56.6
     - 37
     - 32

The limits are 90 ps each way from code 64, 3 ps a step, 100 ps of restore
margin and +-20 ps of offset. The step misses 3 ps at ss_cold at the top of
the range, where the last codes are still settling in the bench's window.
No clk1500 period is lost when the code steps across 31/32, 63/64 and
95/96 with 150 ps of skew between its bits, at any corner.

The duty deck finds the balance code for input clocks of 40, 45, 50 and
55 % at tt and ss_cold (same run). The limit is codes 8 to 119.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 40 %
     - 45 %
     - 50 %
     - 55 %
   * - tt
     - none (code 0 reads +14.2 ps)
     - 28
     - 63
     - 98
   * - ss_cold
     - none (code 0 reads +9.9 ps)
     - 29
     - 65
     - 102

A 40 % clock moves the even-odd difference at code 64 by about 140 ps
from 50 %, more than the input's own 133 ps, where the equation gives
108 ps: the late current stays on the node in use until the other clock
falls and takes over faster in the phase with the shorter half period
(design note 7.22). The row stays open after four recorded attempts
(doc/attempts/dcc_balance_code_min_1.txt to _4.txt): N = 539 brought the
40 % clock to codes 9 and 7, and a late dump at the node's crossing to 12
and 61, but that dump left the lane's calibration sweep unsettled at
ss_hot and ss_cold. A settled form of it met the window and the lane in
the fourth attempt and is not integrated.

Under the kit's mismatch at tt (8 samples) the range is at least 125.4 ps
low and 121.5 ps high, and the step at the top-bit carries lies from 0.11
to 4.76 ps, over the 3 ps limit in three samples at 63/64.

The code reaches the steering pairs through a register inside tx_dcc, seven
latches transparent while clk187 is low and holding while it is high. The
logic changes the code after the clk187 rising edge and must settle it
before the falling edge (flow/tx_ctrl.sdc gives the code ports 40 % of the
period), so every bit moves from the one falling edge. The pairs hand over
within 19 ps at tt and 26 to 27 ps at the other corners, against 62 to
70 ps through the line buffers alone, and a code step across a carry with
150 ps of skew between its bits loses no clk1500 period (design note 7.17).
Each latch is an input inverter, a transmission gate and a clocked feedback
gate in front of the existing line buffers, 50 MOSFETs in all.
During calibration the logic sends 1010 with the driver in idle and the
detector compares the RC averages of main and mainb (poles at 7 ns and
143 ns). The code is stepped until the decision flips in each input order,
and the mean of the two flip codes is set, which cancels the detector offset
to half a step. The same detector compares vcm with vcmref +-75 mV for the
sequencer's common-mode check.

The window taps sit one ladder unit above and below vcmref on a ladder
centred on vcmref, and the window comparison uses an lvt PMOS input pair,
which keeps its gate drive at vcmref near 0.70 V at ss and -40 C. With the
strobe as tx_detect drives it, high for two clk187 cycles after each
settling wait, the measured trip points lie within -81.4 and +79.1 mV of
vcmref at every corner (window bench). A strobe that runs continuously at
187.5 MHz charges the tap ladder and moves the lower trip point below this
range.

6. Control logic
================

The logic is synthesisable SystemVerilog in rtl/, one module a file, in one
clock domain on clk187 with an asynchronous active-low reset (rst_n). Every
output is driven from reset, and the DCC code resets to 64, so clk187 runs
from reset with bias_en low.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - tx_ctrl
     - top level, host port and the ports to the analog blocks
   * - tx_regs
     - register block
   * - tx_sequencer
     - bias wait, common-mode check, calibration, data, each wait with a time-out
   * - tx_detect
     - settling wait, strobe and sampling of dcd_out for the sequencer and the search
   * - tx_dcc_cal
     - duty-cycle search in both detector input orders
   * - tx_prbs
     - PRBS7 (x^7 + x^6 + 1) and PRBS15 (x^15 + x^14 + 1), 16 bits a cycle
   * - tx_pattern
     - mission data through the 32-to-16 gearbox, PRBS7, PRBS15, 1010 and idle

6.1 Registers
-------------

The host port is a synchronous bus on clk187 (addr[3:0], wdata[7:0], we,
rdata[7:0]). Read data appear one cycle after the address.

.. list-table::
   :header-rows: 1
   :widths: 8 36 10 12 10

   * - Address
     - Field
     - Bits
     - Reset
     - Access
   * - 0x0
     - mode: 0 mission, 1 PRBS7, 2 PRBS15, 3 1010, 4 to 7 idle
     - 2:0
     - 0
     - RW
   * - 0x1
     - post code, pre code
     - 3:0, 5:4
     - 0, 0
     - RW
   * - 0x2
     - swing
     - 2:0
     - 4
     - RW
   * - 0x3
     - DCC code (start of the search, or the forced code), override (skip calibration)
     - 6:0, 7
     - 64, 0
     - RW
   * - 0x4
     - bias time-out (us)
     - 7:0
     - 20
     - RW
   * - 0x5
     - CM time-out (us)
     - 7:0
     - 20
     - RW
   * - 0x6
     - settling wait, units of 188 cycles (0 acts as 1)
     - 3:0
     - 2
     - RW
   * - 0x7
     - status: range flag (bit 0), CM time-out (1), bias time-out (2),
       calibration done (3), running (4)
     - 4:0
     - 0
     - RO
   * - 0x8, 0x9, 0xA
     - flip code of input order 0, of order 1, present DCC code
     - 6:0
     - 0, 0, 64
     - RO

6.2 Bring-up sequence
---------------------

After reset the sequencer enables the bias and holds the driver in idle. The
bias wait ends when the lower window check passes (vcm has come up), or at
the bias time-out. The common-mode check then needs four passing rounds in a
row, each of two decisions (dcd_sel 01 must read 0 and dcd_sel 10 must read
1), within the CM time-out. On either time-out the driver stays idle, the
status bit is set and the sequencer parks. Otherwise the calibration runs
and the sequencer enters data in the selected mode. Every decision is taken
at least one settling wait after 1010 starts and after every change of code,
select or swap.

6.3 Duty-cycle calibration
--------------------------

During calibration the pattern is 1010, the driver is idle and dcd_sel is 00.
With swap at 0 the code is stepped by one from the start code until dcd_out
changes, and the lower of the two codes on either side of the change is the
flip code of that order. The search is repeated with swap at 1, and the code
is set to (flip0 + flip1 + 1) / 2, rounded down. With swap at 0, dcd_out high
means that main's average is above mainb's, and the code is stepped down. A
search that reaches code 0 or 127 without a change stops there and sets the
range flag. The code then returns to flip0 when order 0 had flipped, or to
the code the search started from when order 0 ran out, and the sequencer
parks the driver in idle (running 0), as after a bias or CM time-out, so that
no data is sent from a range end. The outcomes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 26 14 26

   * - Outcome
     - Code
     - Range flag
     - Driver
   * - both orders flip
     - (flip0 + flip1 + 1) / 2
     - 0
     - data
   * - order 0 runs out
     - start code (64 after reset)
     - 1
     - parked in idle
   * - order 0 flips, order 1 runs out
     - flip0
     - 1
     - parked in idle
   * - range-out park, then override written
     - the register's code
     - 1
     - data

The host override leaves a range-out park: writing the DCC register with the
override bit set forces its code and starts data, with the flag kept. The
bias and CM time-out parks do not yield to the override, because the common
mode is not known to be good there.

The settling wait resets to 2.0 us because the detector's filter has a mean
delay of 319 ns at ss, res and cap high and -40 C (plant runs), so the wait
is 6.3 time constants.

6.4 Patterns
------------

Bit 0 of d16 is sent first. In mission mode word[15:0] is sent in the first
clk187 cycle of each word_clk period and word[31:16] in the second. word_clk
is a register toggling on clk187, so the word source and the gearbox share one
clock. PRBS7 and PRBS15 restart from their all-ones seed on entry. In the
first clk187 cycle after reset, mission mode sends 0x0000, the reset value
of the held upper half, before the first word.

6.5 Implementation
------------------

The logic is taken through the kit's stock OpenROAD flow for sky130hd by
flow/run.py (``make flow``, bench flow), with flow/config.mk and
flow/tx_ctrl.sdc. Synthesis reads the SystemVerilog through slang. The flow
repairs at two corners, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V
(the kit has no Liberty at 105 C for these cells), with a 5 % derate, a hold
margin of 0.10 ns and a setup margin of 0.05 ns. The port budgets below are
shares of the 5.333 ns period, counted from the mean clock arrival at the
registers.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Ports
     - Budget outside the logic
     - Reason
   * - addr, wdata, we, rst_n, rdata
     - 40 %
     - host block on the same clk187
   * - word_clk out, word in
     - 60 %, 50 %
     - the word source launches on word_clk
   * - d16
     - 60 %
     - stage 1 of the tree samples on the falling edge of clk187
   * - code
     - 60 %
     - tx_dcc's code register opens on the falling edge of clk187
   * - enables and other codes
     - 40 %
     - analog settings that settle for microseconds
   * - strobe out, dcd_out in
     - 70 %, 55 %
     - dcd_out is valid 1 ns after strobe, timed as a round trip

The routed logic's figures are listed below, from the flow bench of the
clean-clone run of section 10, which took 239 s of wall time and 296 CPU
seconds. Setup slack includes the reset's recovery checks, and hold slack its
removal checks.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack, 5 % derate (limit >= 0 ns)
     - 0.193 ns
     - 1.052 ns
   * - Hold slack, 5 % derate (limit >= 0 ns)
     - 0.290 ns
     - 0.113 ns
   * - Power, OpenSTA default activity
     - 2.98 mW
     - 4.35 mW
   * - Violations left by the detailed router (limit 0)
     - 0
     -
   * - Cells, without fill and tap cells
     - 1248
     -
   * - Cell area, utilisation
     - 13141 um2, 52 % of the core
     -

The power is OpenSTA's estimate with its default switching activity, because
no workload has been simulated on the routed netlist. It is above the 2 mW
that the plan's power budget allows for the logic stage, and the real margin
against that budget is not known.

7. Modes
========

The mode register selects what the slice sends once the sequencer has
entered data. Every mode keeps the bias, the common-mode loop and the
termination as they are in mission data, so the line sees the same
impedance and the same common mode in each.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mode
     - Behaviour
   * - mission
     - word[15:0] then word[31:16] of each 32-bit word, bit 0 first, through the gearbox
   * - PRBS7
     - x^7 + x^6 + 1 from the all-ones seed, restarted on entry
   * - PRBS15
     - x^15 + x^14 + 1 from the all-ones seed, restarted on entry
   * - 1010
     - alternating bits, the pattern of the duty-cycle calibration
   * - idle
     - balanced idle: 26 units steer each way, the differential pad voltage is
       held near zero and the common mode stays on the loop

Each mode was run on the transistor lane, with tx_pattern and tx_prbs (the
product RTL, unchanged) driving the tree from inside ngspice through
d_cosim and Icarus. A wrapper in tb/cosim adds a word source that advances
on word_clk and reads tests/cases/mission_words.hex. clk187 from the
transistor divider reaches the logic through an adc_bridge, and d16 leaves
it through a dac_bridge into the kit buffers (sky130_fd_sc_hd__buf_2) that
drive the tree, so that each word reaches the tree about 0.9 ns after clk187
rises. The bench (benches/modes.py, bench modes) first trains as the lane
does, then runs two transient decks side by side with the code and presets
found, one over each channel, and compares the far-end decisions of each
segment with the bits that the logic sent. In the long-channel deck the
logic takes every pattern request from the deck in one transient. A pattern
change is judged from 25 ns after the request, once the new pattern has
crossed the tree and the channel, and the old pattern up to 19 ns after it.
The segments of the long-channel deck are listed below (times in ns).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Segment
     - Request
     - Judged
     - Least bits
   * - PRBS7 from reset
     - 0
     - 20.0 to 65.7
     - 128
   * - idle, window checks of both taps before and after
     - 56.2 to 66.2
     - 44.0 to 98.5 (strobes)
     - 6 decisions
   * - PRBS7 after the return from idle
     - 66.2
     - 81.2 to 124.2
     - 128
   * - 1010
     - 105.2
     - 130.2 to 145.5
     - 40
   * - PRBS15
     - 126.5
     - 151.5 to 188.2
     - 96
   * - mission data
     - 169.2
     - 194.2 to 226.9
     - 96

The short-channel deck runs PRBS7 with the short channel's preset. The
common mode is referred to its mean from 45.7 to 56.2 ns and judged from 56.2
to 124.2 ns. Both decks stop the transistor part one lossless channel delay
before their last judged bit and carry the pads to the far end in a linear
deck of the channel alone (design note 16.4).

The results at tt below come from the modes bench of the release run of
section 10 (commit 754b81f, the interpolating corrector), in which the logic
drove the tree through d_cosim. Those at ss_hot, ss_cold and ff_cold come
from ``make modes-corners MODES_CORNERS="ss_hot ss_cold ff_cold"`` on the
benches and circuits of commit 614e4b2 (the group-cell core and the ramp
corrector before it), which ran the three corners side by side in 13
minutes, 15.2 to 17.5 minutes of run time a corner; they were not run again
on the interpolating corrector. Every mode row was met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DCC code, long preset (pre, post), short preset
     - 53, (2, 15), (0, 0)
     - 60, (2, 15), (0, 0)
     - 63, (2, 15), (0, 0)
     - 70, (3, 15), (0, 0)
   * - PRBS7 errors from reset, long channel
     - 0 of 136 bits
     - 0 of 136 bits
     - 0 of 136 bits
     - 0 of 136 bits
   * - Errors after the return from idle
     - 0 of 128 bits
     - 0 of 128 bits
     - 0 of 128 bits
     - 0 of 128 bits
   * - 1010 errors
     - 0 of 45 bits
     - 0 of 45 bits
     - 0 of 45 bits
     - 0 of 45 bits
   * - PRBS15 errors
     - 0 of 109 bits
     - 0 of 109 bits
     - 0 of 109 bits
     - 0 of 109 bits
   * - Mission data errors
     - 0 of 97 bits
     - 0 of 97 bits
     - 0 of 97 bits
     - 0 of 97 bits
   * - Window decisions wrong, before idle and after return
     - 0 of 6
     - 0 of 6
     - 0 of 6
     - 0 of 6
   * - Largest CM departure through idle and after return
     - 3.79 mV
     - 2.80 mV
     - 3.34 mV
     - 3.45 mV
   * - PRBS7 errors, short channel
     - 0 of 139 bits
     - 0 of 139 bits
     - 0 of 139 bits
     - 0 of 139 bits
   * - Short channel eye height, transistors and model
     - 779.1 mV, 782.1 mV (0.4 %)
     - 818.4 mV, 814.7 mV (0.5 %)
     - 764.9 mV, 765.1 mV (0.0 %)
     - 707.4 mV, 711.1 mV (0.5 %)
   * - Short channel eye width, transistors and model
     - 0.981 UI, 0.983 UI (0.2 %)
     - 0.924 UI, 0.932 UI (0.9 %)
     - 0.932 UI, 0.935 UI (0.2 %)
     - 0.991 UI, 0.990 UI (0.2 %)

Each run compares a few hundred bits at most, which proves no low error rate.
The short channel's eye is flat-topped with two small reflections, and the eye
measurement decides such an eye in the middle of its widest opening (design
note 15.5). The model's short-channel eye now carries the short channel's own
edge corrections, fitted on PRBS9 at its preset (section 9.3), and follows the
short run's own bits. With the linear model and a periodic PRBS7, before
these, the widths at ss_hot and ss_cold differed by 10.3 % and 9.8 % (the
64-code corrector and the unit-column drawing, commits 9f3c14e and ea5457e).

.. image:: plots/short_eye_tt.png

The plot was drawn by benches/lane.py (measure_lane) from the short run's
waveform of the clean-clone run of commit d394f75, on the circuits before the
delayed tap streams, whose short-channel eye differs from the present one by
less than 4 mV in height (774.8 against 778.4 mV).

The lane bench of the locked PRBS7 rows keeps its stand-in words, PWL
sources through the same kit buffers, at every corner.

The idle run judges the common mode by its largest departure from its value
in data before idle, and the window checks by the decisions of tx_dcd with
dcd_sel on the upper tap (must read 0) and the lower tap (must read 1),
before idle and after the return. The same bench runs at every corner with
``make modes-corners``, outside CI; the corners other than tt were last run
on the corrector before the present one, as above.

8. Channels and far end
=======================

The channels are scikit-rf FR-4 microstrips (H 0.254 mm, er 4.5, tan d 0.02,
35 um copper, W 0.456 mm). The short channel is 40 mm. The long channel is a
100 mm launch trace, a connector of series 0.3 nH, shunt 0.6 pF and series
0.3 nH, and a host trace of 1806.6 mm that brings the loss to 14.0 dB at
1.5 GHz. Each trace is fitted with its delay taken out and written as SPICE
behind a lossless T line (channel/build.py). The far end is 50 ohm from each
side to a floating centre and 200 fF on each pad. No compliance with a
standard is claimed.

The loss of both channels below is plotted by ``channel/build.py --plot``.

.. image:: plots/channel_loss.png

9. Model
========

The model (model/dipdrive) is built at each corner from block simulations of
that corner, run by the model and lane benches.

9.1 Pulse responses
-------------------

A bench clock of 1.5 GHz (50 % duty, 50 ps edges, 50 ohm) drives tx_clkdist,
the dividers and tx_tapgen, whose e and o inputs carry a group of three ones
from stand-in registers. The tap generator's own final drivers then drive
main, post and pre into tx_output (the eight predrivers and the driver core,
with tx_bias), whose pads carry 200 fF into 50 ohm a side, with tx_dcd on main
and mainb. Three runs are made: pre and post codes 0 (52 units on main), post
code 15 (37 on main, 15 on post) and pre code 3 (49 on main, 3 on pre). They
are solved for the per-unit responses u_main, u_post and u_pre, each with the
one-UI shift that the tap generator gives it and with its sign as measured.
Each response is split into a rising and a falling step, and the model uses
their mean as the pulse, plus an edge term e(t), half their difference, at
every transition. A separate small-signal run gives the driver's output
impedance, fitted as a termination R_t in parallel with C_pad a side
(48.8 ohm and 947 fF at tt).

9.2 Far end
-----------

In the half circuit with Z0 = 50 ohm the pads were measured into a matched
load, so the source's Thevenin voltage is V_pad (Z_s + Z0) / Z0 with
Z_s = R_t || C_pad. Through the channel's ABCD matrix into the far-end load
Z_L = 50 ohm || 200 fF,

    V_far(f) = V_pad(f) (Z_s + Z0) / Z0 / (A + B / Z_L + Z_s (C + D / Z_L)).

The channel's matrix comes from the same scikit-rf networks that channel/build.py
fits for the lane. A preset (pre p, post q) gives the pulse

    p(t) = (52 - p - q) u_main(t) + q u_post(t) + p u_pre(t),

where u_post already lags and u_pre leads by one UI, and a bit sequence d_k
gives v(t) = sum_k (d_k - 1/2) p(t - kT) + sum_k (d_k - d_(k-1)) e(t - kT),
with e the edge term of the same preset.

9.3 Edge corrections
--------------------

The driver does not superpose its taps. After a single bit the post units
switch with main, and after a run main switches alone, so the pads cross at
different times (13.8 ps apart at ss_cold, design note 11.13). The model
therefore adds, at every bit boundary k, a correction c_m(t - kT) picked by
the boundary's class m, the four bits d(k-2) to d(k+1). The class says which
of main, post and pre switch there and whether a single bit or a run came
before, so that

    v(t) = sum_k (d_k - 1/2) p(t - kT) + sum_k c_m(k)(t - kT).

Each correction is four UI long. At one phase of the UI a sample sees the
classes of four boundaries, which span seven bits, and a sum of one function
of each class can only tell apart the products of those bits that lie within
four neighbours. The fit therefore solves for these 40 products a phase (the
identifiable terms, design note 11.18), by least squares on a PRBS run at the
pads at the channel's trained preset, through the real tap generator,
predrivers and extracted core. The run carries the first 96 bits of PRBS9
(x^9 + x^5 + 1), which hold every class at least four times, so the PRBS7 of
the lane, the modes bench and the agreement rows is never fitted. The bench
clock of that run gives even and odd boundaries different delays, so the fit
also solves for an even-odd part of the constant and single-bit terms. The
lane's own even-odd difference is set by its corrector code, so the model
leaves that part out everywhere except in the check of the fit against the
bench's own runs. Each channel is fitted at its own preset, and each
correction is taken through the far-end transfer of section 9.2 as the
pulses are.

The model and lane benches print the fit's own residual (fit_residual_mv,
short_fit_residual_mv), and the lane and modes benches the residual of the
lane's PRBS7 pads against the model driven by the same bits
(lane_pad_residual_mv, short_lane_pad_residual_mv), which the fit never saw.
The table below gives the figures of the runs named beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Residual at the pads, mV rms
     - tt
     - ss_cold
   * - PRBS9 fit, long channel preset (model bench)
     - 1.09
     - 1.34
   * - PRBS9 fit, short channel preset (model bench)
     - 1.46
     - 1.78
   * - PRBS7 of the pulse bench, fitted on PRBS9 (tests/cases)
     - 2.11
     - 2.45
   * - PRBS7 of the lane, fitted on PRBS9 (lane bench), pads into the channel
     - 12.12
     - 14.02

The model and lane bench figures come from the clean-clone run of section 10,
and the pulse bench's PRBS7 from
tests/cases/edge_runs_tt.json and edge_runs_ss_cold.json
(tests/cases/make_edge_runs.py on the header and netlist of those runs).
Fitted on PRBS9 and checked on PRBS7 of the same bench, or the other way
round, the model crosses within 1.61 ps of the transistors after a single
bit and after a run at both corners (model/tests/test_edges_held_out.py,
limit 3 ps). The check leaves out the first transition, which ends the run
of zeros from the operating point, and the last boundary of a run, which has
no next bit.

The lane's comparison drives the model with the lane's own bits from time
zero, start-up included, read as the sign of the lane's pads at mid-UI on the
grid of their crossings, and takes the model's eye in the lane's own frames
on the lane's sent bits (model/dipdrive/history.py). The modes bench does the
same for the short channel.

9.4 Statistical eye
-------------------

At each of 128 phases a UI, the far-end responses give the ISI distribution
as a forward product over the states d(k-1) d(k) d(k+1) of each boundary, so
that the eye uses the same class corrections as the waveform. Without
corrections this is the convolution of the cursors' two-point distributions. Gaussian
noise of 2 mV rms is added through the characteristic function, and random
jitter of 2 ps rms by convolving the BER along phase. The eye width is the
phase range whose BER at the best threshold is at most 1e-12, and the height is
taken at the best phase. The tap search evaluates every pre code 0 to 3 and
post code 0 to 15 for each channel and picks the widest eye, with widths
within 0.01 UI taken as equal and the taller eye winning.

A rate from the model is an estimate that assumes the noise and jitter above.
The transistor lane simulates 255 compared bits a corner, which proves no low
error rate.

9.5 Duty-cycle plant
--------------------

The plant comes from transistor runs of the corner. The clock path, the
dividers and the tap generator run with e high and o low, so main and mainb
carry 1010 into their real loads (tx_output in idle and tx_dcd). A coarse
sweep (codes 64, 88, 40, 16 and 0, eight periods after each jump) and three
codes around the detector's null, centred again on every code measured
until a pass adds none, give
the even-odd difference of main - mainb and the difference of the averages of
main and mainb. tx_dcd alone then decides at each of the fine codes in both
input orders, with its inputs replaying the measured edges and its filter
preset to the measured averages. In each order the plant fits a threshold and
a polarity to those decisions, and adds the detector offset with the same
sign in both orders, because the comparator's offset does not swap. The
offset is measured with the dcc bench's own deck (benches/dcc.sp) at the
plant's corner over 16 fixed mismatch seeds (1 to 16), and the plant keeps
its mean, sample sigma and both bounds, mean - 3 sigma and mean + 3 sigma. The filter is one pole of the slow corner's mean delay
(319 ns). Codes beyond 0 and 88 hold the values of those codes, so a search
that walks past 88 runs on to the range end. The logic's calibration runs on this plant in Icarus,
once at each bound of the offset, and the lane uses the code whose plant
skew is larger. The table below gives the offsets and codes of the plants
built by the lane bench at each corner in the release run of section 10
(commit 754b81f, with the interpolating corrector of section 5).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 22 16 18

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Bounds (mV)
     - Codes at both bounds
     - Plant skew at the code (ps)
   * - tt
     - 1.318
     - 5.061
     - -13.864, +16.501
     - 53, 53
     - -0.52
   * - ss_hot
     - 1.367
     - 5.270
     - -14.442, +17.177
     - 25, 25
     - -1.45
   * - ss_cold
     - 1.294
     - 3.925
     - -10.481, +13.069
     - 15, 15
     - -0.63
   * - ff_cold
     - 1.270
     - 5.259
     - -14.508, +17.047
     - 47, 48
     - +0.33, +2.48

10. Performance
===============

The figures below come from the release run (``signoff run --release``) of
both configurations on a clean clone of commit 754b81f on 2026-12-22. The
README's table of results, section 5 and the corner table come from the
later release run of 21ac556, in which the serializer rows are met at
codes 0 and 127 on the two-node corrector; this section's tables are not
redone from it. The dipdrive run of 754b81f ended SIGNOFF FAIL on the serializer rows at DCC code 127 and
pad_capacitance, all three on the list of open items, and its drvcore run
SIGNOFF PASS. The driver core is simulated from its
extraction (capacitance only, fingers joined) in the lane, modes, model,
driver, driver_match, driver_ac and drvcore_ac rows. Every other block is a schematic, the rows marked model
come from the model, and the flow rows from the routed logic. Each figure is
the worst over the four corners, the driver rows' two temperatures and the
mismatch samples. The lane at tt draws 44.6 mW from the IP supply
(14.87 pJ/bit).

.. list-table::
   :header-rows: 1
   :widths: 40 18 24 18

   * - Figure
     - Limit
     - Worst value
     - At
   * - PRBS7 errors over the long channel, tt alone and every corner
     - 0
     - 0 of 255 bits
     - every corner
   * - Far-end eye height, trained preset
     - >= 80 mV
     - 157.6 mV
     - ff_cold
   * - Far-end eye width, trained preset
     - >= 0.5 UI
     - 0.875 UI
     - ff_cold
   * - Eye height at tt (stretch)
     - >= 120 mV
     - 182.9 mV
     - tt
   * - Even and odd UI difference at the pads, after calibration
     - <= 15 ps
     - 4.08 ps
     - ss_hot
   * - Energy
     - <= 24 pJ/bit
     - 14.87 pJ/bit
     - tt
   * - Model against transistors, eye height of the same bits
     - <= 20 %
     - 7.5 %
     - ff_cold
   * - Model against transistors, eye width of the same bits
     - <= 20 %
     - 2.1 %
     - ss_hot
   * - Statistical eye width at 1e-12 (model)
     - >= 0.25 UI
     - 0.701 UI
     - ff_cold
   * - Low-frequency swing, nominal and 8 mismatch samples
     - >= 0.6 Vppd
     - 0.742 Vppd
     - ff_cold temp=-40
   * - De-emphasis at post code 0
     - +-0.5 dB
     - -0.11 / +0.02 dB
     - ff_cold temp=105 / ss_hot temp=105
   * - Largest de-emphasis
     - >= 6 dB
     - 7.20 dB
     - ff_cold temp=105
   * - Largest de-emphasis step, nominal and 8 mismatch samples
     - <= 1.0 dB
     - 0.766 dB
     - tt sample 2
   * - Idle differential
     - <= 10 mV
     - 0.53 mV
     - ff_cold temp=105
   * - CM excursion, data to idle and back
     - <= 50 mV
     - 9.4 mV
     - ss_hot temp=105
   * - CM shift between data, 1010 and idle
     - <= 30 mV
     - 15.6 mV
     - ss_hot temp=105
   * - Return loss, 100 MHz to 1.5 GHz, data
     - >= 10 dB
     - 11.67 dB
     - ff_cold temp=105
   * - Return loss, 100 MHz to 1.5 GHz, idle
     - >= 10 dB
     - 13.31 dB
     - ff_cold temp=105
   * - Return loss at 1.5 GHz (stretch)
     - >= 14 dB
     - 11.93 dB, unmet
     - ff_cold
   * - CM loop phase margin, pads, short and long channel
     - >= 45 deg
     - 82.4 deg
     - ff_cold temp=-40
   * - Logic bench failures, cases, unknown outputs after reset
     - 0, >= 6, 0
     - 0, 31, 0
     - tt (Icarus)
   * - Setup and hold slack of the routed logic, 5 % derate
     - >= 0 ns
     - 0.193 / 0.113 ns
     - slow / fast (flow)
   * - Violations left by the detailed router
     - 0
     - 0
     - flow

The drawn core's own configuration gives the rows below.

.. list-table::
   :header-rows: 1
   :widths: 40 18 24 18

   * - Figure
     - Limit
     - Worst value
     - At
   * - DRC, KLayout deck and Magic full rules
     - 0
     - 0 errors
     - 
   * - LVS against circuits/tx_drvcore.sp
     - match
     - match, 78 devices and 39 ports
     - 
   * - Kit device-generator instances in the drawing
     - <= 150
     - 78
     - 
   * - Return loss of the extracted core alone, 200 fF pads, data
     - >= 10 dB
     - 11.68 dB
     - ff_cold temp=105
   * - Area
     - 
     - 30322 um2 (211.3 by 143.5 um)
     - 

The project's own rows from the plan, from the same run, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 18 24 18

   * - Figure
     - Limit
     - Worst value
     - At
   * - DCC range from code 64, each way (clock bench)
     - >= 90 ps
     - 90.26 ps
     - ff_cold
   * - DCC largest step (clock bench)
     - <= 3 ps
     - 2.64 ps
     - ss_cold
   * - Serializer setup and hold at the calibrated code
     - >= 0.15 ns
     - 0.155 / 0.201 ns
     - ss_hot / ff_cold
   * - Serializer setup at codes 0 and 127
     - >= 0.15 ns
     - met at code 0 everywhere (least 0.157 ns at ss_hot) and at 127 at ff_cold (0.152 ns); 0.108, 0.096 and 0.103 ns at code 127 at tt, ss_hot and ss_cold, **unmet**
     -
   * - Serializer hold at codes 0 and 127
     - >= 0.15 ns
     - 0.200 ns
     - ff_cold
   * - Serializer bits out of place
     - 0
     - 0 at the calibrated code and at code 0 everywhere and at code 127 at tt and ff_cold; 334 and 329 at code 127 at ss_hot and ss_cold, **unmet**
     -
   * - clk1500 periods lost over 24 code steps across 31/32, 63/64 and 95/96 with 150 ps of bit skew
     - 0
     - 0
     - every corner
   * - clk187 period from reset with bias_en low, codes 64, 0 and 127
     - 5.2 to 5.5 ns
     - 5.332 to 5.334 ns
     - every corner
   * - CM window errors, vcmref from tx_bias
     - 0
     - 0
     - every corner
   * - On-die pad capacitance, either pad, data and idle
     - <= 900 fF
     - 1030.4 fF, unmet, three attempts recorded and the group cells measured
     - ff_cold temp=105
   * - Statistical eye width at 1e-12, short channel with its own preset (model)
     - >= 0.25 UI
     - 0.850 UI
     - ss_hot
   * - Errors of PRBS7, idle and back, 1010, PRBS15 and mission data in one deck, logic under d_cosim, long channel
     - 0
     - 0 of 136, 128, 45, 109 and 97 bits
     - tt
   * - CM window errors and CM departure through idle
     - 0, <= 50 mV
     - 0 of 6, 3.79 mV
     - tt
   * - PRBS7 over the short channel, errors, eye height and width
     - 0, >= 80 mV, >= 0.5 UI
     - 0 of 139 bits, 779.1 mV, 0.981 UI
     - tt
   * - Short channel model agreement, height and width
     - <= 20 %
     - 0.4 %, 0.2 %
     - tt

The lane at each corner ran on the DCC code that the logic found on that
corner's plant and on the model's preset of the long channel (pre 2, post 15,
and pre 3, post 15 at ff_cold). The model's short-channel preset is pre 0, post 0 at every
corner. Each lane compares 255 bits, which proves no low error rate. The
model error is that of the model's eye of exactly the lane's bits, from time
zero and without noise and jitter, against the transistor eye. The edge
corrections of that model were fitted on PRBS9 (section 9.3), so the lane's
PRBS7 is held out of the fit at every corner. The residual of the lane's pads
against the model's pads into the same channel was 10.8, 10.9, 11.5 and
10.5 mV rms at tt, ss_hot, ss_cold and ff_cold, against fit residuals of 1.09,
1.58, 1.34 and 1.27 mV (most of it the lane's 4 % lower swing, design note
11.20). The detector offset of each corner's plant and the logic's codes at
both of its bounds are those of section 9.5.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 12 10 18 14

   * - Corner
     - DCC code
     - Errors
     - Eye height
     - Eye width
     - UI difference
     - Model error, height / width
     - Model eye at 1e-12
   * - tt
     - 53
     - 0 of 255
     - 182.9 mV
     - 0.897 UI
     - 0.2 ps
     - 3.0 / 0.3 %
     - 0.723 UI
   * - ss_hot
     - 25
     - 0 of 255
     - 188.0 mV
     - 0.906 UI
     - 4.1 ps
     - 2.7 / 2.1 %
     - 0.758 UI
   * - ss_cold
     - 15
     - 0 of 255
     - 170.6 mV
     - 0.907 UI
     - 2.0 ps
     - 3.1 / 0.5 %
     - 0.741 UI
   * - ff_cold
     - 48
     - 0 of 255
     - 157.6 mV
     - 0.875 UI
     - 1.8 ps
     - 7.5 / 0.3 %
     - 0.701 UI

The table that follows gives every row of the configuration at each corner,
generated from the same run.

.. include:: corner_table.rst

The far-end eye at tt below was drawn by benches/lane.py (measure_lane) from
the waveform of a ``make lane`` run on 2026-12-21 of the circuits and benches
of commit c59f678, on the corrector before the present one at code 61. Its
eye (183.0 mV and 0.899 UI) differs from that of the run above at code 53
(182.9 mV and 0.897 UI) by less than the plot shows; the plot was not drawn
again. The statistical
eye and bathtub of the long channel at tt were written by ``make model`` on
the tree of commit f66fd87, whose edge corrections are fitted on PRBS9
(pre 2, post 15, 0.723 UI at 1e-12, as in the run above). The training trace is the logic's
calibration (tb/plot_training.py) on the tt plant of the release run above,
with the detector offset at its high bound, +16.5 mV, the same calibration as
that run's lane at that bound. The first strobes at code 64 are the
sequencer's window checks. The search then steps down from code 64 with swap
at 0 until the decision flips at code 49, searches up again with swap at 1
(flip code 56), and sets code 53.

.. image:: plots/lane_eye_tt.png

.. image:: plots/stateye_tt.png

.. image:: plots/bathtub_tt.png

.. image:: plots/training_tt.png

11. Verification
================

Every figure is judged by ``signoff run signoff/dipdrive.toml`` against the
locked limits of the specification and the project's own rows, at the corners
below. The drawn core is judged by ``signoff run signoff/drvcore.toml`` (DRC,
LVS, the rows drawn_return_loss and drawn_devices), and both configurations
simulate its extraction, with the fingers of each device joined, wherever
tx_drvcore is instantiated. Driver rows also run at -40 C and 105 C at every corner, and the
mismatch rows draw fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Corner
     - Process
     - Supply
     - Temperature, resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C, typical
   * - ss_hot
     - ss
     - 1.71 V
     - 105 C, high
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C, high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 C, low

11.1 Benches and planted faults
-------------------------------

The benches are plain ngspice decks in benches/, except the model and lane
benches, which are one Python script (benches/lane.py) that writes its own
decks around the corner's models and the listed cells, and the logic bench,
which runs the RTL in Icarus under cocotb.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - What it runs and prints
   * - model
     - the pulse runs (benches/pulse.py), the tap search of both channels and the
       PRBS9 run at the pads of each channel's preset that fits its edge model.
       Prints eye_width_ui and
       eye_height_mv of the long channel at 1e-12, the eyes of the short channel,
       the presets of both channels, the run-length delays and the fits'
       residuals. The pulse runs take
       their clock from the bench, so the model's eyes do not depend on the DCC code,
       and the model bench runs no plant
   * - lane
     - the same training with the plant runs (benches/dccplant.py), which include
       the dcc bench's deck over 16 mismatch seeds, and the logic's calibration
       on the plant at both bounds of the detector offset, which print the
       offset's mean, sigma and bounds, the DCC codes at both bounds and the one
       used, the range flag, the plant's skew at both codes, its range either way
       from code 64 where measured and its largest step;
       then the whole slice from bench clock and stand-in words
       to the pads, then the channel and far end alone driven by the pads' voltages,
       105.3 ns of PRBS7 at the far end, with the code and the preset found. Prints prbs_errors, prbs_bits, eye_height_mv, eye_width_ui,
       ui_skew_ps, energy_pj_per_bit, the model's eye of the same bits, the
       errors eye_height_error_pct and eye_width_error_pct and the residual of
       the lane's pads against the model
   * - modes
     - the same training with both channels, then one long-channel and one
       short-channel deck side by side with tx_pattern under d_cosim (section 7),
       at tt alone. Prints the errors and bits
       of each mode, the idle run's window errors and CM departure, and the short
       channel's errors, eye and model agreement
   * - flow
     - the logic through the stock OpenROAD flow (section 6.5), once. Prints
       setup_slack_ns, hold_slack_ns, route_violations, power_mw and cell_count
   * - logic
     - the cocotb cases around the plant (calibrations at three offsets from three
       start codes on two plants, a range that runs out and parks, a detector whose
       swap is tied, the override after a range-out, CM and bias time-outs, both
       PRBS orders, gearbox, registers, a reversed slope, an early strobe) and the
       reset test. Prints failures, cases and unknown_outputs
   * - driver
     - tx_bias, tx_drvcore and eight tx_predrv into matched pads and the long
       channel. Prints swing, de-emphasis over all post codes, idle differential, CM
       shift and excursion
   * - driver_ac
     - return loss in data and idle, pad capacitance of each state and the largest
       (cpad_max_ff), CM loop
       phase margin with pads alone, short and long channel, on one core in
       data and one in idle, with bench elements altered between analyses
   * - drvcore_ac
     - the core alone with 200 fF pads, its gate lines held by kit inverters in
       data and in idle. Prints rl_data_db (the drvcore row), rl_idle_db and the
       pad capacitance of each state
   * - driver_match
     - the driver deck's post-code sweep alone (benches/driver_match.sp) into
       the matched load, with 8 mismatch samples at tt. Prints swing_vppd and
       deemph_step_db for the rows swing_mismatch and deemphasis_step_mismatch
   * - drvcore_devices
     - the drawn core's GDS (benches/drvcore_devices.py), once. Prints count, the
       kit device-generator instances through the hierarchy (the drvcore row),
       and netlist_count, the kit devices of the netlist that signoff simulates
   * - dcc
     - detector offset in one input order by a search, swap and window checks
   * - window
     - tx_bias and tx_dcd, vcm at 0, +-25 and +-125 mV about vcmref at both taps.
       Prints window_errors and the trip points
   * - clock
     - tx_clkbuf, tx_dcc and tx_clkdist at every eighth code, both codes of every
       carry of bits 3 to 6, codes 0 to 3 and 124 to 127, and every code within
       eight of the one nearest zero (at most 50 codes). Prints the range from code 64
       each way, the largest step of two measured codes one apart and the code nearest
       zero. Then 24 code steps across 31 and 32, 63 and 64, and 95 and 96, with the
       changing MSB 150 ps early or late against the other bits and the register
       clocked by a bench clk187, which print carry_lost_periods (clk1500 and
       clk1500b periods outside 0.75 to 1.25 of the clock period)
   * - serializer
     - the clock path from a 45 % bench clock, dividers, tx_ser16 and tx_tapgen, at
       codes 0 and 127 and at the code that balances main and mainb. Prints the least
       setup and hold of every hop and the bits out of place, for each code
   * - startup
     - the clock path from reset with bias_en low at codes 64, 0 and 127. Prints the
       clk187 period for each code

The measurements of the lane (bit decisions, PRBS alignment, eye, UI widths,
energy), the link model, the statistical eye and the plant are Python in
model/dipdrive with pytest cases, and the channels, the plant runs' helpers
and the driver stimulus carry their own pytest cases. Four planted faults
are in place, each a patch in tests/faults applied to a copy of the project:
cm_ota_swapped (the CM OTA inputs swapped in schematic and drawing alike,
rebuilt by ``make layout``) must fail the cm_loop_margin row, whose loop
then has no unity-gain crossing, post_not_inverted (the
post segments fed uninverted data) must fail model_eye_width,
one_detector_order (the calibration uses one input order) must fail
logic_failures, and termination_length (one termination unit drawn at 1.25 um
instead of 1.45 um) must fail lvs of the drawn core.

11.2 Crossed corners
--------------------

The locked corners leave out crossings that the supply, temperature and kit
ranges allow. ``make crossed`` writes build/crossed/crossed.toml
(benches/crossed.py) with the crossings below beside the locked corners, and
runs each block's shortest bench there with ``signoff sim``, outside CI.
Resistors and capacitors are low or high together, as the kit's corners
give them.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 44

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 C
     - low
   * - ss_cold_high
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ss_hot_rclow
     - ss
     - 1.71 V
     - 105 C
     - low
   * - ff_cold_rchigh
     - ff
     - 1.89 V
     - -40 C
     - high
   * - sf_hot, sf_hot_rclow
     - sf
     - 1.71 V
     - 105 C
     - high, low
   * - fs_cold, fs_cold_rclow
     - fs
     - 1.71 V
     - -40 C
     - high, low

The runs of 2026-12-20 on the tree of commit d394f75 gave the window, dcc,
driver_ac and driver results below (44 runs in all), at all eight crossings;
startup, serializer and clock, which run at the first six, were run again on
the two-node corrector. Five of the
driver_ac runs were made again from commit 275389e after an edit of the deck
in the working tree had stopped them (design note 15.1), and their figures
are from that commit's deck.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Result at the crossings
   * - window
     - 0 wrong decisions everywhere. The lower trip point moves to -67.4 mV at fs_cold
   * - dcc
     - offsets within one search step (0.2 mV) in the single nominal run of each crossing
   * - driver_ac
     - every row met. Return loss in data 10.73 dB at ff_cold_rchigh (limit 10 dB), phase
       margin 82.5 deg or more. The high pad carries up to 1132 fF (ff_hot_low), above
       the 900 fF row, as at the locked corners
   * - driver
     - every row met. Swing 0.702 Vppd at fs_cold_rclow (limit 0.6 Vppd), CM shift 15.9 mV
       and excursion 12.5 mV at ss_hot_rclow
   * - startup
     - on the two-node corrector and the rising-edge tap generator (``make
       crossed CROSSED_BENCHES="clock serializer startup"`` on the tree of
       commit 21ac556, 2026-12-22): clk187 at 5.334 to 5.340 ns at codes
       64, 0 and 127 at all six crossings
   * - serializer
     - same run: met at codes 0, calibrated (25 to 30) and 127 at all six
       crossings, with clk1500 even-odd differences from -81.1 to
       +222.6 ps; least setup 0.158 ns at ss_hot_rclow, least hold 0.199 ns
       at ff_cold_rchigh, no bit out of place
   * - clock
     - same run: every row met at every crossing. Range at least 110.0 ps
       each way (ss_hot_rclow), largest step 2.01 to 2.92 ps (fs_cold),
       restore margin with a 55 % clock at least 336 ps, even-odd difference
       at code 64 with a 50 % clock -8.0 to +12.7 ps, no clk1500 period lost
       in the carry steps. The 45 % clock balances at codes 20 to 36

Nothing fails at the six crossings that were run. Design review finding 71
(no clock for up to 8 periods from start-up at sf, 1.71 V, -40 C) lies at a
crossing that the list above does not hold, and it is open.

11.3 Behavioural swaps
----------------------

The lane can also run any set of blocks as behavioural stand-ins
(benches/lane_behavioural.sp), and ``make lane-swaps`` runs the sequence from
the whole behavioural lane to the whole transistor lane, one block at a time.
The table below gives the runs of that sequence made on 2026-12-19 at tt
outside signoff (``benches/lane.py --behavioural``, resistors and capacitors
typical), with the fixed registers of that day (DCC code 52, pre 3, post 15).
The last step is the tt lane of that day's signoff run, with the same
registers. Steps 6 and 8 are misses of the behavioural stand-ins and stay on
the list of open items. The sequence was not run again with the trained
registers.

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 16 16 16

   * - Step
     - Blocks moved to transistors
     - Errors of 266
     - Eye height
     - Eye width
     - UI difference
   * - 0
     - none
     - 0
     - 170.1 mV
     - 0.846 UI
     - 6.8 ps
   * - 1
     - tx_bias, tx_drvcore
     - 0
     - 168.2 mV
     - 0.840 UI
     - 8.2 ps
   * - 2
     - tx_predrv
     - 0
     - 164.3 mV
     - 0.844 UI
     - 2.7 ps
   * - 3
     - tx_dcd
     - 0
     - 164.1 mV
     - 0.843 UI
     - 4.9 ps
   * - 4
     - tx_clkbuf
     - 0
     - 158.9 mV
     - 0.858 UI
     - 6.8 ps
   * - 5
     - tx_clkdist
     - 0
     - 159.1 mV
     - 0.847 UI
     - 7.8 ps
   * - 6
     - tx_dcc
     - 2
     - -21.2 mV
     - 0 UI
     - not measured
   * - 7
     - tx_div2
     - 0
     - 153.7 mV
     - 0.799 UI
     - 37.4 ps
   * - 8
     - tx_latch, tx_mux2
     - 63
     - -128.5 mV
     - 0 UI
     - 3.7 ps
   * - 9
     - tx_tapgen
     - 0
     - 157.8 mV
     - 0.863 UI
     - 1.2 ps
