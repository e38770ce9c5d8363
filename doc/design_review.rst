=====================================
dipdrive design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in it.
Each finding below was shown with a concrete failing case and then fixed in the
plan. The last column names the bench or run that shows the fault gone, or
says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Idle bridged the pads
     - With all four switches of every unit on, 48 units put about 19 ohm across
       the pads and the return loss fell to 2.8 dB.
     - serious
     - Idle is a balanced data state: main split into 17 + 17 units, 26 units
       each way, one PMOS and one NMOS switch on in every unit.
     - driver bench (idle_vdiff_mv, idle set through the predrivers) and
       driver_ac bench (rl_idle_db)
   * - 2
     - Pad capacitance left out the switches and the source and sink drains
     - At ss a 0.15 V switch drop needs up to 1.2 mm of PMOS a pad, which with
       the drains behind it puts 1.3 to 2.9 pF on a pad and 7.4 to 11.7 dB of
       return loss at 1.5 GHz.
     - serious
     - 0.9 pF on-die budget a pad including every drain, lvt switches sized for
       a 0.2 V drop. The 14 dB stretch is expected to stay unmet.
     - driver_ac bench (rl_data_db, rl_1g5_db, pad capacitance of each state)
   * - 3
     - Miller capacitor on a switched sink drain
     - The drain moved 0.29 V between data and idle, which kicked the common
       mode to about 1.14 V for some 50 ns.
     - serious
     - Miller capacitor from the OTA output to vcm, the termination centre.
     - driver bench (vcm_excursion_mv, pads alone and long channel)
   * - 4
     - Sign-only decisions with input swapping left the offset uncancelled
     - With 25 mV of detector offset both input orders agree within about
       9.8 ps of balance, so the loop could stop anywhere in that band.
     - serious
     - Find the flip code in each input order and set their mean; a tie is
       defined.
     - logic bench (calibrations at +3 sigma, 0 and -3 sigma from both range
       ends); model and lane benches (codes at both signs); planted fault
       one_detector_order fails logic_failures
   * - 5
     - The lane never ran ss at -40 C
     - The largest rise and fall asymmetry of the kit's gates is at ss and
       -40 C, where the DCC residual is worst.
     - moderate
     - Fourth corner ss_cold.
     - every bench runs at ss_cold
   * - 6
     - DCC range and step could not both hold over the corners
     - A gate-starved delay differs 1.7 to 2.3 times between ss hot and ff
       cold, so 4 ps steps at ss leave only 54 to 75 ps of range at ff.
     - moderate
     - Starving currents mirrored from iref, at least 90 ps each way in steps
       of at most 3 ps at every corner.
     - clock bench (rows dcc_range_low, dcc_range_high, dcc_step)
   * - 7
     - Stage 3 to the tap generator had no setup at ss
     - clk750 lags its clk1500 edge by 0.2 to 0.3 ns at ss, so a half-bit
       capture landed in the transition.
     - moderate
     - Capture a full clk1500 period after launch or retime; at least 0.15 ns
       of setup and hold on every hop at ss and ff.
     - serializer bench (rows serializer_setup, serializer_hold) and the lane
   * - 8
     - The transistor detector never closed the loop in sign-off
     - An inverted dcd_out or swap switches that did not swap changed no row.
     - moderate
     - The DCC plant takes the detector's decisions from transistors at each
       corner in both input orders.
     - trial copies with dcd_out inverted and with swap tied (section 3)
   * - 9
     - The sequencer's time-outs had nothing to observe
     - A CM loop stuck at a rail passed calibration and entered data with no
       status.
     - moderate
     - The detector's input select compares vcm with vcmref +-75 mV; on a
       time-out the driver stays idle and a status bit is set.
     - window bench (row window_errors, vcmref from tx_bias); logic bench cases
       cm_timeout and bias_timeout
   * - 10
     - The de-emphasis top step needed 2.5 % group matching
     - With 48 units the top step was 0.915 dB and a 2.5 % group error made it
       1.00 dB.
     - moderate
     - 52 units, every group from one unit cell.
     - driver bench (deemph_step_db, with 8 mismatch samples)
   * - 11
     - The long line's common-mode load is resonant
     - The open-ended pair is a quarter wave near 20 MHz for the common mode,
       and peaks near 180 ohm at 42 MHz.
     - moderate
     - The CM loop is checked with pads alone, the short and the long channel.
     - driver_ac bench (cm_pm_deg)

2. Second review
================

A second reading of the plan and the specification gave three more cases,
numbered C1 to C3. Nothing was simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Start-up deadlock between the logic clock and the bias enable
     - With bias_en low at reset, a DCC starved from a gated bias passes no
       clock, so clk187 and the logic that would raise bias_en stand still.
     - serious
     - ibias and vcmref stay on whenever iref is present and bias_en gates the
       driver sources alone. The DCC code resets asynchronously to 32.
     - startup bench (row startup_clock at codes 32, 0 and 63); the reset test
       of the logic bench (row logic_unknown_outputs) and its register case
   * - C2
     - Calibration had no settling wait for the 150 ns RC
     - Strobing every 43 ns lags the averages by about three codes, which moves
       both flips the same way and leaves about 20 ps.
     - serious
     - At least 1 us of wait after starting 1010 and after every code, input
       select or swap change; the logic bench's plant uses the slow-corner
       time constant.
     - logic bench (strobe check in every calibration case, case
       early_strobe_caught); the measured time constant is 319 ns, so the wait
       resets to 2 us (design note 9.5)
   * - C3
     - The calibration plant had no detector offset
     - A plant with a matched detector flips both orders at the same code, so
       logic that uses one order only passes.
     - serious
     - The plant adds the dcc bench's 3-sigma offset with both signs, and the
       lane's ui_skew run uses the worse resulting code.
     - model and lane benches (calibration at +13.4 and -13.4 mV, worse code
       to the lane); logic bench offset cases

3. Review of the first transistor lane
======================================

The first lane was read by one reviewer with no part in it, with two short
runs of its own at ss_cold. Its findings keep the numbers of the plan's review
record. The runs named below are schematic simulations of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The lower CM window check never decided at ss_cold
     - vcmref from tx_bias is near 0.70 V at ss_cold, so the NMOS input pair
       had about 0.65 V of gate voltage and dcd_out kept its old state for
       every vcm within 0.3 V of vcmref. The taps sat at +83.0 and -59.6 mV.
     - serious
     - lvt PMOS input pair and a ladder centred on vcmref, 1 pF on each tap
       (design notes 4.6 to 4.8).
     - window bench, row window_errors at every corner: 0 errors at 0, +-25
       and +-125 mV, trip points -81.4 to +79.1 mV (``signoff sim
       signoff/dipdrive.toml window --corner X``); detector_offset still met,
       -13.9 / +16.5 mV over 16 samples at tt
   * - 13
     - The corrector's span follows a current into a capacitor
     - 253 ps each way at ss_cold against 108 ps at ff_cold, steps of 5.5 to
       14.8 ps.
     - moderate
     - Not redesigned. The condition for a redesign was a ui_skew above 12 ps
       after calibration at some corner, and the calibrated lane gave 4.6 ps
       at tt, 5.5 ps at ss_hot, 7.4 ps at ss_cold and 3.6 ps at ff_cold. The
       span still breaks the data path at the low range end of the slow
       corners (finding 14), and dcc_step stays unmet.
     - lane bench at every corner in the signoff run of ``make test``, row
       ui_skew; clock bench rows dcc_range_low, dcc_range_high, dcc_step
   * - 14
     - Half-period hops were timed on an ideal 50 % clock
     - In the lane the corrector leaves tens of ps of even-odd difference at
       the range ends, which the 50 % bench clock never showed.
     - moderate
     - The serializer bench takes clk1500 from tx_clkbuf, tx_dcc and
       tx_clkdist at codes 0 and 63 and at its own calibrated code (the code
       that balances the averages of main and mainb at 1010).
     - serializer bench at every corner. At the calibrated code every hop
       keeps 0.154 ns or more. At the range ends it fails: setup 0.102 ns at
       code 0 at tt, no edges into the tap generator at code 0 at ss_hot and
       ss_cold, 0.144 ns at code 63 at ss_hot. Listed in signoff/pending.
   * - 15
     - Nothing showed the dividers and the logic clock at the range ends
     - At code 0 at ss_cold clk1500 is high for only 151 ps, and the
       calibration parks there when its range runs out.
     - moderate
     - The startup bench runs at codes 32, 0 and 63.
     - startup bench, row startup_clock: clk187 at 5.333 ns at every code at
       ss_cold and ff_cold

Finding 8 asked for two trial copies of the detector, each of which must fail
ui_skew or logic_failures. Each is a patch in tests/trials, applied to a copy
of the tree and run as the tt lane by ``make trials`` on 2026-12-20, with the
plant of the copy's own detector and the model of that day (pre 3, post 15).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Trial
     - Calibration on the plant of the trial copy
     - Lane at tt
   * - dcd_out inverted
     - both offset signs walk to code 0 and set the range flag
     - 64 errors in 255 bits and no UI grid at the pads, so ui_skew is not
       measured and fails
   * - swap tied
     - order 0 flips at 50 or 52, order 1 runs to code 63 and sets the range
       flag
     - 0 errors in 255 bits, ui_skew 59.9 ps, which fails the 15 ps row

4. Review of the drawn driver core
==================================

The drawn core was read by one reviewer with no part in it, who had the
specification, the plan and the drawing (layout/tx_drvcore.tcl, the schematic,
signoff/drvcore.toml, the drvcore_ac bench, the sign-off extraction and its
bench logs of that drawing) and ran its own Magic extraction and one-unit
ngspice runs. Its findings continue the numbering of the record. The fixes
went into the drawing that the clean-clone run of section 9 of the datasheet
judged.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The tap rows between the device rows were tied through li alone
     - 0.5 um by 157 um of li joined to the rails at the left end only, about
       4 kohm to the far end. Through metal, the n-switch drains were 31.4 um
       from a vss tap and the p-switch drains 38 um from a vdd tap, against
       15 um. DRC passed because the geometric distance was 13.1 um. The
       script's comment that wiring crossed the rows was false.
     - serious
     - Both rows carry a contacted met1 strap, tied to their rail at both ends
       of the row.
     - drc and lvs of signoff/drvcore.toml; not judged electrically by any
       check
   * - 17
     - The high pad in data is over the on-die budget
     - 1179 fF at ff_cold and 105 C, 1102 fF at tt and 105 C, 942 fF at ss
       and 105 C, against 0.9 pF. About 380 fF of wiring on the sp nodes and
       120 fF on the pad itself. The ss rise with temperature follows the
       sources nearing triode.
     - moderate
     - Not fixed. Return loss still holds 10.9 dB at the worst corner. Listed
       as pad_capacitance_budget in signoff/pending.
     - drvcore_ac and driver_ac, cpad figures of each state
   * - 18
     - IR drop along the supply rails
     - 1.2 um of met1 and met2 fed from the left port: vss rises 33 mV at the
       last column and vdd falls 19 mV, so the sink current spreads by 22 %
       over the row (post 1 +3.9 %, pre 1 -4.6 %). Extraction is capacitance
       only, so no check sees it.
     - moderate
     - Rails of met1 to met4, 2.4 um wide, with via bars along their length
       (about 1.1 ohm end to end by sheet resistance, about 4 mV at 8 mA
       spread over the row).
     - hand calculation only
   * - 19
     - Current density at the ports and on the pad buses
     - 8 mA in 1.2 um of met1 at the supply ports (6.7 mA/um against the
       kit's 2.8 mA/um) and in 1.2 um of met4 on the pad buses, and one via1
       at the first column carrying 1.18 mA.
     - moderate
     - The rails above; pad buses 2 um wide (4 mA/um).
     - hand calculation only
   * - 20
     - One via of each kind under every termination unit
     - 11.3 ohm of vias in series with a unit of about 347 ohm, 1.33 mA a unit
       against via ratings of 0.29 and 0.48 mA.
     - moderate
     - A via1 bar across the lower head and via2 and via3 bars at the bus.
     - lvs; the resistance is not extracted
   * - 21
     - The right gate lines were heavier than the left ones
     - The gpr and gnr tracks were the far eight, so their stubs were longer:
       gpr0 110.8 fF against gpl0 74.9 fF, gnr0 119.9 against gnl0 87.5 fF.
       txn's switches then lag txp's by 6 to 15 ps at tt.
     - moderate
     - The two lines of a segment run side by side, so their stubs match
       (gpl0 74.8 and gpr0 83.3 fF, main B 85.9 and 88.2 fF).
     - sign-off extraction; lane row ui_skew and eye at every corner
   * - 22
     - The one-unit lines carry 15 times their gate load
     - gnl6 (pre 1) had 29.6 fF of wire for 1.9 fF of gate, because every
       track ran the length of the row.
     - moderate
     - Each gate track ends at its group's last column, and the single post
       and pre units sit in the centre pair, so their lines are 16 to 18 fF.
       The predrivers size their output gates and buffers for each line's
       extracted load (design note 13.9).
     - sign-off extraction; lane rows at every corner
   * - 23
     - The plan's headroom is not met in the schematic
     - The PMOS switch drops 0.35 to 0.37 V at ss, not the plan's 0.2 V, and
       the sink keeps 0.367 V at ss and 105 C against at least 0.4 V.
     - moderate
     - Not changed in this drawing. The switch size was set against the pad
       budget (design notes 3.1), and swing, de-emphasis and CM rows hold at
       every corner on the extracted core.
     - driver bench rows at every corner
   * - 24
     - The column order was not centred for the single units
     - post 1 at column 12 and pre 1 at column 39, 40.5 um from the centre.
       A gradient of 2.4 % a column would break the 1 dB step.
     - minor
     - Single post and pre units in the centre pair, the odd units of A and B
       at columns 12 and 39.
     - layout script, read
   * - 25
     - Coupling between the pad buses
     - 21 fF between txp and txn over 206 um at a 2 um gap.
     - minor
     - None; it is inside the return-loss figures.
     - drvcore_ac rl_data_db and rl_idle_db
   * - 26
     - Comments that were false
     - head resistance 120 ohm (about 190), degeneration 5 kohm (6.2), tail
       10 uA (12.4 at tt), NMOS switch drop 0.1 V (0.12)
     - minor
     - Corrected.
     - read

The reviewer also checked, and found no fault in, the units and their group
counts, the device count (59 after parallel devices merge, 348 flat), the
terminations' distance to the pad ends, the Miller and decoupling capacitors
and their plates, the OTA's guard rings and wells, the port labels, and the
symmetry of the pads' wiring. Its claim that the sign-off corners never use
the high and low resistor corners does not hold for this project: ss_hot and
ss_cold run with high resistors and ff_cold with low ones, and drvcore_ac
gave 12.5 dB at ss and -40 C.

5. Review of the trained, drawn slice
=====================================

The landed slice, with every block on transistors, the core drawn and
extracted, the logic, the model, the flow and the modes, was read by one
reviewer with no part in it, who made runs of its own (the lane at ss_cold,
driver_ac with edited extraction, a PRBS7 run at the pads and cocotb cases on
tx_ctrl). Findings 27 to 31 continue the numbering of the record. The
fixes of 27 to 29 and 31 went into the slice that the clean-clone run of
datasheet section 10 judged; finding 30 belongs to the corrector, which has
not been redesigned yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A calibration that runs out of range sends data from the range end
     - On a never-flipping plant tx_ctrl ended with code 0, range flag 1,
       running 1 and idle 0. With the swap switch tied, order 0 flipped at 41
       and order 1 walked to 63 (+67.6 ps of skew), where data started.
     - serious
     - A range-out returns the code to the flip of order 0, or to the entry
       code when order 0 ran out, sets the flag and parks the driver idle as
       after a CM or bias time-out. The host override can still start data.
       The lane stops when the calibration parks (design notes 9.6 and 9.7).
     - logic bench: range_runs_out (code 32, running 0, idle 1),
       swap_tied_keeps_flip (codes 39, 41 and 43), override_after_range_out;
       planted fault one_detector_order still fails logic_failures
   * - 28
     - The model superposes edges that the driver does not superpose, and the
       lane's window holds its start-up
     - At ss_cold the pads crossed 22.7 ps later after a run than after a
       single bit, and the model put both within 0.7 ps. The model was a
       periodic steady state while the lane's first PRBS7 period still
       carried the start-up. Height error 22.9 % against 20 %.
     - serious
     - Edge corrections by the taps that switch and the run length before
       the boundary, fitted from an 80-bit PRBS7 run at the pads at the
       trained preset; the lane's comparison follows the lane's own pad bits
       from time zero. The tap streams are delayed to main's arrival at the
       predrivers, which cut the run-length delay to 13.8 ps at ss_cold
       (design notes 11.10 to 11.14).
     - lane rows model_eye_height_error and model_eye_width_error at every
       corner; model/tests/test_edges_run.py on two ss_cold PRBS runs; the
       run-length delay printed by the model and lane benches
   * - 29
     - Group-wide source and sink tracks load the pads
     - 382 fF on the sp tracks and 298 fF on sn; 1178 fF and 10.89 dB at
       ff_cold and 105 C.
     - serious
     - A unit subcircuit instanced once a unit, each with its own sp and sn
       node, sources and sinks folded round their drains, no group track
       (design notes 13.10 to 13.12). 1058.8 fF and 11.48 dB at ff_cold and
       105 C. The reviewer's 939 fF deleted every wiring capacitor on sp and
       sn, which no drawing can do: the devices alone give 866.6 fF.
     - drvcore DRC, LVS and drvcore_ac; driver_ac rows pad_capacitance
       (unmet after three recorded attempts) and return_loss
   * - 30
     - The corrector's step and range rows need a 3.3 % window with 64 codes
     - 31 steps from code 32 to 63 must add to 90 ps with none over 3 ps.
     - moderate
     - 128 codes built (section 6). The reference delay locked to the clock
       period was not built (finding 39).
     - clock bench rows dcc_range_low and dcc_range_high (met) and dcc_step
       (open at ss, findings 35 and 36)
   * - 31
     - Sign-off does not fit a 2-core machine
     - 256 CPU minutes for .ci/run on a clean clone.
     - serious
     - One ngspice module for the Python benches, the lane's far end in a
       linear deck of its own, the modes in one deck a channel with the
       time-step tolerance that the logic under d_cosim had dropped restored,
       driver mismatch samples without the long-channel run (design notes
       16.1 to 16.16); training decks shared between the lane, model and
       modes benches, and a model bench without the plant (notes 16.17 and
       16.18). 372.3 CPU minutes and 78.3 minutes on b70b514. The lane and
       mode decks, the driver, the serializer and the clock bench alone take
       about 248 CPU minutes at the bits, codes, corners and samples their
       rows judge (note 16.20), so the item stays open after three recorded
       attempts.
     - .ci/run on a clean clone under /usr/bin/time (README); open item
       ci:signoff_time with doc/attempts/signoff_time_1.txt to _3.txt

6. Review of the 128-code corrector
===================================

The 128-code tx_dcc was shown, before it was integrated, to one reviewer with
no part in it, who saw the specification, the plan and the design (its
netlist, with tx_clkbuf and tx_clkdist, and a note of its sizing and of the
figures of exploratory runs at ten corners). The reviewer ran transients of
the clock path of their own: every code at ss_cold, sets of codes at tt,
ss_hot, ss (1.89 V, -40 C, high passives), ff and ss corners of their choice,
runs with a 55 % clock, runs with the references held by ideal capacitors and
DC operating points for the unit's gm/Id. No divider, tap generator or
serializer was in the reviewer's runs, no Monte Carlo was run and nothing was
extracted. Findings 32 to 42 continue the numbering of the record. Their fixes
were not built before the release runs that the README records; the last
column names the row or run that shows each one.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The sense NOR switches on the flat tail of the interpolating node
     - With the pulse at VDD/2 the node sits at 0.32 to 0.62 V and falls at
       1.3 to 2.9 mV/ps. The delay from 1.0 V to the pulse is 90 ps at
       ff_cold and 153 to 167 ps at ss_cold, and at code 0 the set pulse is a
       runt of 1.41 V when the window closes.
     - serious
     - Open. A stronger pull-up or a longer pull-down in the NOR moved nothing
       at ss_cold codes 0 to 8 (design note 7.14).
     - clock bench at ss; startup_clock at ss_cold
   * - 33
     - Codes at the low end stop clk1500b at the slow corners
     - ss_cold codes 0, 4 and 8 leave clk1500b high (1.35 to 1.69 V at its
       lowest) while clk1500 still toggles, so the clock bench's figure looks
       valid. With a 55 % clock, code 127 stops clk1500 at ss (1.89 V, -40 C).
     - serious
     - Open. Confirmed on the project's own runs: clk187 does not start at
       code 0 at ss_cold (startup bench), and the serializer finds no edges
       at code 0 at ss_hot and ss_cold.
     - startup_clock and the serializer rows (open)
   * - 34
     - Start-up at the low codes gives runts and missing edges
     - At ss_cold code 0 the first set pulse does not flip the latch; at ss
       (1.89 V, -40 C) code 0 clk1500 has no edge until 3.06 ns. Start-up
       at code 64 is clean at every corner tried.
     - moderate
     - Open, with finding 33. The logic starts at code 64.
     - startup bench
   * - 35
     - The step and the span miss at the slow corners
     - Every code of ss_cold: steps over 3 ps from code 1 to 23 (7.5 down to
       3.1 ps); 7.2 ps at ss_hot; 26 ps at ss (1.89 V, -40 C) after 17 ns.
     - serious
     - Open; the fourth recorded attempt on dcc_step (design note 7.12).
     - clock bench row dcc_step
   * - 36
     - Unit mismatch breaks the step at the major carries
     - From the kit's matching data a w=1 l=1 unit has 4.5 mV sigma of Vt,
       7.9 to 9.3 % of its current. At 63 to 64, sigma of the step is 0.63 to
       0.74 of the step, about a 39 % chance of a step over 3 ps at ss_cold
       and 18 % at tt (a calculation, not a Monte Carlo).
     - serious
     - Open. Longer units at lower gm/Id and unary top bits are the
       suggested fix.
     - none yet; no mismatch run of the clock bench
   * - 37
     - Clock ripple on vcas sets part of the code gain
     - vcas carries 18 to 26 mV of ripple. With ideal capacitors on the
       references the range at tt grows from 125.8 and 117.2 ps to 146.5 and
       139.9 ps and the mid-range step at ss_cold from 2.49 to 2.92 ps.
     - moderate
     - Open. Separate gates for the cascodes and the clamps and more
       decoupling on vcas are suggested.
     - clock bench
   * - 38
     - The DC operating point is not the settled bias
     - vcas rises 3.5 mV over about 8 ns at tt; at ss (1.89 V, -40 C) code 0
       reads -410.6 ps at 3 ns and -334.9 ps at 17 ns.
     - moderate
     - Open. The clock bench still measures after 2 ns.
     - clock bench
   * - 39
     - No reference follows the period
     - The span spreads from 91 to 264 ps and the nominal step from 1.4 to
       26 ps over the corners while the late start spreads by a quarter. The
       switched-capacitor trial of design note 7.11 fed a ramp of mostly MOS
       capacitance judged by an inverter threshold, which no switched current
       sets, and a fixed mirror in parallel would place its DC point.
     - serious
     - Not built. The plan's form needs the ramp as a MIM in ratio to the
       switched capacitor and the late threshold as a fraction of the same
       voltage.
     - open item plan:dcc_period_reference in signoff/pending
   * - 40
     - The window closes 170 to 225 ps after the input falls
     - At ss_cold the n cell recovers for 166 ps, its ramp starts at 1.744 V
       against 1.803 V and its late start is 11 ps shorter.
     - minor
     - Open. Closing the window sooner cut the code-0 crossing at ss (design
       note 7.14).
     - clock bench (dcc_even_odd_mid_ps)
   * - 41
     - The output latch is asymmetric
     - Set to c15_p rising takes about 100 ps, reset to c15_p falling about
       40 ps at tt. Code 64 sits at -59 to -115 ps over corners, against -67 ps
       from the input alone, and balance at ss_cold is 18 codes from the top.
     - minor
     - Open.
     - clock bench (dcc_even_odd_mid_ps, dcc_code_centred)
   * - 42
     - The serializer cannot keep its margins at the range ends
     - An estimate: at code 0 clk1500 is high for 108 to 167 ps at the slow
       corners, against the tap generator's half-period hops.
     - serious
     - Open (design note 7.13).
     - serializer rows (open at code 0)

7. Review of the group-cell floorplan
=====================================

The plan's review of the trained slice at the 128-code corrector found that
the drawn core held 342 device instances against the specification's 150
(finding 47 of the plan's record): each group was m copies of a six-device
unit. Its fix is one cell of six multi-finger devices for each group. Before
the group cells were drawn, one reviewer with no part in them saw the
specification, the plan, a written floorplan of the cells (rows, finger
pitches, straps, risers, side channels and the placement of the OTA and
capacitors) and the new schematic circuits/tx_drvcore.sp. The reviewer ran
ngspice decks of their own on the kit's models: pad capacitance of the
devices alone at ff and 105 C and -40 C against a 52-unit reference,
operating-point capacitances, the per-unit current of every group size with
and without ngbehavior=hsa, eight tt_mm samples of the group weights, twelve
samples of three ways of writing a multi-finger device, the PMOS headroom at
ss, and one Magic extraction of a four-finger generator. Wiring capacitance
and current density were hand estimates, and the OTA loop, the capacitor
routes and the termination fit were not checked. Findings 49 to 55 continue
the numbering of the record. The last column names the run that covers each
one; the figures of the drawing are in section 4.1 of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - The pad stays at the edge of its 0.9 pF budget
     - At ff, 1.89 V and 105 C in data the devices alone put 836 fF on the
       high pad, 74 fF less than 52 units; about 565 fF of it is the channel
       of the on PMOS switches. With about 85 to 135 fF of wiring the pad
       lands at 0.89 to 0.98 pF.
     - moderate
     - Accepted. The drawing measures 1030.4 fF at ff_cold and 105 C (836.6
       fF for the devices alone), lower than the unit-column drawing's
       1058.8 fF, and pad_capacitance stays open with its recorded attempts.
     - driver_ac (pad_capacitance, return_loss_data)
   * - 50
     - The group cells do not cut the extracted device count
     - Magic extracts one device a finger, so the core still extracts as 427
       MOSFETs; merging with m= copies one finger's mismatch sample to all
       (sigma 1.91 % against 0.56 % for w=102 nf=34 over 12 seeds).
     - moderate
     - Fixed. layout/lump.py joins the fingers of each drawn device into one
       line with the total width, nf and summed junctions, and signoff
       simulates that netlist as the project's extraction after matching it
       against the schematic (design note 13.15).
     - drvcore lvs (78 devices match); drvcore_devices netlist_count;
       driver_match (8 samples)
   * - 51
     - Without ngbehavior=hsa the one-unit groups are 17 to 24 % weak
     - Their sinks (w=6 in total) fall in another model bin than the larger
       groups when the kit's scaling is off.
     - moderate
     - No change needed. Every deck that signoff runs, and every deck of
       benches/spicerun.py, sets ngbehavior=hsa in its .spiceinit.
     - driver (deemphasis_step at every corner)
   * - 52
     - Group straps near the kit's electromigration limit in idle
     - A main n switch carries 2.62 mA DC in idle through straps at most 0.93
       um wide, 2.8 mA/um with one vertical at the strap's end; a main pad
       path needs six via2 and via3 or more.
     - moderate
     - Fixed in the drawing. Every strap is fed from risers spread along it,
       no more than 2.5 um apart for sp and sn, 3 um for the supplies
       and 1.2 um for the pads, so a main switch has seven pad risers, each with its own
       via2 and via3.
     - layout/tx_drvcore.tcl (riser spacing); not checked by a current-density
       run
   * - 53
     - Equal supply verticals would weaken the main groups
     - One 1 um vertical a cell costs a main group 5.9 % of its weight (4.1
       ohm), and the largest step becomes 0.815 dB.
     - minor
     - No change needed. The supply risers of each cell are spread 3 um apart
       across its source and sink, so their number follows the group's size.
     - driver (deemphasis_step); the extraction has no wire resistance
   * - 54
     - The PMOS switch drops about 0.37 V at ss, not 0.2 V
     - One unit at ss, 1.71 V and 0.90 V on the pad: 0.363 V at -40 C and
       0.373 V at 105 C, leaving the source 0.437 to 0.447 V.
     - minor
     - Fixed in the schematic's comments and the datasheet; the 4 um finger
       stays, because 2 um collapses the source to 0.25 V.
     - driver (swing at ss_cold and ss_hot)
   * - 55
     - The one-unit cells are set by their p switch row
     - PL and PR side by side need 2.13 um against a 1.88 um sink row, and
       the generator's default guard ring does not fit the rows.
     - minor
     - Already so in the drawing: each cell is as wide as its widest row and
       every array device has guard 0.
     - drvcore drc

The reviewer also found no fault in the mismatch of a multi-finger group
(the kit's Vth term divides by the square root of the total area, so a
group has the statistics of its units; the largest de-emphasis step over
eight samples was 0.773 dB), in gradients across contiguous groups (under
0.01 dB for 5 % a 100 um), in the device count (78), in the met4 pad bus
(1.9 mA/um DC in idle) or in the row spacings of the floorplan.

8. Record findings 43 to 48
===========================

The plan's review of the 128-code corrector and the release candidate
(findings 43 to 48 of the plan's record) was made by one reviewer with no
part in the slice, with runs of their own: the clock path with the code
bits switched apart, the serializer at the lane's code at ss_hot, the
logic's calibration in Icarus on the lane's plants with the dcc bench's
offsets and a held-out fit of the edge corrections. The table gives each
finding, what was done about it here and the run or test that covers it.
The clean-clone run is the ``.ci/run`` of commit 3e78fcd recorded in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 24 40 32

   * - #
     - Finding
     - Done here
     - Covered by
   * - 43
     - A code step across a major carry can drop a clk1500 cycle
     - A latch bank inside tx_dcc, transparent while clk187 is low, so all
       seven bits move from the falling edge within 19 to 27 ps; the code
       ports get the output budget of d16 (design note 7.17).
     - row dcc_carry_lost_periods (clock bench, 24 carry steps with 150 ps
       of bit skew, 0 at every corner; 2 at ss_cold and 6 at ff_cold on the
       circuit before)
   * - 44
     - The plant's detector offset was typed in, not taken from the
       duty-cycle bench
     - The plant runs the dcc bench's own deck over 16 fixed mismatch seeds
       at its corner and keeps the mean, sigma and both 3 sigma bounds, and
       the logic is calibrated at both bounds (design note 11.17). The model
       bench builds no plant (design note 16.18), so the lane bench prints
       the bounds and the codes.
     - lane bench at every corner (dcc_offset_low_mv, dcc_offset_high_mv,
       dcc_code_low, dcc_code_high) in the clean-clone run;
       model/tests/test_plant.py, model/tests/test_dccplant.py,
       tests/test_spicerun.py; the logic bench's calibrations at the high,
       zero and low bounds
   * - 45
     - The model's agreement rows were partly in-sample
     - The corrections are fitted on the first 96 bits of PRBS9 at each
       channel's preset, on the 40 identifiable products a phase with an
       even-odd part of the bench clock; the lane and modes benches print
       the residual of the lane's PRBS7 pads, which the fit never saw
       (design notes 11.18 and 11.19). The short channel's comparison now
       uses its own fit and the lane's own bits.
     - rows model_eye_height_error and model_eye_width_error at every corner
       and short_model_eye_height_error and short_model_eye_width_error at
       tt in the clean-clone run; model/tests/test_edges_held_out.py on
       tests/cases/edge_runs_tt.json and edge_runs_ss_cold.json, fitted on
       one pattern and checked on the other
   * - 46
     - Benches shared ngspice runs through a store
     - benches/spicerun.py has no store and no share option, and every
       bench simulates its own decks (design note 16.21).
     - tests/test_spicerun.py; the clean-clone run, which writes no
       build/spice_shared
   * - 47
     - The drawn core had 342 device instances against 150
     - One cell of multi-finger devices for each group, 78 devices in all
       (section 7, design notes 13.13 to 13.17).
     - drvcore rows drawn_devices, DRC and LVS; driver_ac and drvcore_ac
       rows on the group-cell extraction
   * - 48
     - The sign-off's floor is far above 150 CPU minutes, and row order set
       its wall time
     - The mode rows run first, the core is drawn as group cells, the
       mismatch rows run a short deck of their own (benches/driver_match.sp)
       and no bench shares a run. The wall time is within the 60 minutes;
       the CPU stays unmet as ci:signoff_time in signoff/pending.
     - the clean-clone run under /usr/bin/time -v, with its wall time, CPU
       and each bench's share in the README

9. Review of the period-locked corrector
========================================

Before the interpolating corrector (design notes 7.18 and 7.19) was
integrated, one reviewer with no part in it saw the specification, the
plan, design note 7.11, finding 39, the netlist of tx_dcc with tx_clkbuf and
tx_clkdist, a note of its equations and sizes, and the four clock-bench
figures of that netlist. The reviewer ran ngspice decks of their own: all
128 codes at tt, ss_hot and ss_cold and 22 codes (every binary carry and
both range ends) at ff_cold and at ff_hot_lv (ff, 1.71 V, 105 C, low
passives), ss_cold_hv (ss, 1.89 V, -40 C, high passives), sf_cold and
fs_cold (1.71 V, -40 C, high passives), start-up from the operating point
with either first edge and after 2 ns holds, ideal sources on vbn and vcas,
50 % and 55 % input clocks, 5.6 ns clock stops, and eight fixed seeds of the
kit's mismatch at tt on nine codes. Start-up at ss_cold code 127 (apart
from the rising first edge) and at ff_cold, the longer confirming runs at
sf_cold, ss_cold_hv and ff_cold, a supply step (the deck stopped at 4 ns
with a time step too small), and the dividers and the serializer were not
run. The mismatch figures are the kit's threshold mismatch only. The
reviewer found tt start-up clean at every code and both first edges,
settling within 1 ps in two to three periods, and full-swing clocks with no
lost period at the range ends in steady state. Findings 56 to 65 continue
the numbering of the record. The corrector was integrated as reviewed, so
the fixes below are open unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 36 8 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
   * - 56
     - The node misses its time budget at every corner and code run
     - At ss_cold code 64 the p cell's x bottoms at 0.29 V 25 ps after its
       own clock edge and is only at 0.86 VDD once the code current runs
       again; 30 ps after the own edge x is at 0.30 to 0.47 V at ss_cold
       codes 0, 1, 63, 64, 126 and 127 and 0.47 to 0.63 V at ss_hot. At tt
       the p cell's restore ends 56 ps after its own edge. Each ramp starts
       from a level the previous period left, so the gain is not 2 T / N.
     - serious
     - Open. At least 100 ps between the latest restore and the next own
       edge at the worst corner and a 55 % clock: an earlier sense, a
       smaller C dV / (N u), a precharge not cut by in_b, or a_on held
       until x is restored (design note 7.19).
   * - 57
     - Range high under 90 ps at a crossed corner
     - ss, 1.89 V, -40 C, high passives: range high 85.46 ps (86.55 ps
       later in the run), low 103.47 ps. ff_cold 89.73 ps at 2 ns and
       90.71 ps later.
     - serious
     - Open, with finding 56; nominal range of at least 110 ps each way.
   * - 58
     - Step over 3 ps at an sf corner
     - sf, 1.71 V, -40 C, high passives: code 0 to 1 3.95 ps, 1 to 2
       2.94 ps, read at 2 ns only.
     - serious
     - Open, with finding 56.
   * - 59
     - Ripple on vcas shapes the code gain
     - vcas carries 24 to 42 mV and vbn 1.1 to 1.7 mV peak to peak after
       3 ns. With ideal sources on both, range at tt moves from 91.7 and
       120.0 ps to 98.0 and 141.1 ps, and at ss_cold range low from 106.8
       to 132.7 ps and the step from 2.69 to 3.43 ps at code 0 to 1.
     - serious
     - Open. A vcas of low impedance (1 to 2 pF or a cascode bias a cell),
       then the gain set again, since it now rests on this coupling.
   * - 60
     - The gain follows the input duty
     - tt range high 87.57 ps with a 50 % clock (89.37 ps settled), 91.20
       ps at 55 %, 120.0 ps at 45 %; ff_cold range low 93.7 ps at 55 %.
     - moderate
     - Open, follows from finding 56.
   * - 61
     - Slow settling at ss_cold
     - Code 64 reads 82.6 ps at 2 ns and 92.3 ps settled; settled ranges
       119.9 and 98.5 ps against 106.8 and 108.8 ps at 2 ns. After a 5.6 ns
       clock stop the difference climbs over six periods to 90.5 ps.
     - moderate
     - Open, with findings 56 and 59. The plant now waits eight periods
       after a coarse jump (design note 10.6).
   * - 62
     - Mismatch breaks range and step
     - tt, kit mismatch, seeds 1 to 8 on nine codes: range low under 90 ps
       in four seeds (84.40 to 89.82 ps), step over 3 ps in two (3.77 ps at
       95/96, 3.66 ps at 63/64), a step of -0.26 ps at 63/64 in one.
     - serious
     - Open, as finding 36 for the corrector before it: larger units,
       thermometer top bits and more nominal range.
   * - 63
     - Short first pulses at the top code
     - ss_cold code 127: first clk1500 low pulse 155 ps against 238 ps
       settled; tt 219 against 260 ps; 216 ps after a clock stop.
     - moderate
     - Open, with finding 56. The startup bench clocks the dividers at
       codes 0, 64 and 127 at every locked corner.
   * - 64
     - A clock held high leaves one cell cycling
     - With its clock held high a cell cycles x between 0.54 and 1.50 V
       with three to five pulses in a 5.6 ns stop; the output does not
       toggle. With the clock still, the operating point puts x mid-rail
       and the reset pulse half on.
     - minor
     - Open. Gate the code current while crossed is set, or qualify a_on
       with the other clock.
   * - 65
     - Compression at the top code at ss_hot
     - Step 126 to 127 is 0.19 ps against about 1.5 ps nearby.
     - minor
     - Open, with finding 56.

10. Record findings 66 to 70
============================

The plan's review of the group-cell core, the out-of-sample model and the
interpolating corrector (findings 66 to 70 of the plan's record) was made
by one reviewer with no part in the slice, with runs of their own. The
table gives what was done here and the run or test that covers each. The
clean-clone run is the ``.ci/run`` recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 24 40 32

   * - #
     - Finding
     - Done here
     - Covered by
   * - 66
     - The corrector's own offset spent its range
     - Two interpolating nodes a phase used on alternate periods, so every
       node is restored a period ahead of its next use (design note 7.20).
       The 45 % clock balances within 16 codes over the corners, against 38.
     - clock bench rows dcc_restore_margin (55 % clock, codes 0, 64 and
       127) and dcc_offset (code 64, 50 % clock) at every corner;
       serializer rows at codes 0, calibrated and 127
   * - 67
     - The corrector under mismatch
     - A deck of its own (benches/dcc_match.sp) with 8 fixed samples at
       tt. The thermometer-coded top bits and larger units were built and
       simulated in three recorded attempts and not kept, because they
       broke the step and start-up at ss_cold
       (doc/attempts/dcc_match_step_max_1.txt to _3.txt). Open.
     - rows dcc_match_range_low, dcc_match_range_high, dcc_match_step_min
       and dcc_match_step_max; dcc_match_step_max is on signoff/pending
   * - 68
     - The main command failed after a good run
     - The target reads the lane's own output and prints errors and bits
       first, shows the bench's progress and writes its plot under build/
       (design note 15.13).
     - tests/test_lane_summary.py; ``make lane`` on a fresh clone of
       1a1a641 (0 errors in 255 bits, 11.1 minutes)
   * - 69
     - The input duty window at ss_cold was 43 to 57 %
     - A deck of its own (benches/dcc_duty.sp) finds the balance code for
       40, 45, 50 and 55 % clocks at tt and ss_cold. On the two-node
       corrector 45 to 55 % balanced inside the range and 40 % did not
       (design note 7.20); a lower N (539) brought the 40 % clock to codes
       9 and 7 and broke the step (doc/attempts/dcc_balance_code_min_2.txt).
       A late dump at the node's crossing balanced all four inside codes
       8 to 119 and broke the lane's calibration at three corners; a
       settled form of it met the window and the lane and is not
       integrated (design note 7.22, doc/attempts/dcc_balance_code_min_3.txt
       and _4.txt). Open.
     - rows dcc_balance_code_min and dcc_balance_code_max at tt and
       ss_cold; dcc_balance_code_min is on signoff/pending
   * - 70
     - A comment said that code 64 is near balance at every corner
     - The comment of the fixed code in benches/lane.py gives the balance
       of the 45 % clock at each corner and what code 64 leaves.
     - read in benches/lane.py; the runs without training are outside CI

11. Review of the two-node corrector
====================================

Before the two-node corrector (design note 7.20) was integrated, one
reviewer with no part in it saw the specification, the plan's section on
duty-cycle correction, findings 56 to 65, the netlists of tx_clkbuf,
tx_dcc and tx_clkdist and a description of the design with the designer's
figures. The reviewer ran ngspice decks of their own on the kit's models:
range and steps at the four corners and at ss, 1.89 V, -40 C and sf and
fs at 1.71 V, -40 C; start-up from the operating point with either first
edge at tt, ss_cold, ff_cold and the crossed corners; the restore budget
with 55 and 60 % clocks; the 40 % clock at codes 0 and 8; the kit's
threshold mismatch in 8 seeds at tt on codes 0, 63, 64 and 127; a clock
held high for 5.85 ns; and one-code steps across 63 and 64. Supply steps,
the dividers, the serializer and runs longer than 11 ns were not run. The
reviewer found range, steps, restore budget (407 ps least in steady state
with a 55 % clock) and the offset at code 64 with a 50 % clock (0.9 to
1.1 ps at eight corners) sound. The corrector was integrated as reviewed,
with the bias of note 7.21; the fixes below are open unless the column
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 36 8 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
   * - 71
     - No clock for up to 8 periods after start-up at sf and -40 C
     - sf, 1.71 V, -40 C, code 127, 45 % clock: the operating point leaves
       the n cell's nodes at 0.84 V and its select at 0.81 V, and clk1500
       stays high from 0 to 5.75 ns; first edge at 3.75 ns at code 120 and
       2.47 ns at code 0.
     - serious
     - Open. A defined state at reset (all nodes precharged, both selects
       set); the startup bench at the crossed corners covers it.
   * - 72
     - The output latch starts metastable at ff_cold
     - ff_cold, falling first edge, code 0: c15_p and c15_n at 0.89 V, both
       clocks at 1.38 V until 0.43 ns, then slivers of 61 and 11 ps and a
       first high UI of 577 ps.
     - moderate
     - Open, with finding 71.
   * - 73
     - A 40 % clock has no balance code
     - Code 0 reads +10.9 ps at tt and +4.0 ps at ss_cold, so the balance
       lies below code 0.
     - serious
     - Open. N = 539 gave codes 9 and 7 at tt and ss_cold; a late dump at
       the node's crossing with N = 727 gave 12 and 61 and left the lane's
       plant sweep unsettled at ss_hot and ss_cold; a settled form of that
       dump met the window and the lane and was not integrated (design
       note 7.22, doc/attempts/dcc_balance_code_min_2.txt to _4.txt).
   * - 74
     - The two nodes alternate
     - The even-odd difference alternates from period to period by 5.0 ps
       at ff_cold code 0, 8.1 ps at ss_cold code 0 with a 60 % clock and up
       to 6.93 ps in a mismatch seed at tt. The detector averages it away
       and the code cannot remove it.
     - moderate
     - Open. Match the two nodes' sense paths; the lane's UI skew row
       carries what reaches the pads.
   * - 75
     - After a clock held high the node in use is reused early
     - Clock held high for 5.85 ns: restore margin 134 ps at tt code 64 and
       66 ps at ss_cold code 127 at the restart, one output edge during the
       stop.
     - moderate
     - Open. Precharge a node whose own clock is low and whose late switch
       is off, and flip the select on a missing late start.
   * - 76
     - A step across 63 and 64 disturbs three periods
     - tt: low UI 289 against 299 ps at the step, high UI 377 against
       369 ps two periods later, settled by the fourth.
     - minor
     - Open. The calibration changes the code with the driver in idle.
   * - 77
     - The 63/64 step breaks 3 ps under mismatch
     - tt, 8 threshold-mismatch seeds: 0.11 to 3.04 ps at 63/64.
     - serious
     - Open, as finding 67.
   * - 78
     - Slow settling at the range ends
     - ss_cold code 127: 174.3 ps in the first period, 205.3 ps at 2.5 ns,
       210.1 ps at 7.1 ns.
     - minor
     - vbn carries about 12 pF of unit gates and settled over tens of
       nanoseconds; it now runs from 160 uA (design note 7.21).
   * - 79
     - The designer's figures did not reproduce
     - ss_cold step 125/126 4.23 against 2.12 ps, ss_hot code 64 at 50 %
       +12.60 against +0.92 ps.
     - minor
     - The project's clock bench reads two periods from 3.5 ns, the
       reviewer from 4.6 ns, and vbn was still settling (finding 78). The
       figures of record are the clean-clone run's.

On the two-node corrector, ``make crossed CROSSED_BENCHES="clock serializer
startup"`` on the tree of 21ac556 met every clock, serializer and startup
row at ss, 1.89 V, -40 C and the five other crossings of datasheet section
11.2: range high 136.0 ps there against 85.5 ps for finding 57, and a
largest step of 2.92 ps at fs, 1.71 V, -40 C. sf at 1.71 V and -40 C, the
crossing of finding 58, is not in that list and was run only by the
reviewer above (steps 1.69 to 2.08 ps, range 132.5 ps each way).

12. The plan's duty window
==========================

A fault found in the plan while the duty window was built. The plan's
section on duty-cycle correction was read against the duty deck's runs;
no reviewer outside the design saw it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 36 8 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
   * - 80
     - The plan counts a duty error once in the even-odd difference
     - The plan holds that a range of +-90 ps covers inputs from about 38
       to 62 %. The even-odd UI difference of a clock of duty D and period
       T is (2D - 1) T, 13.3 ps for each per cent at 1.5 GHz, so +-90 ps
       covers about 43 to 57 %. dcc_duty at tt in the clean-clone run of
       3fff3f0: +141.4, +71.2, +1.8 and -67.7 ps at code 64 for 40, 45,
       50 and 55 %. A window of 40 to 55 % inside codes 8 to 119 needs
       about 141 ps between code 64 and code 8, about 2.5 ps a code near
       40 % with a 50 % balance at code 63, against the 3 ps of dcc_step.
     - moderate
     - Open. The corrector must take part of the duty error out itself,
       as the late dump of design note 7.22 did at tt and ss_cold before
       it broke the lane; dcc_duty rows at tt and ss_cold.
