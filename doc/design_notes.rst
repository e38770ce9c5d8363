=====================
dipdrive design notes
=====================

Each note records a failure met during design, with its symptom, its cause
and the fix. All runs are schematic simulations at tt unless a note says
otherwise.

1. Lane
=======

1.1 Behavioural tree sent the word backwards
--------------------------------------------

Symptom: the first behavioural lane gave 123 errors in 299 bits, and the pads
carried every word with bit 15 first.

Cause: the behavioural latches and flip-flops were XSPICE gates behind
analog-to-digital bridges. The latches passed their data one clock cycle late,
so each mux stage took its inputs from the wrong half period.

Fix: the behavioural latches are track-and-hold B-sources (a source that
follows d while open and its own output while closed), with a 1 Gohm leak so
that the hold loop has a DC solution. The behavioural lane is then error-free.

1.2 The first transistor lane took 29 CPU minutes
-------------------------------------------------

Symptom: 110 ns of the lane at a 4 ps step ran for 29 minutes.

Cause: about 1,900 BSIM4 devices cost 16 ms an iteration, and the 4 ps
largest step forced 3.7 ps time points with 3.2 iterations each. The sparse
solver took a third of the load time.

Fix: a 10 ps largest step (the step control still refines every edge), KLU,
and the raw time points in place of a linearised copy. A 6 ns sample of the
lane ran 1.7 times faster with the larger step and 1.5 times faster again
with KLU.

1.3 Behavioural runs stopped on a time step of 1e-23 s
------------------------------------------------------

Symptom: every mixed run with transistor predrivers and a behavioural tree
stopped with ``Timestep too small`` at 7.58 ns, the first change of the
stand-in words.

Cause: the behavioural latches and muxes switched with a ternary B-source,
a jump in the source value, and KLU could not factor the step that followed.

Fix: every behavioural latch and mux blends its two inputs with a tanh of the
clock, and runs with behavioural blocks keep ngspice's default sparse solver.

1.4 The behavioural tap generator took stage 3 on the wrong edge
----------------------------------------------------------------

Symptom: the transistor tree with a behavioural tap generator gave 64 errors
in 266 bits.

Cause: the behavioural tap generator took e and o on the falling clk1500
edge, but the transistor stage 3 moves them 0.25 to 0.6 ns after the rising
edge, so the capture fell in the transition.

Fix: the behavioural tap generator takes e and o on the rising edge a full
clk1500 period after the edge that moved them, as the transistor cell does.

1.5 The transistor tree failed with the behavioural tap generator
-----------------------------------------------------------------

Symptom: in the swap run with every block on transistors but the tap
generator, the lane gave 63 errors in 266 bits at tt. The eye at the pads was
open (0.65 UI), and 34 bits stood out of the sent sequence at the best
alignment.

Cause: not found yet. The behavioural tap generator pairs e and o taken on
the same clk1500 edge, which the transistor stage 3 evidently does not hand
over in that order. The whole transistor lane, with the transistor tap
generator, is error-free at every corner.

Fix: none yet. The run stays on the list of open items.

2. Channels
===========

2.1 De-embedding by ABCD inverse left an unfittable remainder
-------------------------------------------------------------

Symptom: vector fits of the trace with a lossless 50 ohm line removed by its
ABCD inverse stayed at 0.1 to 0.2 rms error at every order.

Cause: removing a line at port 1 advances S11 by twice the delay, and the
reflection of the 48 to 50 ohm microstrip then sits at negative time.

Fix: the fitted remainder is a matched two-port carrying S21 alone, with the
delay taken out. The microstrip's own impedance step (about -35 dB of S11) is
left out of the SPICE, and the test compares the open-end reflection with the
S-parameters within 0.05.

2.2 The microstrip model is not causal
--------------------------------------

Symptom: the delay-free S21 still fitted at only 0.1 to 0.2.

Cause: scikit-rf's MLine puts the skin-effect loss in the attenuation alone,
with no matching phase (0.64 rad at 1.5 GHz on the long path).

Fix: the traces add the conductor attenuation to the phase constant as well
(surface impedance Rs(1 + j)). The insertion loss is unchanged.

2.3 Phase unwrapping failed on a log grid
-----------------------------------------

Symptom: the host remainder fitted no better than a constant.

Cause: the host trace turns more than 20 rad between log-grid points above a
few GHz, so the unwrapped phase took the wrong branch.

Fix: the phase delay is taken from the phase constant times the length.

2.4 Removing all of the delay left too little room for the fit
--------------------------------------------------------------

Symptom: the fits stayed at 1e-2 to 1e-1 with the minimum-phase delay removed.

Cause: the skin and dielectric dispersion need some delay to rise in.

Fix: 50 ps of delay stays in the short and launch remainders and 200 ps in
the host remainder, which brings the largest fit errors to 1.3e-3 to 2.7e-3.

2.5 The short channel rang on 30 ps linear edges
------------------------------------------------

Symptom: the short channel's pulse differed from the FFT reference by 1.5 %
of the peak.

Cause: a 30 ps linear ramp carries energy above 20 GHz, where the fit was not
constrained.

Fix: the short trace is fitted to 40 GHz and the test pulse has Gaussian
edges.

3. Driver core and bias
=======================

3.1 A switch sized for 0.2 V put the high pad over budget
---------------------------------------------------------

Symptom: 154 uA at 0.25 V of drop needs about 7 um of lvt PMOS switch a unit
at ss, which adds about 1.1 pF to the high pad.

Cause: the lvt PMOS at minimum length is weak, and its capacitance per unit of
conductance goes as L^2 over the overdrive.

Fix: the PMOS switch takes about 0.4 V at ss (W 4 um), the NMOS switch 0.1 V,
and vcmref moves to 0.41 vdd, so source and sink still keep about 0.4 V each
at 1.71 V. The high pad in data carries 0.53 to 0.95 pF on-die over the
corners.

3.2 A long-channel lvt OTA pair starved its tail
------------------------------------------------

Symptom: 0.05 V across the tail at ss and -40 C, and the OTA gain collapsed.

Cause: pfet_01v8_lvt has a strong reverse short-channel effect (VSG at 5 uA is
0.96 V at L 4 um and 0.52 V at L 0.35 um).

Fix: the pair is W 16 L 0.35 in weak inversion with its well tied to the tail,
and 5 kohm of degeneration keeps the loop crossover near 1 to 2 MHz at -40 C.

3.3 The unit current was 16 % low
---------------------------------

Symptom: 125 to 133 uA a unit at ss from a unit-width reference diode.

Cause: the reference runs at about 1.3 V of VSD and the driver sources at
0.45 V, and channel-length modulation at L 0.35 um separates them.

Fix: the reference PMOS is 0.55 of the unit width, which gives 154.9 uA a
unit at tt.

3.4 The pad capacitance looked larger at low frequency
------------------------------------------------------

Symptom: the high pad read 1.15 pF at 100 MHz and 2.8 pF at 1 MHz.

Cause: the sources' gate-drain capacitance let the pad move vbp, and the
sources' 40 mS of transconductance turned that into pad current.

Fix: 10 pF of cap_mim_m3_1 from vbp to vdd inside tx_drvcore. The same
coupling would have made the swing depend on the pattern.

3.5 Driving both pads gave negative capacitance
-----------------------------------------------

Symptom: the sink-side pad read a negative capacitance with vcm free.

Cause: the Miller path from vcm through the OTA to the sinks is an active
conductance at the pad.

Fix: driver_ac drives one pad through 50 ohm and holds the other pad and vcm
at AC ground, so the pad capacitance is the on-die value at 100 MHz.

3.6 The kit's mismatch needs mult beside m
------------------------------------------

Symptom: a 17-unit group drew the mismatch of a single unit.

Cause: the kit draws one sample an instance and scales it by
1/sqrt(w l mult), and m alone does not enter that.

Fix: every multiplied device carries mult equal to m.

4. Duty-cycle detector
======================

4.1 The decision remembered its last state
------------------------------------------

Symptom: decisions were not monotonic in the input, and the same at
reltol 1e-5.

Cause: the SR latch hung directly on the StrongARM outputs, and its
state-dependent load started each evaluation about 10 mV apart.

Fix: an inverter on each StrongARM output ahead of a NOR latch.

4.2 Swapping did not cancel the offset
--------------------------------------

Symptom: 15.4 mV of offset sigma over 16 samples, and 8.8 mV left after
averaging both input orders.

Cause: the tail kicked both comparator gates by about 160 mV through 20 kohm
of select and swap switches, so switch mismatch became an offset that keeps
its sign under swap.

Fix: 0.25 pF of cap_mim_m3_1 on each comparator gate. The sigma fell to
4.6 mV and the residual after swapping to 0.29 mV.

4.3 The input pair went into triode before regeneration
-------------------------------------------------------

Symptom: the pair's drains reached ground before the outputs separated.

Cause: long latch devices and heavy output nodes against a strong input pair.

Fix: an 8 um by 0.25 um input pair and 1 um by 0.15 um latch devices.

4.4 Comparisons in the bench wrote files
----------------------------------------

Symptom: ``let d = a > b`` wrote a file in the dcc bench.

Cause: ngspice's control language reads ``>`` and ``<`` as redirection.

Fix: gt, lt, eq and ne in every comparison.

4.5 The window trip points sat low of the ladder taps
-----------------------------------------------------

Symptom: +70 and -80 mV trip points against taps at +75.6 and -76.1 mV.

Cause: the reference side recovers from the strobe kick through the 23 kohm
tap as well as the switches, more slowly than the vcm side.

Fix: superseded by note 4.8, which puts 1 pF on each tap.

4.6 The lower window check never decided at ss_cold
---------------------------------------------------

Symptom: with vcmref from tx_bias (0.70 V at ss_cold) and the lower tap
selected, dcd_out kept its old state for every vcm within 0.3 V of vcmref.

Cause: the NMOS input pair had about 0.65 V of gate voltage, near its
threshold at ss and -40 C, so x and y never separated during the strobe.

Fix: a PMOS input pair and a ladder centred on vcmref (note 4.7).

4.7 A standard PMOS pair never regenerated at ss_cold either
------------------------------------------------------------

Symptom: dcd_out stayed high for every window case (window_errors 5).

Cause: pfet_01v8 has a threshold magnitude near 1 V at ss and -40 C. At W 16 um, L 0.35 um
and 1.0 V of source-gate voltage it drew 0.75 uA, against 435 uA for the
lvt device.

Fix: an lvt pair (W 24 um, L 0.5 um), enlarged to 12 um2 because the lvt
mismatch coefficient is higher (10.9 against 5.9 mV um). The larger gates
slow the settling after a swap (0.31 mV left after 1 us at ss_cold, against
-0.06 mV before), which is still below 0.12 ps.

4.8 The trip points moved with the tap impedance
------------------------------------------------

Symptom: the lower trip point was -103 mV at ff_cold against a -77.5 mV tap.

Cause: after each strobe kick the reference side recovers through the
23 kohm tap, while vcm recovers from a 25 ohm source.

Fix: 1 pF of cap_mim_m3_1 on each tap. The trip points are now -81.4 to
+79.1 mV at every corner.

4.9 The dcc bench's window check failed with the new ladder
-----------------------------------------------------------

Symptom: window_errors 2 in the dcc bench.

Cause: the bench fed vcm and vcmref at vdd/2, far from where tx_bias puts
vcmref.

Fix: the bench sets vcmref to 0.4175 vdd through 14 kohm and moves vcm about
it. The window bench now checks the window with vcmref from tx_bias.

5. Serializer and tap generator
===============================

5.1 The first serializer bench ran 14 minutes for 64 ns
-------------------------------------------------------

Symptom: the bench was stopped after 14 CPU minutes.

Cause: ``.tran 2p`` caps ngspice's step at 2 ps, and the bench holds about
1,100 BSIM4 devices at about 40 ms a time point.

Fix: ``.tran 20p``, with the step control still refining the edges, and eight
words instead of sixteen.

5.2 One bit came out of main twice
----------------------------------

Symptom: the word 0x0001 gave two ones on main, the second two UI after the
first.

Cause: the falling-edge flip-flop of the tap generator took its complement
from the latch's storage node, and the clocked inverter behind it slowed the
slave to 280 ps, past the final mux's capture edge.

Fix: the complement comes from a second slave latch fed through an inverter
from the master, so both slaves open on the same edge.

5.3 Stage 3 left 0.1 ns of setup into the tap generator
-------------------------------------------------------

Symptom: e arrived 0.41 ns after the clk1500 rising edge at tt.

Cause: an inverter pair meant to centre the data added 140 ps, and the
stage 3 select path took 180 ps.

Fix: the pair was removed and the select switches and the mux output buffer
enlarged. The tap generator captures stage 3 a full clk1500 period after
launch.

5.4 Stage 2 to stage 3 had 0.24 ns of setup
-------------------------------------------

Symptom: the hop from stage 2 into stage 3 was the tightest at tt.

Cause: stage 3 sampled half a clk750 period after clk375 moved, less the
divider and mux delays.

Fix: stage 3 samples on the rising edge of clk750 (0.95 ns of setup and
0.30 ns of hold at tt). The latency grew from 18 to 20 UI.

5.5 Register hops in the tap generator had 0.20 ns of setup
-----------------------------------------------------------

Symptom: half a clk1500 period less 140 ps of latch delay.

Cause: tx_latch drove three latch inputs.

Fix: a register latch of twice the widths of tx_latch.

5.6 The order check counted nothing
-----------------------------------

Symptom: the check printed zero errors while ngspice printed
``vector ! is not available``.

Cause: the control language has no ``!=``, so the comparison failed and left
the count as it was.

Fix: ``<>``. Any ngspice error now voids the run.

5.7 Six bits out of place at the calibrated code at ss_cold
-----------------------------------------------------------

Symptom: at ss_cold the serializer bench counted 6 bits out of place at the
calibrated code (65, clk1500 even-odd difference +35.1 ps), although every
hop kept its margins (0.166 ns of setup, 0.313 ns of hold).

Cause: all six samples belonged to UI 127, the last UI that the order check
samples, on main, mainb, pre, preb, post and postb. At ss_cold the first
clk1500 rising edge comes 1.63 ns into the run, so UI 127 is sampled 51.09 ns
in, after the 51 ns transient has ended. The failed measure left each sample
at the threshold, and the check counts such a sample as wrong. The same deck
run to 53 ns shows the expected levels on all six outputs at that time, and
its waveforms match the 51 ns run up to 51 ns.

Fix: the mission runs last 52 ns, and a sample past the end of the run is
reported and still counted as wrong. With this change the serializer bench
(signoff sim at tt, ss_hot, ss_cold and ff_cold) finds no bit out of place
at the calibrated code at any corner. Setup and hold at the calibrated codes
are unchanged, apart from two captures in the added nanosecond (0.9 ps less
tapgen_fall hold at ss_cold and 0.5 ps less stage 2 setup at ff_cold, neither
the least margin). At the range ends of the slow corners the counts moved
from 254 and 320 to 246 and 317 at ss_hot and from 288 and 330 to 272 and
327 at ss_cold, which still fail for the reason of note 7.13.

5.8 A hop search found the same clock edge twice
-------------------------------------------------

Symptom: on the interpolating corrector the serializer bench failed the
tapgen_rise hop at code 127 at tt with "clock clk1500 crosses mid-rail more
often than once a period", and the stage 3 hop at the calibrated code 25 at
ss_hot with no clock edge found after 50.66 ns.

Cause: each capture search started 1 ps after the edge just judged. Inside
one 20 ps time step the search could find that same edge again, until the
loop's limit of twice the periods of the run tripped. At ss_hot the loop's
guard (search start plus one period before the end) let a search begin 1 ps
after the run's last clk750 edge, 1.336 ns before the end, and the next
edge fell at the end of the run.

Fix: the next search starts a quarter period after the edge, so every
capture edge of the run is judged once and none after its last one. At
ss_hot the calibrated code then reads 0.155 ns of setup and 0.349 ns of
hold, and at tt code 127 0.108 ns of setup (signoff sim serializer at both
corners on the interpolating corrector, before and after).

5.9 The register hops moved with the clock's duty cycle
-------------------------------------------------------

Symptom: serializer_setup failed at DCC code 127 at tt, ss_hot and ss_cold
(0.108, 0.096 and 0.103 ns, clk1500 even-odd difference +140.8, +198.7 and
+202.5 ps) and serializer_order at code 127 at the slow corners (334 and
329 bits out of place), while the calibrated code and code 0 passed.

Cause: each one-period delay in tx_tapgen was a rising-edge flip-flop
followed by a falling-edge one, so both register hops were half-period
hops that moved by half the even-odd difference in opposite directions
(note 7.13).

Fix: every register is one rising-edge flip-flop (master, slave and a
second slave behind an inverter, so the true and complement outputs move
together) followed by three inverters (1.26/0.42 um at L 0.4, 0.84/0.42 um
at L 0.3, then 2/1 um) that hold the outputs still for at least 0.15 ns
after the edge at ff_cold. Every register hop is a full period, rising edge
to rising edge, and the serializer bench's tapgen_fall hop is gone because
nothing captures on the falling edge. Ports, final multiplexers, latency
and polarities are unchanged, the block has 374 MOSFETs against 398, and
its clock load fell by 14 to 16 %. The first cut, two inverters at L 0.5,
held the outputs 0.50 to 0.60 ns at ss and left tapgen_rise 0.060 ns of
setup at ss_cold.

In signoff sim serializer at the four corners on the corrector of 7bff1f9,
every hop keeps at least 0.157 ns of setup and 0.199 ns of hold at codes 0,
calibrated and 127, and no bit is out of place. An exploratory deck with
ideal complementary clk1500 sources (not committed) holds every hop's
margins from -400 to +400 ps of even-odd difference at every corner. The
bits stay in place from -210 to +210 ps at ss_cold, -250 to +210 ps at
ss_hot, -300 to +300 ps at tt and -400 to +300 ps at ff_cold. Beyond that
pre and preb, which leave the final multiplexers 70 to 110 ps ahead of main
because of their lighter load per unit of drive, are sampled at main's
delay after they have moved on; that skew was there before and is not
changed.

5.10 pre and post left the tap generator up to 98 ps ahead of main
------------------------------------------------------------------

Symptom: on an exploratory deck with ideal clk1500 sources (not committed),
pre and preb crossed mid-rail 63 to 98 ps and post and postb 34 to 68 ps
ahead of main at the four corners, and beyond +-210 ps of even-odd
difference at ss_cold the order check found pre and preb already moved on
at main's sampling point (note 5.9). The same skew reaches the predrivers,
so the pre- and post-cursor taps switched ahead of the main tap.

Cause: the middle stage of each multiplexer's output driver grows with its
drive, but the stage before it is the same in every multiplexer, so main's
first stage carried about five times the load of pre's and two and a half
times that of post's. Output load alone could not close it: 2 and 3 um
gate loads on pre took the skew at tt from -77 only to -57 and -48 ps.

Fix: tx_tapgen_mux brings out its selb node, and pre and preb each get a
spare middle stage of four units (2/1 um, m=4), post and postb one of
three, so every first stage sees main's load; a 0.42/0.84 um gate load at
L 0.5 on each of the four outputs takes up the rest. The spare stages
drive nothing. pre, preb, post and postb now cross within 5 ps of main at
every corner, main's own delay is unchanged (217.2 ps rising and 226.1 ps
falling at tt), and the block has 390 MOSFETs. With ideal clocks every
bit is in place from -280 to +280 ps at tt, ss_cold and ff_cold; at ss_hot
4 and 28 bits are out of place at -280 and +280 ps, cause not found. In
signoff sim serializer at the four corners on the two-node corrector
(21ac556) every hop keeps at least 0.159 ns of setup and 0.198 ns of hold
at codes 0, calibrated and 127, with clk1500 even-odd differences from
-79.3 to +258.8 ps, and no bit is out of place.

6. Predriver
============

6.1 The idle gate could force one polarity only
-----------------------------------------------

Symptom: with idle high and idlepol low, one rail still followed the data.

Cause: a NAND after the tap mux can only force its output high.

Fix: idle gates the data enables as well, and a static force leg on each rail
drives either level.

6.2 The tap select made the pull-up depend on the unselected input
------------------------------------------------------------------

Symptom: the two rails differed by 30 ps on the rising edge.

Cause: in an AOI select the unselected data PMOS sits in parallel with its
enable, so the toggling post or pre stream changed the pull-up.

Fix: two tristate legs with the enable device next to the output.

6.3 m on a bench subcircuit did not reach the kit devices
---------------------------------------------------------

Symptom: a 17-unit switch load drew the gate charge of one unit.

Cause: the kit's devices are subcircuits, and the outer multiplier did not
reach them.

Fix: m and mult on every kit device line, as tx_predrv does with m={units}.

6.4 The common mode jumped 110 mV when idle was released
--------------------------------------------------------

Symptom: vcm_excursion_mv was 99 at the idle-to-data change at tt.

Cause: the NMOS half of each data leg came on one gate before the PMOS half,
so both rails of a segment sat low for about 300 ps and both NMOS switches
turned off.

Fix: overlap gates at the outputs (gp a NOR and gn a NAND of the own drive
and a delayed copy of the other rail). Every switch is on whenever the rails
disagree. The excursion fell to 5.5 mV, at about 60 % more predriver current.

6.5 Weak bench buffers lost bits at 1010
----------------------------------------

Symptom: the common mode fell 300 mV in the 1010 part of the driver bench.

Cause: a 2 um bench inverter gave 300 ps edges into the 82 fF of predriver
inputs on main.

Fix: bench inverters sized for about 60 ps edges.

6.6 One post code was wrong at -40 C
------------------------------------

Symptom: deemph_step_db was 1.75 at tt and -40 C.

Cause: the static enable gates were minimum size and not multiplied, so the
8-unit segment changed over too slowly.

Fix: the static gates are multiplied by units like the data path.

6.7 The de-emphasis figure voided a run of a broken driver
----------------------------------------------------------

Symptom: with the CM OTA inputs swapped, the driver bench stopped on a
logarithm of a negative ratio and printed no swing.

Cause: a driver with no swing gives a zero or negative flat amplitude.

Fix: the ratio takes magnitudes with a small offset, so swing_vppd prints and
fails its row.

7. Clock path
=============

7.1 The interpolating node never reached the sense threshold
------------------------------------------------------------

Symptom: the DCC pulses stayed below 1.5 V.

Cause: the interpolating node carried about 20 fF, twice the estimate, and
its discharge slowed near 0.7 V where the switch and source ran out of
headroom.

Fix: sense inverters with a threshold near 1 V, so the crossing stays on the
straight part of the ramp.

7.2 The reference ramp collapsed at the clock crossing
------------------------------------------------------

Symptom: the ramp fell 1 V in a few picoseconds and then crawled, for a
130 ps reference delay.

Cause: the steering pair was driven by ckb_p and ckb_n, which cross at
mid-rail, so both switches were half off and the source node collapsed.

Fix: a cascode under each steering pair and a local complement of the input,
so each pair makes before it breaks.

7.3 The even-odd difference drifted 100 ps after start-up
---------------------------------------------------------

Symptom: the duty drifted for 10 ns after the clock started.

Cause: the interpolating node discharged to ground after its crossing, every
source left saturation once a cycle and kicked the bias through about 500 um
of source width.

Fix: a clamp NMOS on each steering node picks up the current once the node
has crossed. The drift after 2.7 ns is under 2 ps.

7.4 Binary step errors at codes 8, 16 and 32
--------------------------------------------

Symptom: steps 0.2 to 1.2 ps too large at the binary boundaries.

Cause: the steering gates coupled into the code lines, whose complements came
from minimum inverters.

Fix: both polarities of every code bit are buffered inside the DCC, with
drivers sized by bit weight.

7.5 The step bowed across the code range
----------------------------------------

Symptom: 3.4 ps steps at code 0 against 2.9 ps mid-range, and 24 ps between
the two phases at code 32.

Cause: the precharge could not restore the interpolating node within the
short low phase, and near the code ends one start crossed before the late
branch took over.

Fix: a larger precharge, a MIM on the interpolating node and fixed halves of
32 early and 31 late units.

7.6 The corrector lost its clock at ss
--------------------------------------

Symptom: no clock at codes 0 to 35 at ss and -40 C, and at codes 0 and 1 at
ss and 105 C.

Cause: at 1.71 V the p-phase crossing (330 ps after the rising input edge at
code 0) came after the falling input edge, which reset the interpolating node
before the set pulse formed.

Fix: each phase evaluates in a window that closes three gate delays after the
falling input edge, and the set pulse is cleared one gate after the window.
The precharge devices grew and the interpolating MIM shrank. The clock now
passes at every code and every corner.

7.7 The range at ff_cold was short
----------------------------------

Symptom: 80.6 and 76.6 ps of range at ff_cold, short of 90 ps.

Cause: at ff_cold the MIM sits at its low corner and the gates are fast, so
the reference delay is short.

Fix: the ramp source was cut from 87 to 56 devices, which lengthens the
reference delay by about a third.

7.8 The 3 ps step and the 90 ps range do not both hold
------------------------------------------------------

Symptom: the largest step is 4.0 ps at ff_cold, 5.6 ps at tt and 14.8 ps at
ss_cold, against a row of 3 ps.

Cause: from code 32 to 63 there are 31 steps that must add up to 90 ps, so
each must lie between 2.90 and 3.00 ps, a 3.3 % window. The step is set by a
reference delay made from a mirrored current into MIM and MOS capacitance,
which moves by about 40 % between the capacitor corners alone. At the slow
corners the low codes also leave c15_p high for only about 150 ps, which the
output latch and tx_clkdist shorten unevenly.

Attempts: (1) all 63 units steered with no fixed halves and no interpolating
MIM gave 9.5 ps at code 0; (2) fixed halves with the evaluation window gave
3.8 ps at tt but only 86 and 80 ps of range at ff_cold; (3) the present
design meets the range everywhere with the steps above.

Status: open. A reference delay locked to the clock period (a ramp current
from a MIM switched once a period, so that the ramp time depends on a
capacitor ratio, a voltage ratio and the period) would meet the row, and
needs a change of the tx_dcc bias.

7.9 The span followed where the crossing sat, not the reference
---------------------------------------------------------------

Symptom: with 64 codes the range was 108 ps at ff_cold against 253 ps at
ss_cold, and the step grew to 14.8 ps at ss_cold.

Cause: exploratory transients of tx_clkbuf, tx_dcc and tx_clkdist alone (45 %
bench clock, one transient a code, timed after 3 ns, outside the benches) put
the late start at 131 to 167 ps after the window opens over eight corners, so
the mirrored reference moves by about 12 % either way. The spread came from
the interpolating node. At the codes where most units start early it crossed
before the late start (the p cell at code 63 at 120 ps at ss_cold, 24 ps ahead
of its late start), and there the crossing follows one over the early
current rather than the split of the units.

Fix: 128 codes over 254 units, fixed halves of 64 early and 63 late units, and
a unit current of 0.63 uA on a line of its own, so the node crosses after the
late start at every code at tt and at the fast corners. The ramp moved to a
mirror of its own (vbr) and grew to 80 devices, which sets 94.6 and 91.4 ps of
range at ff_cold.

7.10 The corrector doubled the duty error of its input at ss
------------------------------------------------------------

Symptom: at code 64 at ss_cold the even-odd difference was -140 ps with the
45 % bench clock, +28 ps with a 50 % one and +200 ps with 55 % (exploratory
runs as in 7.9), a gain of 2.5 on the input's error.

Cause: the cell whose input has the shorter low phase had not recovered when
its window opened again. Its late steering node started at 0.55 V against
0.70 V, and its ramp and ramp switch node started lower, so it fired 15 to 18
ps earlier than the other cell.

Fix: the window takes both of its inputs from single inverters rather than a
three-gate delay, clamps hold the ramp and the crossed node off the rail, and a
second dump lifts the late steering node when the window closes. The window
still closes 170 to 225 ps after the falling input at ss_cold (design review
finding 40). The gain fell to 2.2 at ss_cold, 1.3 at tt and 1.15
at ff_cold. A window set by the rising edge and cleared after the crossing
made both cells independent of the input's duty at ss_cold, but its chain
from the crossing back to the precharge was longer than a period at tt, so it
was not kept.

7.11 A period-locked ramp current was not kept
----------------------------------------------

Symptom: the plan's reference, a 32 fF MIM charged to VDD while ckb_p is low
and dumped into a diode-connected mirror while it is high, gave late starts
of 126 ps at ff_cold, 135 ps at tt and 213 ps at ss_cold (exploratory runs as
in 7.9), a wider spread than the mirrored current's 131 to 167 ps.

Cause: the ramp itself is under half of the late start, the rest being the
delays of the window, the ramp switch and the late inverter, which no
reference sets. The pumped mirror also has no current in the DC operating
point, because the clock is still, and took 10 to 15 ns to settle, so every
bench that starts from the operating point would have started from an
unsettled corrector.

Fix: none. The ramp stays on a current mirrored from ibias.

7.12 The low end of the range at the slow corners
-------------------------------------------------

Symptom: the steps are 2.2 ps at tt and 1.6 ps at ff_cold but 7.2 ps at code 1
at ss_hot, 7.5 ps at ss_cold and 60 ps at ss (1.89 V, -40 C, high passives),
against 3 ps (exploratory runs as in 7.9, codes 0 to 2, 63 to 65, 126 and 127).

Cause: with the 45 % clock, code 64 already sits 85 to 140 ps below an even
clock at ss, so code 0 leaves clk1500 high for 150 to 180 ps. The p cell's
crossing at code 0 comes close to its window's end, the set pulse narrows, and
the output latch and tx_clkdist shorten the short high phase further. The
range at ss is about twice that at ff_cold, so no unit current meets both the
90 ps range at ff_cold and 3 ps steps at ss.

Status: open, recorded as the fourth attempt on dcc_step.

7.13 The serializer cannot hold its margins at both range ends
--------------------------------------------------------------

Symptom: serializer_setup fails at code 0 at every slow corner, as it did with
64 codes.

Cause: the tap generator's two half-period hops share one clock period. In the
serializer bench of the 64-code circuits at ss_hot (signoff sim of e2c595d,
calibrated code 53,
clk1500 even-odd difference +48.8 ps), tapgen_fall had 0.154 ns of setup and
tapgen_rise 0.175 ns. Each moves by half the even-odd change in opposite
directions, so both stay at 0.15 ns only for even-odd differences from +41 to
+99 ps, a 58 ps window. The range rows put the two ends at least 180 ps apart,
so at least one end misses by 60 ps or more whatever the corrector does. At
tt the window is -121 to +155 ps and at ss_cold -76 to +107 ps.

Status: closed by the rising-edge registers of note 5.9, whose hops no
longer move with the even-odd difference.

7.14 clk1500b stopped at the lowest codes at ss_cold
----------------------------------------------------

Symptom: at ss_cold, codes 0 to 8 left clk1500b high while clk1500 still
toggled (design review finding 33), and the start-up bench found no clk187
at code 0 at ss_cold (signoff sim of fd913d9).

Cause: at those codes c15_p is high for 110 to 140 ps and does not reach the
rail, because the p cell's crossing comes late and its sense NOR switches on
the flat tail of the interpolating node (finding 32). tx_clkdist drops so
short a phase.

Attempts, none kept (exploratory transients of the clock path at ss_cold,
ss_hot, tt and ff_cold, codes 0 to 8, 63 to 65, 126 and 127, checking both
clk1500 and clk1500b): a NOR pull-up of 6 and 10 um or 8 and 12 um in place
of 2.5 and 5 um, and a NOR pull-down of 0.6 and 1.5 um length, left codes 0
to 8 without clk1500b at ss_cold and ss_hot; a hold of four inverters that
kept c15_p and c15_n in each state for a set time stopped the clock at every
code; the window chain without its two load inverters closed the window
before the code-0 crossing at ss_cold.

Status: open (startup_clock at ss_cold, the serializer rows at code 0).

7.15 The output latch ran its reset a stage ahead of its set
------------------------------------------------------------

Symptom: code 64 sat at -113 ps at ss_cold against -67 ps from the 45 % input
alone, and the low codes stopped clk1500b at ss (7.14).

Cause: the p pulse raises c15_p through two stages (it pulls c15_n low, then
the keeper PMOS lifts c15_p), while the n pulse pulled c15_p low directly, so
every high phase came out about 60 ps short (design review finding 41).

Fix: the reset passes two inverters before its pull-down. The range became
symmetric and narrower at the slow corners (exploratory runs as in 7.9):
153.5 and 157.7 ps at ss_cold with a largest step of 2.87 ps, 166.5 and
187.4 ps at ss_hot with 3.97 ps at code 127, 118.4 and 118.6 ps at tt and
94.3 and 91.7 ps at ff_cold, and every code from 0 to 8 clocks both clk1500
and clk1500b at tt, ss_hot, ss_cold and ff_cold. Code 64 now sits within
35 ps of an even clock at those corners, near where the logic balances.

7.16 A pumped ramp reference did not follow the period
------------------------------------------------------

Symptom: with the ramp mirror fed by two MIMs dumped into the vbr diode on
ckb_p and ckb_n (doc/attempts/dcc_step_5.txt), the clock bench found no
clk1500 edges at codes 0 to 72 at tt and ss_hot, 0 to 64 at ff_cold and
every code at ss_cold, and the startup bench found no clk187 at ss_cold.
Settled after 25 ns, the late start was 106 ps at ff_cold, 141 ps at tt and
188 to 205 ps at ss_hot, a wider spread than with the mirror from ibias.

Cause: the pump sets an average current, so vbr integrates many dumps and,
from an operating point with no current, was still far from its value at
2 ns. The charge a dump moves is C_pump (VDD - V_vbr) and the ramp runs
from VDD to the late inverter's threshold, so the voltage ratio rests on an
NMOS gate voltage and an inverter threshold, and about 40 ps of gate delay
at tt lies in no ratio. The late branch's handoff to the interpolating node
also scales the span by 0.87 at ff_cold and 1.17 at ss_hot against the late
start itself.

Fix: none kept, and the ramp stays on the mirror from ibias. A reference
for this corrector must reach its value within the first clock period (a
conversion of each period into a voltage rather than an average), take
both voltages of its ratio from one divider, and keep the ramp node's MOS
capacitance and the handoff small or inside the ratio. The runs were made
on a scratch clone of 73801fc (clock at four corners, startup at tt and
ss_cold, before and after).

7.17 A code step across 63 and 64 dropped a clk1500 cycle
---------------------------------------------------------

Symptom: the clock bench's carry runs step the code 24 times across 31 and
32, 63 and 64, and 95 and 96, with the bit that rises on the way up 150 ps
early or late against the others, at 16 phases of the corrector's clock. On
the corrector of 285fe95 one step across 63 and 64 gave a 1351 ps period on
clk1500 and clk1500b at ss_cold (carry_lost_periods 2) and three did at
ff_cold (1378 ps, 6). tt and ss_hot lost none, and no step across 31 and 32
or 95 and 96 lost a period.

Cause: the seven bits reached the steering pairs straight from the routed
logic, so a carry step showed code 0 or 127 for as long as the bits were
skewed. The line buffers added their own spread: with all inputs switched
together, the steering pairs handed over 62 to 70 ps apart at ss_cold,
because bits 0 to 2 were minimum devices with light loads.

Fix: a latch bank in tx_dcc clocked by clk187, transparent while clk187 is
low and holding while it is high, so every bit moves from the falling edge.
Complementary local clocks each come two stages from clk187. Each bit has an
input inverter, a transmission gate and a clocked feedback gate, bits 3 to 6
are built from one finger repeated with the bit weight, and bits 0 to 2 use
longer gates, 50 MOSFETs in all. The pairs hand over within 19.2 ps at tt,
25.9 ps at ss_hot, 26.9 ps at ss_cold and 25.5 ps at ff_cold, and no period
is lost at any corner (signoff sim clock at the four corners, before and
after). Range and step move by at most 0.19 ps. A step across 63 and 64
still moves one period by up to 10 % at ff_cold, mostly from the phase cells
themselves. flow/tx_ctrl.sdc gives the code ports 0.60 of the period of
output delay, as d16, so the code settles before the falling edge. The
startup bench sets the held nodes in the operating point, because its
dividers come up with clk187 high, and the plant makes its code changes in a
clk187 low phase and checks each one. With the register clocked from the
divider's clk187 the plant's skew at codes 60 to 62 rose by about 1 ps and
its balance code moved from 60.77 to 60.39 at tt; the coupling path was not
found. In the serializer bench of the clean-clone run of 6e2394a the tap
generator's falling-phase hop at code 0 at ss_cold has a clean clock again
(0.093 ns of setup and 0.310 ns of hold, clk1500 even-odd -154.9 ps against
-162.7 ps before), so serializer_hold is met at every code and corner; why
the register moved code 0 by 8 ps there was not looked into.

7.18 An interpolation between the two clock phases did not fit the half period
------------------------------------------------------------------------------

Symptom: with each phase interpolating between the rising edges of ckb_p and
ckb_n (doc/attempts/dcc_step_6.txt), the span from code 0 to 127 was 166.8,
172.3 and 177.9 ps at tt, ss_hot and ff_cold, against 351.4 and 186.4 ps at
ss_hot and ff_cold for the corrector in the tree, but the range from code 64
was 79.9 to 84.4 ps at tt and ss_cold against 90 ps, the steps at both range
ends were 3 to 9 ps, and codes 126 and 127 gave no clock at ss_cold.

Cause: the form's step is 2 T / N a code, a current ratio times the period,
and needs no reference to settle, but the interpolating node has to cross,
be sensed and be restored between the other clock's rising edge and the
cell's own next one, which is the other phase's half period (300 ps for one
of the two cells with a 45 % clock). The crossing comes up to 110 ps after
that edge, the latch that stops the current and turns on the precharge two
gates later, and the precharge last; at ss_cold that did not fit. With the
code current near its top the node reaches the sense threshold while the
late switch is still turning on, which makes the end steps. The mid-range
slope was 1.3 ps a code against the 1.74 ps of the equation, cause not
found. Making the output latch symmetric also showed that clk1500 follows
c15_n, whose rising edge came four stages after the reset against one after
the set, about +133 ps of even-odd difference at tt.

Fix: none kept in this form (note 7.19 gives the form that was kept).
The form needs the sense, the latch and the precharge inside about
150 ps at ss_cold, or two interpolating nodes a phase used on alternate
periods, so that each has a whole period to recover. Exploratory runs on a
scratch tree of 0d7578f at four corners, outside signoff; no divider,
serializer or startup bench was run on it.

7.19 Two-gate enables and an early restore made the interpolation fit
---------------------------------------------------------------------

Symptom: the interpolation of note 7.18 gave ranges of 79.9 to 84.4 ps at
tt and ss_cold, steps of 3 to 9 ps at the range ends and no clock at codes
126 and 127 at ss_cold.

Cause: three things ate the other phase's half period. The precharge ran on
after the own clock's edge until the crossed latch had cleared, two gates
after the early current had started, which shortened the pre-discharge,
and the gain was 1.3 ps a code against the 1.74 ps of the equation. A PMOS pull-up
on x barely conducts at the sense point of a standard NAND at ss_cold, so
the latch set about 100 ps after x crossed. And with the code current near
its top the node crossed while the late switch was still turning on.

Fix: each switch is driven by an inverter and a NOR, two gates from its
clock, a_on through a NOR with one input tied off so that both edges see
the same gate. The precharge PMOS is gated by the latch and the own clock
being low, so it stops one gate after the own edge, before the early
current starts. The NAND that sets the latch has an lvt PMOS on x, a second
PMOS on pulse_b starts the restore two stages after the crossing, and an
NMOS on the latch output lifts x one gate after it sets. The late switch's
NOR has 8 um PMOS. A 3.9 by 3.9 um MIM on x keeps x above the sense point
at B with 127 code units over the longer half period, and 470 fixed late
units (N = 597) set the gain. The vbr ramp mirror is gone. The output latch
keeps the symmetric drive of note 7.18. A phase cell has 72 MOSFETs and one
MIM. In the clock bench at the four
corners (signoff sim clock) the ranges are 91.75 and 120.02 ps at tt,
120.93 and 103.55 ps at ss_hot, 106.14 and 109.40 ps at ss_cold and 117.01
and 90.26 ps at ff_cold, the largest step 1.96 to 2.64 ps and no clk1500
period is lost in the carry steps; the span from code 0 to 127 is 207 to
225 ps at every corner, against 186 to 351 ps before. Variants with 455 fixed units
(same MIM) and with 490 units and a 3.75 um MIM missed range high at
ff_cold (88.8 ps) and the step at ss_cold (3.02 ps).

The node still restores after the own clock's edge at every corner (design
review finding 56), so each period starts from a level the one before left.
That puts the balance code below reset, about 53 at tt and 25 at ss_hot, and
the even-odd difference at code 64 at +25 ps at tt and +95 ps at ss_hot, and
it makes the plant settle more slowly after a code jump (note 10.6). The
reviewer's crossed corners, ripple and mismatch runs (findings 57 to 65)
are not met by this form.

7.20 One interpolating node a phase had no time to be restored
--------------------------------------------------------------

Symptom: with a 45 % clock the logic balanced the corrector of note 7.19 at
codes 53, 25, 15 and 48 at tt, ss_hot, ss_cold and ff_cold, 38 codes apart,
and code 127 then sat 140 to 203 ps of even-odd difference above the
balance (design review findings 56 and 66).

Cause: a node must cross, be sensed and be restored between the other
clock's rising edge and its own next one, which is the other phase's half
period, 300 ps for one cell with a 55 % or 45 % clock. The crossing alone
can come 100 ps after the other clock's edge, so the node was restored
after its own edge and every ramp started from a level the period before
had left.

Fix: two interpolating nodes a phase (xa and xb) used on alternate
periods, so each node has more than a whole period to be restored. Each
node has its own MIM (5.5 by 5.5 um, since 127 units over the longest half
period must stay above the sense point), an 8 um precharge PMOS, its own
early and late switches, enables and crossed latch; the DAC, cascodes and
dumps are shared, and the pulse to the output latch is the NAND of both
nodes. A select latch with lvt keepers is flipped by the late enable of
the node in use, half a period before the next own edge. vcas sits on
about 1.5 pF of MIM, which takes its ripple from 24 to 42 mV down to 2 to
4 mV (finding 59). N is 687 units of 0.8 uA: 559 fixed late units, one early
unit that is always on (without it code 0 passed no early current and the
step from 0 to 1 was 4.7 ps at tt and 9.4 ps at ss_hot) and the 127 code
units. The cell has 293 MOSFET instances.

Failures on the way, in order: a select latch flipped by the node's own
crossing changed 190 to 220 ps after the other clock's edge, too late for
the next own edge, so one node was used every period; the late current
started 105 ps after the other edge until its dump was gated by the other
clock rather than one stage after the enable; a node left low and selected
by the operating point was never precharged until the precharge gate took
an own-clock-low term; the pulse NAND's series NMOS were too weak and the
reset pulse peaked at 0.87 V, so clk1500 ran at half rate; xa and xb crossed
4 to 5 ps apart and the even-odd difference alternated by 23 ps until the
NAND took two stacks in opposite order; and the select latch's operating
point sat at 0.8 V, which left the n cell silent for 2.4 ns at ss_cold until
its keepers were made lvt. Some codes still drop or stretch a period in the
first nanoseconds, so the clock decks read the even-odd difference from
3.5 ns.

Result (signoff sim clock, dcc_duty, dcc_match and startup on the netlist
of 586e797): range 128.9 and 124.1 ps at tt, 119.4 and 116.4 ps at ss_hot,
140.3 and 143.0 ps at ss_cold and 126.9 and 124.8 ps at ff_cold; largest
step 2.23, 2.17, 4.23 (codes 125 to 126) and 2.02 ps; restore margin with a
55 % clock 467, 301, 310 and 574 ps; even-odd difference at code 64 with a
50 % clock +1.7, +12.6, -3.1 and -7.1 ps; no period lost in the carry steps;
clk187 from reset at every code and corner. The 45 % clock balances at
codes 29, 21, 31 and 37, 16 codes apart against 38. A 55 % clock balances
at 97 and 101 at tt and ss_cold, but a 40 % clock does not balance inside
the range (code 0 reads +11.1 and +0.2 ps), because the even-odd difference
at code 64 moves by 139 ps from 50 to 40 % against the 108 ps that
2T (1 - 129/N) gives. Under the kit's mismatch at tt (8 samples) the
ranges hold and the step at 63/64 reaches 4.77 ps in one sample.

7.21 The corrector's delay drifted for 60 ns after start-up
-----------------------------------------------------------

Symptom: the first lane at ss_cold on the two-node corrector ran 255 bits
with no error, but its far-end eye was 0.806 UI wide against the model's
0.912 UI (13.1 % apart, 0.5 % before), and the pad crossings drifted late
by about 27 ps from 20 to 85 ns with no pattern of 2, 4 or 16 UI.

Cause: vbn, the gate line of every DAC and fixed unit (about 12 pF of
gates), settles about 9 mV below its operating point once the clock runs,
and its 20 uA diode gave it a time constant of tens of nanoseconds. An
exploratory deck of the clock path at ss_cold (code 64, 60 ns) put the
clk1500 delay at 266.5 ps at 5 ns, 281.0 ps at 20 ns and 300.6 ps at 58 ns
with vbn moving from 0.729 to 0.721 V. vcas moved by less than 1 mV. The
clock benches read two periods from 3.5 ns and did not see it.

Fix: vbn from 160 uA into 200 units (the same 0.8 uA unit). In the same
deck the delay reads 291.1, 302.9 and 307.3 ps at 5, 10 and 20 ns and
307.8 ps at 58 ns; 80 uA into 100 units settled by 30 ns. It costs
0.25 mW.

7.22 A late dump at the crossing met the 40 % clock and broke the lane
-----------------------------------------------------------------------

Symptom: on the corrector of note 7.21, a 40 % input clock read +14.2 ps
of even-odd difference at code 0 at tt and +9.9 ps at ss_cold, so it had
no balance inside the range (design review finding 73). At code 64 the
difference moved 139 ps from 50 to 40 %, more than the input's own
133.3 ps, where 2T (1 - 129/N) gives 108 ps.

Cause: an exploratory deck of the clock path at tt and code 64 timed each
stage from the input crossings at 40, 45 and 50 %. tx_clkbuf passes the
duty through (ckb_p high 2.8 to 2.9 ps longer than the input at every
duty), and the early and late enables turn on at the same delays in both
phases at every duty. The late current did not: the node in use bottoms
near 0.3 V and stays on the late current until the other clock falls, and
how long it rests there follows the input duty. With a 40 % clock the
late current of the phase with the shorter own half period took over about
8 % faster (8.0 against 7.3 mV/ps), so the two phases' nodes crossed 0.9 V
1.9 ps apart instead of about 10 ps, and the corrector added about 6 ps to
the duty error instead of taking 25 ps off.

Tried: the late dump of each phase gated by NAND(oth, NAND(crossed_xa,
crossed_xb)) in place of oth_b, so the late current also goes to its dump
once the node in use has crossed (eight MOSFETs a phase), and N from 687
to 727, because the dump raised the gain at ss_cold to a largest step of
3.09 ps. It met every clock, duty, mismatch-range and start-up row at the
four corners, with balance codes 12 to 94 at tt and 61 to 68 at ss_cold,
a largest step of 2.61 ps at ss_cold and a carry step under mismatch of
3.09 ps. On a clean clone of it (3c758d8) the lane at tt ran with no error,
but at ss_hot and ss_cold main's even-odd difference in the corrector plant
moved by 6.7 to 20.1 ps within each code's window, against 2 ps for a
settled code, and at ff_cold clk187 had moved its phase so that a code
change met its high phase; the lane could not be calibrated at those three
corners (doc/attempts/dcc_balance_code_min_3.txt).

Not kept: 3fff3f0 restores the netlist of note 7.21. The plant's window
showed a clean two-period alternation (at ss_cold code 64 main's even-odd
difference read 18.5, 5.7, 18.4, 5.8 ps): the crossed latch of the node in
use cleared only 9 to 10 ps before the other clock's edge, so the dump's
turn-off waited on the NAND of the two latches, whose single stack let
xb's dump go 18.6 ps later than xa's. A later round (attempt 4, not
integrated) drew that NAND as two stacks in opposite order, put the select
PMOS of each latch's clear on the supply side, made the NAND's pull-ups
0.8 um and added weak pull-ups that set the latches at the operating
point; the plant settled to 1.2 ps and the lane ran with no error at
ss_cold, ss_hot and ff_cold, but the same pull-up sets both the duty
correction and the ss_cold gain, and a 0.2 um change of it turns the
ss_cold correction over (doc/attempts/dcc_balance_code_min_4.txt).

Failures on the way, in order: a dump gated by a NOR of the two late
enables stayed on until the weak NOR pull-down followed them, so the late
switch first had to pull late_s down from about 0.7 V and took over about
50 ps later; an 8 um late-enable pull-down held b_on low while the crossed
latch of the shorter phase cleared late at ss_cold with a 40 % clock, so
code 0 read -190 ps; 8 um lvt sense PMOS left no clock at ss_cold with 40
and 55 % clocks (cause not looked into); 8 um late switches made the 40 %
change 2.7 ps larger; 18 pF more on vbn changed nothing.

8. Lane at the slow corner
==========================

8.1 main carried pulses that were no multiple of the UI
-------------------------------------------------------

Symptom: at ss (1.71 V, 105 C and -40 C) the pads carried pulses of 200 to
460 ps and the pad eye closed, while the serializer bench passed at ss.

Cause: the final mux driver of the tap generator (6/3 um) was sized for the
bench's stand-in of about 40 fF, but main and mainb carry the main inputs of
all 52 driver units and the detector, about 135 fF at ss and 105 C plus wire.
main took 300 ps an edge and never reached the rails at 1010. The serializer
bench's stand-in had a multiplier on a subcircuit instance, which did not
reach the kit's devices (note 6.3).

Fix: the final driver is three inverters at a fan-out of about 3, sized by a
drive parameter (3 for main and mainb). The serializer bench now loads main
and mainb with 52 predriver inputs, post with 15 and pre with 3.

8.2 mainb lost bits at ss and -40 C
-----------------------------------

Symptom: with the stronger driver, mainb still had 4 errors in 39 bits at ss
and -40 C.

Cause: the latches' clocked inverters had a PMOS stack only 1.5 times the NMOS
width, so falling data took twice as long as rising data at ss and -40 C and
reached the final mux 131 ps before it closed.

Fix: the data PMOS of tx_latch and of the tap generator's register latch is
doubled. The falling data now arrives 217 ps before capture.

9. Logic
========

9.1 The CM check passed on a rising common mode
-----------------------------------------------

Symptom: on a plant whose vcm settles 100 mV above vcmref, calibration started
and no CM time-out came.

Cause: the window check right after the bias wait caught vcm on its way
through the window.

Fix: the sequencer needs four passing rounds in a row (about 8 us), and the CM
time-out resets to 20 us to leave room for them.

9.2 A variable in always_comb warned in Icarus
----------------------------------------------

Symptom: Icarus warned that constant selects in always_* processes are not
fully supported, on the unrolled PRBS steps.

Cause: a variable declared inside always_comb.

Fix: the 16 steps are an automatic function.

9.3 A change of PRBS order kept the old state
---------------------------------------------

Symptom: found on reading the generator, not in a failing run. Going from
PRBS7 straight to PRBS15 would have continued from the 7-bit state.

Fix: the generator restarts from its seed on entry and on every change of
order.

9.4 Filtered cocotb cases counted as failures
---------------------------------------------

Symptom: in the runs of the variant builds, the case left out by the filter
was counted as failed.

Cause: cocotb lists filtered cases as skipped in results.xml.

Fix: skipped entries are ignored, and every expected case that did not run
counts as failed.

9.5 The settling wait was short for the measured filter
-------------------------------------------------------

Symptom: the plant runs measured a detector time constant of 319 ns at the
slow corner (ss, res and cap high, -40 C), against the 150 ns that the plan
assumed, so a 1 us wait is only 3.1 time constants.

Cause: the two transmission gates of about 120 kohm each at ss and -40 C in
front of the 0.25 pF comparator input capacitors, on top of res high and
cap high.

Fix: the settling wait resets to two units of 188 cycles (2.0 us, 6.3 time
constants). A register can still lengthen it, and the logic bench still
checks that no strobe comes less than 1 us after a change.

9.6 A range-out sent data from the range end
--------------------------------------------

Symptom: on the bench's never-flipping plant the logic ended the calibration
with code 0, range flag 1, running 1 and idle 0. On a plant with the
detector's swap switches tied straight, order 0 flipped at code 41 and order 1
walked to code 63, where data started. The plant's skew at code 63 is
+67.6 ps, against -0.9 ps at code 41. The case range_runs_out asserted that
the code stayed at 0.

Cause: tx_dcc_cal left the code where the search stopped, and tx_sequencer
went from CAL to DATA on the done bit without reading the range flag.

Fix: a range-out returns the code to the flip of order 0, or to the entry code
of the search when order 0 ran out, since order 1 only runs after order 0 has
flipped. The range flag and done are set, and tx_sequencer goes to PARK
(running 0, idle 1, idle pattern) as after a bias or CM time-out. The settling
waits and both input orders are unchanged.

9.7 Range-out park and the host override
----------------------------------------

The end of a calibration now depends on the range flag. Without it the code is
the mean of the two flips and data starts. With it the driver stays parked at
a code that was found by the search or that the search started from, so the
dividers and the logic keep a clock that was already seen during the search.
The range flag, done and running are read in the status register, and flip0
and flip1 record the code where each order stopped (an end code for the order
that ran out).

The host override leaves the range-out park. Writing the DCC register with the
override bit set forces the code at once, and the sequencer goes to DATA with
running set and the flag kept. The bias and CM time-out parks do not yield to
the override, because the common mode is not known to be good there, and the
bench now checks that the override leaves them idle.

The end of a calibration is listed below for each outcome of the search.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Outcome
     - Code
     - Range flag
     - Driver
   * - both orders flip
     - mean of flip0 and flip1
     - 0
     - data (running 1)
   * - order 0 runs out
     - entry code (32 after reset)
     - 1
     - parked (running 0, idle 1)
   * - order 0 flips, order 1 runs out
     - flip0
     - 1
     - parked (running 0, idle 1)
   * - any park of a range-out, then override
     - code of the DCC register
     - 1
     - data (running 1)

The outcomes of the two range-out plants before and after the change are
given in the next table. Each figure comes from ``calibrate()`` at 0 mV
detector offset, with the RTL of commit 33b7f33 (before) and of commit 7930797
(after), and the bench of commit bd0e515.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Plant
     - Code before
     - Running before
     - Code after
     - Running after
   * - never flipping (plant_no_flip)
     - 0
     - 1
     - 32
     - 0
   * - swap switches tied (plant_swap_tied)
     - 63
     - 1
     - 41
     - 0

A normal calibration can still leave any code from 0 to 62 for data, because
each flip code is the lower of the two codes either side of the change. Code 0
is left only when both flips lie between codes 0 and 1. The override can set
any code from 0 to 63.

The change adds 67 cells to the routed logic (1163 against 1096). The flow
bench (``python3 flow/run.py`` at commit bd0e515, whose RTL is that of
7930797) gave 0.199 ns of setup slack at the slow corner, 0.123 ns of hold
slack at the fast corner and no router violations, in 643 CPU seconds.

9.8 The logic carried a six-bit corrector code
----------------------------------------------

Symptom: the corrector now has 128 codes of about 1.5 to 2.5 ps, but the
logic, the plant model and the bench's plants held code[5:0], a reset and start code of 32 and range ends
at 0 and 63. A code from the wider corrector could be neither forced nor
searched, and the bench's plants had steps of 1.5 to 3.4 ps.

Cause: the code width and every constant tied to it (reset code, upper range
end, the width of the flip-code mean, the register fields) were written for
64 codes.

Fix: tx_dcc_cal, tx_regs and tx_ctrl carry code[6:0]. The code and the entry
code reset to 64, the upper range end is 127, and the mean of the flip codes
is formed in eight bits, so (127 + 127 + 1) / 2 cannot wrap. The DCC register
keeps the override in bit 7 and holds the code in bits 6:0 (reset 0x40), and
the read-back registers of flip0, flip1 and the present code return 7 bits.
The loop is unchanged: both input orders, the settling wait of each decision,
the mean of the two flip codes, the range flag and the range-out park. The
plant model (model/dipdrive/plant.py) takes codes 0 to 127 and resets to 64.
The seven synthetic plants in tests/cases are now written by
tests/cases/make_plants.py, which says so in each plant's corner text, and
each keeps its purpose on 128 codes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Plant
     - Purpose
     - Steps (ps a code)
   * - plant_ss_cold_high
     - balance near code 82.6, above the start code
     - 1.10 to 1.59
   * - plant_ss_cold_low
     - balance near code 39.2, below the start code
     - 1.26 to 1.73
   * - plant_reversed
     - skew falls with code, balance near 54.8
     - 1.35
   * - plant_swap_tied
     - both orders decide alike, balance near 82.6
     - 1.10 to 1.59
   * - plant_no_flip
     - skew positive at every code, runs out at code 0
     - 1.00
   * - plant_cm_high
     - common mode 100 mV above vcmref
     - 1.10 to 1.59
   * - plant_no_bias
     - common mode never reaches the lower trip point
     - 1.10 to 1.59

The calibration cases start from codes 64, 0 and 127 on both the high and
the low plant at offsets of +13.4, 0 and -13.4 mV. range_runs_out now expects
code 64 after the park, and swap_tied_keeps_flip expects flip1 at 127. The
register case forces codes 13, 0 and 127, and the override after a range-out
forces code 100, so bit 6 is written, read back and sent to the code output.

9.9 Search time with 128 codes
------------------------------

Each decision of the search takes 384 cycles of clk187 at the reset settling
wait of two units (376 cycles of settling, the strobe, the synchronizer and
the step). The logic bench now prints the search time of each case, counted
from the sequencer's start pulse to the done bit, in cycles and in
microseconds. The times below come from ``signoff sim
signoff/dipdrive.toml logic --out build/logic7_head`` at commit 2aaf6a6 (no
transistor corner bears on the bench), which passed every case (failures 0,
cases 31, unknown outputs 0) in 155 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Cases
     - Cycles
     - us
   * - high plant, start 64
     - 8448 to 13056
     - 45.1 to 69.6
   * - high plant, start 0
     - 33024 to 37632
     - 176.2 to 200.7
   * - high plant, start 127
     - 18432 to 23040
     - 98.3 to 122.9
   * - low plant, start 64
     - 10752 to 14208
     - 57.4 to 75.8
   * - low plant, start 0
     - 16512 to 19968
     - 88.1 to 106.5
   * - low plant, start 127 (longest, offset +13.4 mV)
     - 34944 to 38400
     - 186.4 to 204.8
   * - range_runs_out, 64 down to 0
     - 24961
     - 133.1
   * - swap_tied_keeps_flip, order 1 up to 127
     - 24960
     - 133.1
   * - reversed_slope
     - 6144 and 9600
     - 32.8 and 51.2

The longest search the loop can make runs both orders across the whole
range, 256 decisions or 98304 cycles (524 us) at the reset settling wait.
tx_sequencer has no time-out on the search itself, and its bias and CM
time-outs (up to 255 us each) end before the search starts, so none of them
cuts a search short. The bench's limit for a bring-up is now 200000 cycles,
twice the longest possible search, and calibrate() allows 300000 cycles for
both 255 us waits (96000 cycles) and two whole searches. A settling wait
raised to 15 units makes each decision 2828 cycles long, and a whole
two-order search 3.9 ms, which neither limit covers.

10. Duty-cycle plant
====================

10.1 The detector's null sat six codes from the skew zero of main
-----------------------------------------------------------------

Symptom: at the detector's null (equal averages of main and mainb) main alone
showed +28 ps of even-odd difference at tt, +35 ps at ss_cold and +49 ps at
ss_hot.

Cause: the tap generator's output stretches the high time of both main and
mainb by about 14 ps. Comparing the two averages cancels it, as does the
differential data path to the pads, but a single-ended UI width counts it
twice.

Fix: the plant's skew is the even-odd difference of main - mainb, which is
under 0.6 ps at the null at every corner. The lane at tt on the null code 52
gave 1.2 ps at the pads.

10.2 No 1010 at main at the low codes of the slow corners
---------------------------------------------------------

Symptom: at codes 13 and below at ss_cold, and 16 and below at ss_hot, main
stayed at one level in the plant sweep.

Cause: at code 0 c15_p is high for only 103 ps and clk1500 for about 150 ps.
The corrector spans about 7 ps a code at ss, so the tap generator's registers
get too short a clock pulse. The dividers and clk187 still run there (startup
bench at codes 0 and 63).

Fix: none in the circuit, so the coarse sweep of the plant stays at code 32
and above (every corner balances above code 48).
The corrector's span following a current into a capacitor rather than the
clock period is the cause (design review, finding 13).

10.3 Settling in the code sweep
-------------------------------

Symptom: one code step was still half a step off one period after the change,
and a jump of 16 codes at ss_cold was 7 ps off after two periods.

Fix: the sweep waits two periods after a fine step and three after a coarse
jump, and a drift check of 2 ps within the measured periods stops the run
when that is not enough.

10.4 Edge times with swapped levels
-----------------------------------

Symptom: a fall time of 615 ps in the decision deck's input.

Cause: the edge-time helper had its two level names swapped.

Fix: corrected; the trapezoid overlap check caught it and a pytest case
covers it.

10.5 A search below the measured codes stopped the calibration run
------------------------------------------------------------------

Symptom: the trial copy with dcd_out inverted stopped its tt lane with
"code 23 is outside the table, 24..63".

Cause: the coarse sweep started at code 24 (note 10.2), and the plant refused
codes below its table, while a search that walks the wrong way must be able
to run on to code 0.

Fix: codes beyond the measured ones hold the end value of the table, so the
decision keeps the sign it has at the last measured code and the search runs
on to the range end and sets the range flag.

10.6 The plant sweep did not reach the balance at the slow corners
------------------------------------------------------------------

Symptom: on the interpolating corrector the plant at ss_hot, and in the
release run of a0c39bf at ss_cold, stopped with "the skew keeps one sign
over the codes", and a sweep that reached code 16 found the skew still
moving by 2.1 to 3.4 ps within its windows.

Cause: the corrector balances at about code 25 at ss_hot and 15 at ss_cold,
below the coarse codes, because its n cell restores after its own clock's
edge (note 7.19). The same carry-over from one period to the next makes the
skew settle more slowly after a code jump than on the corrector before.

Fix: the coarse sweep takes codes 64, 88, 40, 16 and 0, so no jump exceeds
48 codes, and waits eight periods after each jump instead of four. The
plant then balances at code 25.72 at ss_hot and 15.35 at ss_cold
(benches/dccplant.py on the interpolating corrector, outside sign-off; at
ss_hot with the four codes down to 16, 236 CPU seconds).

10.7 The fine codes missed the null at tt
-----------------------------------------

Symptom: in the release run of a0c39bf the tt plant measured its decisions
at codes 51 to 53, where both input orders gave one outcome each, and the
calibration in the lane ran order 0 up to code 127 and parked with the range
flag.

Cause: the fine codes were centred on the null of the coarse codes alone,
52.2 by interpolation between codes 40 and 64, while the bent plant of the
interpolating corrector put the null at 53.4, outside the three fine codes.

Fix: the fine codes are centred again on every code measured so far until a
pass adds none (at most three passes). At tt the plant now measures 51 to 54
and decides at 52 to 54, where both orders flip, with the null at 53.35
(benches/dccplant.py at tt, before and after).

11. Model
=========

11.1 Slow bench edges on main
-----------------------------

Symptom: main-stream edges of 109 ps in the first pulse bench.

Cause: the driver bench's buffer (8/16 um) drives every predriver's main
input.

Fix: 16/32 um for main (60 ps) and 4/8 um for the post stream. This went the
wrong way, and note 11.6 replaced the bench buffers by the tap generator.

11.2 The first pulse deck took 65 CPU seconds
---------------------------------------------

Cause: 6.5 ns a run at a 4 ps step. The tail dies within 1.3 ns into the
matched load.

Fix: 2.5 ns records at a 5 ps step (33 to 49 CPU seconds a corner).

11.3 The short channel's eye came out half as wide
--------------------------------------------------

Symptom: 0.55 UI on the short channel.

Cause: the phase window was +-1/2 UI about the pulse peak, which sits early on
a flat top.

Fix: bit 0 is evaluated from -1 to +1 UI about the peak.

11.4 The statistical eye was 0.12 mV too tall
---------------------------------------------

Cause: the inverse FFT sampled the noise density, which is 20 % low in a bin
at 7 sigma.

Fix: a sinc factor gives the exact mass of each bin. The erfc known-answer
test caught it.

11.5 Clipping negative densities raised the BER floor
-----------------------------------------------------

Symptom: a floor near 5e-14, only 20 times below the 1e-12 target.

Fix: no clipping; the floor is now about 1e-15.

11.6 The model's eye was 24 to 38 % taller than the lane's
----------------------------------------------------------

Symptom: against the lane's own PRBS7 bits, the model's eye was 27.3 % taller
at tt, 38.4 % at ss_cold and 23.6 % at ff_cold. The long-run levels agreed
within 1 %, and a least-squares fit of the lane's far end onto the model's
gave 0.90.

Cause: the bench buffers gave 60 ps rises and 35 ps falls (10 to 90 %) on
main, where the tap generator's final drivers give 105 ps and 73 ps into the
real predriver load at tt (125 and 74 ps at ss_cold). The model carried too
much high-frequency content.

Fix: the pulse deck drives the taps from tx_clkdist and tx_tapgen. The height
error fell to 9.2 to 16.8 % and the width error to 2.6 to 8.7 % over the four
corners, on the lane runs of code 51 to 57 and pre 2, post 15.

11.7 Long-run levels 4 % low with the tap generator
---------------------------------------------------

Cause: main rises in 105 ps and falls in 73 ps, so a sum of isolated-one
pulses repeats the width error of every bit.

Fix: each run carries three ones and is split into rising and falling steps.
The model takes their mean as the pulse and adds an edge term at every
transition, which moves the height error by a further 0.3 to 1.0 points.

11.8 The output impedance came out as 11.7 ohm and 544 fF
---------------------------------------------------------

Cause: at the operating point the tap generator's holding latches left main
and mainb both low, and .nodeset was ignored under gmin stepping.

Fix: a separate impedance deck with static streams, and .ic on the latches
for the transient.

11.9 The solved post level was 16 % off
---------------------------------------

Cause: a small mismatch of main's falling edge between runs A and B lands one
UI early in post's own time, right at the split of the edges.

Fix: post splits one UI earlier.

11.10 The model superposed edges that the driver does not superpose
-------------------------------------------------------------------

Symptom: in a PRBS7 run at the pads at ss_cold (preset pre 2, post 15), the
pads crossed the middle of their own swing 581.1 ps after the clock edge
that put a bit onto main when a single bit came before it, and 615.9 ps
after a run of two or more bits, a run-length delay of 34.8 ps. The
superposed tap pulses put the single-bit crossing at 604.7 ps, 23.6 ps
late, and the run crossings within 6.5 ps. The lane's eye height error was
22.9 % at ss_cold.

Cause: the pad response to a bit boundary depends on which taps switch
there and on the bits before it, so the per-tap pulses do not add up to it.
After a single bit the post tap switches together with main and in the same
direction, and after a run main switches alone. Note 11.13 gives why the
two differ in time.

Fix: the model keeps the superposed tap pulses and adds, at every bit
boundary, a correction picked by the boundary's class, the four bits d(k-2)
to d(k+1). The class says which of main, post and pre switch and whether a
single bit or a run comes before. Each correction is four UI long and is
fitted by least squares to a PRBS run at the pads at the trained preset,
one phase of the UI at a time (model/dipdrive/edges.py). The statistical
eye takes every class response through the channel and forms the
distribution of the decision value as a forward product over the states
d(k-1) d(k) d(k+1), with bit 0 held at 1 and at 0, so the lane comparison
and the eye use the same responses. Without corrections it gives the eye of
the superposed pulses. The fitted model crosses within 1.4 ps of the
transistors after a single bit and within 2.9 ps after a run
(tests/cases/prbs7_pads_ss_cold.json, from ``signoff sim
signoff/dipdrive.toml lane --corner ss_cold --out build/lane_ss_cold`` on
commit 0f83468), and within 1.9 ps and 2.8 ps with the delayed taps of note
11.13 (tests/cases/prbs7_pads_ss_cold_delayed_taps.json, the same command on
commit 90cdd41).

11.11 The lane's comparison held a periodic steady state
--------------------------------------------------------

Symptom: the model's eye was taken on one period of PRBS7 in periodic
steady state, while in the review the lane's first period read 119.9 mV
and its second 127.8 mV.

Cause: the tree holds the pads at +130 mV from 2 to 8.5 ns, and the long
channel still carries that run at 20 ns, where the comparison starts.

Fix: the model is driven by the lane's own bits from time zero. They are
read from lane.dat as the sign of the pads at mid-UI on the grid of their
crossings, start-up included, and the model's pads are aligned to the
lane's by matched crossings (model/dipdrive/history.py). The model's eye is
then taken in the lane's own frames on the lane's sent bits. On the ss_cold
lane waveform of commit 33b7f33, with the model trained on the PRBS run of
commit 0f83468 (same circuits and preset), the history alone brought the
height error from 22.9 % to 19.7 % and the edge model of note 11.10 to
9.5 %. The width error went from 14.8 % to 13.2 % and 1.4 %.

11.12 A PRBS run of a whole period cost more than the pulse runs
----------------------------------------------------------------

Symptom: 129 bits at the pulse runs' 7.5 ps largest step took about
10 CPU seconds a nanosecond at tt, about 7 CPU minutes a run.

Cause: three quarters of the pulse runs' time points sit at their largest
step, so the step limit, not the edges, sets the cost.

Fix: a 20 ps largest step and the first 80 bits of PRBS7. Fitted on 80
bits at tt, the model holds the pads of the whole period within 2.3 mV rms
and 2.2 ps, against 2.0 mV and 2.3 ps when fitted on the whole period. A
run costs about 150 CPU seconds on the shared machine. It starts once the
pulse runs have trained the preset, while the plant is still running.

The model bench at tt (``/usr/bin/time -v signoff sim signoff/dipdrive.toml
model --corner tt``) took 409 CPU seconds on commit 33b7f33 and 499 on
commit ab5f448, of which the plant took 328 and 272. Everything else went
from 81 to 227 CPU seconds, the PRBS run and the edge model's statistical
eye included. Both exceed the 3 CPU minutes that the plan gives the bench.

11.13 Post and pre reached the predrivers ahead of main
-------------------------------------------------------

Symptom: the run-length delay of note 11.10, 34.8 ps at ss_cold and
13.8 ps at tt.

Cause: at the predriver inputs main passed vdd/2 about 210 ps after its
bit boundary at ss_cold, post 120 to 145 ps and pre 85 to 120 ps (at tt
105 ps, 35 to 50 ps and 5 to 25 ps). main carries every predriver and the
detector, about 50 fF for each unit of its driver's drive, where post has
38 fF and pre 25 fF. After a single bit the early post units start the pad
edge ahead of main, and after a run they do not switch.

A first attempt lengthened the tap select legs of the post and pre
predrivers to 0.3 and 0.4 um. It brought the delay to 22.9 ps at ss_cold,
but the select node then slewed so slowly that the model's eye fell from
90 mV to 28 mV, and it was not kept.

Fix: tx_output passes each tap stream through two inverters, 1/2 um and
3/6 um for post and postb, 0.42/0.84 um and 1/2 um for pre and preb. At
ss_cold post then arrives 226 to 252 ps after its boundary and pre 198 to
226 ps, against 204 to 215 ps for main. The run-length delay fell to
13.8 ps at ss_cold and -0.8 ps at tt. The pulse records grew by 0.15 ns,
because the delayed post tap's tail did not decay to 1 % within the old
record. The driver rows stay met at ss_cold and tt (``signoff sim
signoff/dipdrive.toml driver --corner ss_cold`` on commit ba5ce1f, the
same at tt on ab5f448), and the lane's energy at tt is 18.20 pJ a bit
against 18.16 in the clean-clone run of d394f75.

11.14 Lane and model after the edge model and the delayed taps
--------------------------------------------------------------

The table below gives the lane runs before, from the clean-clone run of
d394f75 (doc/corner_table.rst), and after, from ``signoff sim
signoff/dipdrive.toml lane --corner C --out build/lane_C`` on commit 90cdd41
at ss_cold, ab5f448 at tt and ss_hot and 959bd60 at ff_cold. A rerun of
the ss_cold lane on commit 33b7f33 repeated the figures before. Every
corner trained pre 2 and post 15 after the change, where tt had taken pre 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lane eye before
     - Lane eye after
     - Height error before (%)
     - Height error after (%)
     - Width error before (%)
     - Width error after (%)
   * - tt
     - 142.1 mV, 0.830 UI
     - 177.8 mV, 0.895 UI
     - 8.31
     - 4.59
     - 3.71
     - 0.42
   * - ss_hot
     - 130.1 mV, 0.726 UI
     - 175.3 mV, 0.875 UI
     - 15.93
     - 5.36
     - 15.06
     - 2.46
   * - ss_cold
     - 118.7 mV, 0.734 UI
     - 163.8 mV, 0.889 UI
     - 22.86
     - 6.33
     - 14.76
     - 1.99
   * - ff_cold
     - 132.7 mV, 0.857 UI
     - 160.8 mV, 0.888 UI
     - 8.64
     - 5.49
     - 0.62
     - 0.17

The other lane rows stay met. ui_skew went from 1.37 to 7.52 ps at ss_cold
and from 2.92 to 4.06 ps at ff_cold, and stayed within 0.1 ps at tt and
ss_hot (3.89 and 6.33 ps). The energy at tt is 18.20 pJ a bit. The model bench's statistical eye at tt
(commit ab5f448) is 0.728 UI and 147.1 mV, against 0.710 UI and 148.9 mV
for the superposed pulses at the same preset and 0.685 UI and 116.3 mV on
commit 33b7f33. The run-length delay of the lanes' PRBS runs is -0.8 ps at
tt, 11.8 ps at ss_hot, 13.8 ps at ss_cold and -0.4 ps at ff_cold.

11.15 The model's comparison read a waveform file the lane no longer wrote
--------------------------------------------------------------------------

Symptom: with the lane split into a transistor deck and a far-end deck
(16.4), the model's comparison still read one lane.dat holding the time, the
far end and the pads on one grid, which no run writes any more.

Cause: the comparison on the lane's own bits (11.11) and the split of the
lane were made at the same time, each on the old lane script.

Fix: the comparison reads the far end from far.dat and the pads from
pads.dat, each on its own time grid, and history.lane_eye takes the pads'
time beside the far end's. The pads end one channel delay before the
comparison does, which still covers every bit that reaches the far end
within it. The tt lane on commit 812dcff gave 4.32 % and 0.34 %.

11.16 The tap-stream delay outputs carried no wire load
-------------------------------------------------------

Symptom: in circuits/tx_output.sp the lines from the tap generator carried
their estimated loads on the inputs of the delay inverters of note 11.13
(cwpost, cwpre and their complements), and the inverters' outputs post_d,
pre_d and their complements, which run to the predrivers, carried none.

Cause: the delay was added in front of the predrivers without a place in
the floor plan, so no wire was drawn for its outputs.

Fix: the inverters sit at the near end of the predriver row, where the tap
lines arrive, and their outputs carry the runs along the row: 6 fF on post_d
and postb_d (about 60 um to the four post-ladder predrivers) and 3 fF on
pre_d and preb_d (about 30 um to the two pre-ladder predrivers), at the
0.1 fF a um of the lines above. At tt, ``signoff sim signoff/dipdrive.toml
model --corner tt`` (build/t_model1) and ``lane --corner tt`` (build/t_lane)
on commit c109834 against the clean-clone run of 51421d2:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt
     - 51421d2
     - c109834
   * - Model eye width and height, long channel
     - 0.72797 UI, 150.17 mV
     - 0.72782 UI, 150.62 mV
   * - Run-length delay at the pads, transistors and model
     - -1.20 ps, -1.29 ps
     - -2.30 ps, -2.40 ps
   * - Preset (pre, post), long and short channel
     - (2, 15), (0, 0)
     - (2, 15), (0, 0)
   * - Lane DCC code, errors
     - 51, 0 of 255
     - 51, 0 of 255
   * - Lane eye height and width
     - 182.55 mV, 0.89754 UI
     - 182.44 mV, 0.89544 UI
   * - UI skew at the pads, energy
     - 3.90 ps, 18.13 pJ/bit
     - 4.36 ps, 18.15 pJ/bit
   * - Model error, height and width
     - 4.32 %, 0.34 %
     - 4.50 %, 0.50 %

The run-length delay moved by 1.1 ps, the lane's eye width by 0.2 % and its
UI skew by 0.46 ps; every row at tt stays met.

11.17 The plant's detector offset was typed in
----------------------------------------------

Symptom: the lane and modes benches calibrated the logic at +13.4 and
-13.4 mV of detector offset at every corner, while the dcc bench's
detector_offset row gives -13.9 and +16.5 mV at tt over its 16 mismatch
samples. At ss_cold an offset of +16.5 mV makes the logic leave code 64
where +-13.4 mV gives 63.

Cause: benches/dccplant.py and tests/cases/make_plants.py held one
symmetric 3 sigma of 13.4 mV, typed in rather than measured at the plant's
corner. The offset has a mean near 1.3 mV, so its bounds are not symmetric,
and its sigma changes with the corner (3.9 mV at ss_cold, 5.1 to 5.3 mV
elsewhere).

Fix: dccplant.run runs benches/dcc.sp unchanged at the plant's corner for
seeds 1 to 16, each with the corner's header switched to mismatch and its
seed set, one ngspice process after another once the plant's own runs are
done. The plant holds the samples, their mean, their sample sigma and the
bounds mean - 3 sigma and mean + 3 sigma, and the logic is calibrated at
both bounds. The run fails if the header has no mismatch switch or seed, if
ngspice reports an error, or if a sample prints no offset_mv. At tt the
samples equal those of the detector_offset row to every printed digit. The
codes at both bounds were 61, 63, 60 and 70 at tt, ss_cold, ss_hot and
ff_cold, the same at both bounds of each corner (datasheet section 9.5).
The samples add 102 to 113 CPU seconds to each plant.

11.18 The edge corrections were fitted on the compared pattern
--------------------------------------------------------------

Symptom: the agreement rows compare the model with the lane's PRBS7, and
the edge corrections were fitted on an 80-bit PRBS7 run at the same preset.
Each phase had 79 equations for 64 unknowns, and on bits left out of the
fit the residual rose from 1.5 to 2.2 mV rms to 4.9 to 7.5 mV rms
(design review finding 45 of the plan's record).

Cause: a sample one phase into a UI holds the corrections of four
boundaries, whose classes span seven bits. A sum of one function of each
class can only tell apart the 40 products of those bits that lie within
four neighbours, so 24 of the 64 unknowns a phase moved between lags
without changing any waveform, and with so few equations the rest followed
the run's own noise.

Fix: the fit solves for the 40 identifiable products a phase
(edges.terms) and refuses a run that does not determine each of them. It
runs on the first 96 bits of PRBS9 at each channel's preset, which hold
every 4-bit class at least four times, so PRBS7 never enters the fit. On
pulse-bench runs of PRBS9 and PRBS7 at ss_cold (tests/cases/make_edge_runs.py
on the header and cells of the clean-clone run of 957e7b5, 128 samples a
UI), the fit on PRBS9 held the PRBS7 run within 4.67 mV rms and its
crossings within 3.7 ps after a single bit and 4.7 ps after a run, against
a fit residual of 2.88 mV. Note 11.19 gives the rest.

11.19 The bench clock's even-odd skew in the edge fit
-----------------------------------------------------

Symptom: with the fit of note 11.18 the crossing errors on the held-out
PRBS7 of the same runs had opposite means on even and odd boundaries, -0.75
and +0.76 ps at tt and -1.22 and +1.64 ps at ss_cold after a single bit.

Cause: the tap generator multiplexes its even and odd streams on the two
phases of the bench clock, so even and odd boundaries reach the pads at
different times. The classes carry no parity, so the fit spread that skew
over the class terms that a short segment happens to hold more often on
one parity.

Fix: the fit also solves for an even-odd part of the constant and
single-bit terms (PARITY_ORDER = 1, eight more unknowns a phase). The
model's waveform adds that part only when asked (pad_waveform with
parity), which the checks against the bench's own runs do; the lane,
modes and statistical eye leave it out, because the lane's even-odd
difference comes from its own corrector code. On the committed cases
(tests/cases/edge_runs_tt.json and edge_runs_ss_cold.json, 64 samples a UI)
the held-out residual at ss_cold is 2.45 mV rms against 4.67 mV before, and
the worst crossing on PRBS7 1.14 ps after a single bit and 1.61 ps after a
run (2.11 mV, 1.24 ps and 0.94 ps at tt). The first transition
out of the operating point stays 2.1 to 3.5 ps off in either direction of
the fit, because it ends a run longer than any in data, and the check
leaves it out with the last boundary of each run.

11.20 The lane's pads were held against pads into a matched load
----------------------------------------------------------------

Symptom: the first residual of the lane's PRBS7 pads against the model,
driven by the same bits, was 20.4 mV rms at tt and 21.1 mV at ss_cold
(lanes of the working tree of 614e4b2), against 2.1 and 2.5 mV on the
pulse bench's own PRBS7.

Cause: the model's pad waveform is that of the pulse bench, whose pads
drive 50 ohm and 200 fF a side. The lane's pads drive the long channel,
whose input impedance with the far end's load runs from 44.5 to 55.7 ohm
between 10 MHz and 1.5 GHz.

Fix: the model also takes each class response through the pads' transfer
into the loaded channel, (Zs + Z0) / Z0 times Zin / (Zs + Zin) with Zin =
(A ZL + B) / (C ZL + D) (link.pad_transfer), and the lane's comparison
aligns the model to the lane's pads and forms the residual on those. On the
same lane runs the residual fell to 12.1 and 14.0 mV, and the eye errors
did not move (2.98 % and 0.51 % at tt). Most of what is left is a swing
about 4 % below the model's (a fitted gain of 0.960 leaves 4.8 mV at tt),
while the crossings agree within 0.64 ps rms. Its cause was not looked into
and stands in signoff/pending as measure:lane_pad_swing.

12. Lane
========

12.1 The shortened lane stopped 3 ps before its window
------------------------------------------------------

Symptom: the tt lane ran for 21 minutes and then printed no figure, because
the waveform ended at 104.33 ns against a window to 104.333 ns.

Cause: the stop time was written with four digits.

Fix: the transient runs 0.1 ns past the window, written with seven digits.

12.2 One start-up bit inside the window at ss_hot
-------------------------------------------------

Symptom: with comparison from 19 ns, the ss_hot lane gave 1 error in 255 bits
and a closed eye of -12.8 mV, while tt, ss_cold and ff_cold were error-free.

Cause: the last bit of the start-up transient reached the far end at
19.09 ns at ss_hot, where the tree and the dividers are slowest. The same run
measured from 19.4 ns gave 0 errors in 254 bits and 156.2 mV.

Fix: comparison starts at 20 ns.

13. Drawn driver core
=====================

13.1 A second build painted over the first
------------------------------------------

Symptom: the second build of layout/tx_drvcore.tcl gave 937 GDS writer
problems, DRC errors by the thousand and an LVS netlist with every port on
one net.

Cause: ``load tx_drvcore -force`` read the view that the first build had
saved in build/layout, so the new floorplan was painted over the old one.

Fix: the script deletes its saved view before it loads the cell, and
``make layout`` fails on any GDS writer problem.

13.2 The vbp link shorted gpl0
------------------------------

Symptom: LVS reported the ports gpl0 and vbp shorted.

Cause: the met2 link from the left end of the vbp bar to the decoupling
capacitors sat at x = 0.4 um, on the gate vertical of column 0, which is a
main A unit.

Fix: the link leaves the bar at x = -0.3 um, left of the first column.

13.3 Notches between stacked via pads
-------------------------------------

Symptom: Magic and KLayout reported met2 spacing under 0.14 um at the sn
verticals of the pre 2 columns.

Cause: where a via1 pad and a via2 pad sat 0.05 um apart on a 0.3 um line,
the two wider pads left a notch.

Fix: every met2 vertical is as wide as a via2 pad (0.38 um).

13.4 Extraction took 1.6 dB of return loss
------------------------------------------

Symptom: the first drawing gave 10.5 dB of return loss at ff_cold and 105 C
against 12.5 dB for the schematic, and each pad about 250 to 400 fF more.

Cause: the pads coupled to each other through two met3 buses 0.4 um apart and
through the pad verticals of every column (79 fF from txp to txn), and the sp
and sn tracks (met3 at 0.7 um pitch, crossed by every vertical) put about
140 fF on each main group's source node, which hangs on a pad through its on
switch.

Fix: the pad buses moved to met4, 2 um apart, and odd columns are mirrored so
that each column boundary carries one pad vertical shared by two units
(txp to txn now 21 fF). The sp and sn tracks moved to met4 over their own
sources and sinks and end at their group's last column. The extracted core
gives 11.0 dB at ff_cold and 105 C. About half of what is left is wiring on
the pads themselves and half the source and sink nodes, see datasheet
section 4.1.

13.5 Twelve extracted cores did not fit in memory
-------------------------------------------------

Symptom: a drvcore_ac run at ff_cold and 105 C ended with exit code -9, and
the machine reached 23.5 GB with eight runs of the deck.

Cause: the extraction is flat, about 350 kit devices a core, and each kit
device instance takes about 0.6 MB in ngspice. driver_ac held 12 cores and
drvcore_ac 6.

Fix: both decks hold one core in data and one in idle, and reach every
measurement by altering bench sources, capacitors and switch resistors
between analyses. A run now takes about 1 GB, and the driver_ac run at tt
went from 21.6 to 2.5 minutes with identical figures.

13.6 The return-loss minimum missed the top of the band
-------------------------------------------------------

Symptom: driver_ac's rl_data_db read above its own value at 1.5 GHz.

Cause: the logarithmic sweep had no point between 1.445 and 1.514 GHz, so
the minimum up to 1.5 GHz left out the worst point.

Fix: return loss is measured on a linear sweep that ends at 1.5 GHz. The
figures fell by 0.25 dB.

13.7 m on the kit's resistor wrapper was lost
---------------------------------------------

Symptom: the schematic core gave 4.3 dB of return loss at tt once the
terminations were written as six sky130_fd_pr__res_high_po_2p85 with m=6.

Cause: inside the bench's nested subcircuits the multiple of the kit's
wrapper did not reach the resistor, although a flat test deck gave 51.4 ohm.
The cause inside ngspice was not found.

Fix: the schematic writes the six units, and the capacitor units, out one by
one, which is also how they are drawn. The schematic then gives 14.1 dB at
tt and -40 C.

13.8 Source and sink nodes and gate lines
-----------------------------------------

Symptom: the extraction puts 30 to 110 fF on each gate line against an
estimate of 1 to 7 fF, and the one-unit post and pre lines carry about 30 fF
for 2 to 4 fF of gates.

Cause: every group is spread over the whole row, so each gate line runs the
length of the array (156 um) and crosses the verticals of every column.

Fix: none in the drawing, because interleaving is what holds the de-emphasis
step over gradients. The tracks are at 1.4 um pitch and odd columns are
mirrored, so that neighbouring gate verticals mostly carry the same kind of
line. Design note 13.9 gives what the lines asked of the predrivers.

13.9 The drawn gate lines moved the common mode in 1010
-------------------------------------------------------

Symptom: on the extracted core, the driver bench's CM shift between data,
1010 and idle rose from 14.4 mV to 35.9 mV at ss and 105 C, and to 64.3 mV
once the two lines of a segment were paired (design note 13.8), against
30 mV. The model's eye at ss_cold came out 25.5 % taller than the lane's.

Cause: the predrivers were sized for the gates alone, 8 fF a unit on a gp line
and 2 fF on a gn line. The drawn lines add 75 to 120 fF to each main line
(4.5 to 7 fF a unit) and about 17 fF to each one-unit line, so the n switches
turned four to ten times slower than the p switches, and the sinks of a
unit were briefly both off at every edge of a 1010 pattern.

Fix: tx_predrv takes each segment's line capacitance from the extraction
(gp_wire and gn_wire in tx_output.sp). Its output gates
grow by 1 + wire / gate load, separately for gp and gn, and its select legs
and two buffers by what those gates present to them, so every stage keeps
the fan-out of the one-unit cell. The predrivers' inputs then load main and
mainb about twice as much, so the tap generator's main and post drivers went
from drive 3 and 1 to 5 and 2. A first version that grew only the output
gates and the buffers brought the CM shift at ss and 105 C to 11.9 mV, but
it doubled the fan-out of the select stage and closed the ss_cold lane to
56 mV with 18.5 ps of UI difference.

13.10 Group tracks loaded the high pad
--------------------------------------

Symptom: on the first drawing the high pad in data carried 1178.2 fF on-die
at ff_cold and 105 C and 1097.6 fF at tt and 105 C, against 900 fF, with
10.89 dB of return loss in data at ff_cold and 105 C.

Cause: the sources of a group shared one sp node and its sinks one sn node,
joined by met4 tracks that ran over the whole group and were crossed by every
column's verticals. The extraction put 382 fF on the sp nodes and 298 fF on
the sn nodes, and in data every sp node hangs on the high pad through its on
switch.

Fix: every unit keeps its own sp and sn node inside its column, on one short
met2 vertical, and no track joins the units of a group. The schematic writes
the unit once (tx_drvcore_unit) and each group as that many instances of it,
so LVS still matches and each instance draws its own mismatch sample. The
source is folded into two 6 um fingers and the sink into two 3 um fingers
round their drain, which halves the drain junction on sp and sn. The sp
nodes then carried 191 fF of wiring in all and the sn nodes 123 fF, and the
high pad in data 1069.6 fF at ff_cold and 105 C with 11.44 dB of return loss
(driver_ac at ff_cold, commit 2b99eaf). The low pad fell from 803 to 700 fF.

13.11 Wiring left on the unit nodes
-----------------------------------

Symptom: with unit nodes and folded sources the high pad still carried about
1060 fF at ff_cold and 105 C, against about 940 fF estimated for the same
change.

Cause: the estimate deleted every wiring capacitor on the source and sink
nodes. A drawn unit keeps about 3.3 to 3.7 fF on sp, most of it fringe from
the source and switch strips to the n-well and coupling to the vdd strips
and gates beside them. The pad's own wiring adds about 120 fF. In copies of
the extracted ff_cold, 105 C deck, deleting all sp wiring gave 965 fF and
deleting all txp wiring 970 fF. The schematic core, devices only, gives
866.6 fF (driver_ac --schematic at ff_cold, commit 1f3374d), so 900 fF
leaves 33 fF for all the wiring that hangs on the high pad. Each on lvt
switch holds about 11 fF there (570 fF for 52 units), because it is sized
for a 0.4 V drop at ss.

Fix: metal 1 on the sp strips of the source and the switch pair, and on the
source's vdd strips, covers only the middle 40 % of each strip. The li left
at each strip end carries under a third of the current over at most 1.8 um,
which drops at most about 3 mV. The high pad in data carries 1058.8 fF at
ff_cold and 105 C (11.48 dB) and 987.7 fF at tt and 105 C (11.77 dB). The
row pad_capacitance stays unmet after three recorded attempts
(doc/attempts/pad_capacitance_1.txt to _3.txt).

13.12 Folded sinks loaded the n gate lines
------------------------------------------

Symptom: with the sinks folded, the extraction put 8 fF more on each main n
gate line (gnr0 129.6 fF, gnl0 117.2 fF), above the gn_wire values that
tx_output.sp sizes the predrivers for.

Cause: both outer vss strips of a folded sink ran down to the vss rail in
met1 beside the n gate verticals of their column, over about 25 um. The
source's two vdd strips did the same beside the p gate verticals.

Fix: the outer strips of each sink join below it and reach vss on one met1
line in the middle of the column, and those of each source join above it
and reach vdd the same way, 0.76 um from the gate verticals. The two lines
of every segment now average at or below the gp_wire and gn_wire values in
tx_output.sp (within 0.1 fF for the p lines of post 2), and the main n lines
carry 97 to 113 fF. The pad and unit node figures are unchanged.

Figures before and after
------------------------

The slice rows that hold the core are listed below for the first drawing
(commit 33b7f33) and the drawing kept (commit 7a217ce, whose geometry
1f3374d keeps). Each cell gives before, then after. The runs are ``signoff
sim signoff/dipdrive.toml driver_ac`` and ``driver`` with ``--corner`` as
named, both temperatures. The driver run at ss_cold took ``--samples 0``,
and the figures before for the driver bench are those of its temperature
runs, read from their logs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - tt -40 C
     - tt 105 C
     - ff_cold -40 C
     - ff_cold 105 C
   * - pad_capacitance, fF (900)
     - 871.6 / 783.7
     - 1097.5 / 987.7
     - 1047.0 / 939.2
     - 1178.2 / 1058.8
   * - return_loss_data, dB (10)
     - 12.01 / 12.62
     - 11.20 / 11.77
     - 11.15 / 11.76
     - 10.90 / 11.48
   * - return_loss_idle, dB (10)
     - 13.32 / 14.45
     - 12.43 / 13.47
     - 12.49 / 13.65
     - 11.86 / 12.98
   * - cm_loop_margin, deg (45)
     - 83.67 / 83.55
     - 86.53 / 90.10
     - 82.50 / 82.40
     - 85.79 / 91.49

The stretch row return_loss_1g5 (14 dB) reads 11.52 / 12.12 dB at tt and
11.15 / 11.76 dB at ff_cold.

The driver bench rows follow in the same form.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - tt -40 C
     - tt 105 C
     - ss_cold -40 C
     - ss_cold 105 C
   * - swing, Vppd (0.6)
     - 0.7666 / 0.7789
     - 0.8321 / 0.8473
     - 0.7849 / 0.7928
     - 0.8485 / 0.8578
   * - deemphasis_off, dB (+-0.5)
     - 0.059 / 0.070
     - -0.033 / -0.002
     - -0.010 / 0.042
     - 0.020 / 0.055
   * - deemphasis_max, dB (6)
     - 7.431 / 7.454
     - 7.245 / 7.281
     - 7.431 / 7.463
     - 7.300 / 7.323
   * - deemphasis_step, dB (1)
     - 0.757 / 0.755
     - 0.758 / 0.753
     - 0.752 / 0.753
     - 0.749 / 0.745
   * - idle_differential, mV (10)
     - 0.058 / 0.062
     - 0.414 / 0.194
     - 0.026 / 0.061
     - 0.348 / 0.370
   * - cm_shift, mV (30)
     - 6.84 / 5.96
     - 8.28 / 6.41
     - 13.61 / 12.27
     - 16.14 / 13.45
   * - cm_excursion, mV (50)
     - 5.97 / 5.26
     - 7.49 / 5.84
     - 13.72 / 12.18
     - 12.64 / 11.26

The mismatch rows at tt (8 samples) read 0.7983 Vppd for swing_mismatch
(0.7788 in the clean-clone run of d394f75) and 0.7580 dB for
deemphasis_step_mismatch (0.7538 there). Every driver row stays met.

13.13 The drawn core held 342 device instances
----------------------------------------------

Symptom: the unit-column drawing placed 290 generator instances, 342
devices with each switch pair counted as two, and extracted as 452 devices
(362 after netgen's parallel merge), against the specification's at most
150 devices in the drawn stage.

Cause: each group was drawn as m copies of a six-device unit cell, so that
every unit kept its own source and sink node, and the plan had counted a
multiplier once.

Fix: each group is one cell of six multi-finger devices whose sp and sn
nodes stay inside the cell (section 4.1 of the datasheet). The drawing
holds 78 generator instances, and the drvcore_devices bench counts them
from the GDS.

13.14 The group array ran into the OTA
--------------------------------------

Symptom: the first build of the group cells gave 143 GDS writer problems,
most of them "parent and child disagree on CIF" at the OTA's input pair.

Cause: the array's left edge was found by summing the cell widths over the
group list reversed with ``lreverse``, which reversed the flat list of
pairs, so every unit count was read as a segment index and the reverse.
The array came out wider than its place and overlapped the OTA.

Fix: the widths are summed over the list in its own order (the sum does
not depend on it).

13.15 Every finger extracted as a device
----------------------------------------

Symptom: the group-cell drawing still extracted as 427 MOSFETs, one a
finger, so the decks that hold the core cost as much as before. Magic's own
merge of parallel devices gave lines with M=17 and M=34.

Cause: Magic writes every finger of a generated device as a device of its
own. An M multiplier on the kit's subcircuits scales the current, but the
kit's mismatch terms divide by sqrt(l w mult) with mult left at 1, so one
finger's mismatch sample would be copied to every finger of the group, a
sigma sqrt(34) times too large for a main source.

Fix: layout/lump.py joins the fingers of each drawn device into one line
with the total width, nf and the summed junction areas and perimeters,
which BSIM4 takes as one multi-finger device, and signoff simulates that
netlist as the project's extraction after matching it against the
schematic. The deck holds 53 MOSFETs of the core instead of 427.

13.16 The gate lines shrank with the groups
-------------------------------------------

Symptom: the extraction put 14 to 32 fF on the main gate lines, where the
predrivers were sized for 79 to 115 fF.

Cause: with the groups packed into cells, a gate track runs only from the
left edge to its own cell and no longer along every column of its group.

Fix: gp_wire and gn_wire in circuits/tx_output.sp take the new mean of
each segment's two lines, so the output stages of the main predrivers
shrink by 30 to 65 % and keep the edge rates of the one-unit segments.

13.17 Riser vias lost to the grid
---------------------------------

Symptom: with the pad risers spread 1.2 um apart, Magic's GDS writer gave
five "no room for contacts" problems on via2 and via3 at main B.

Cause: a riser's x came out between two 5 nm grid points, so its 0.28 um
via2 was cut to 0.275 um when painted.

Fix: riser positions are rounded to 10 nm, and kept at least 1 um apart so
that the via pads of two risers never merge.

Figures of the group cells
--------------------------

The slice rows that hold the core are listed below for the unit-column
drawing (the clean-clone run of d8cd680 for the driver bench and the
drawing kept in 13.12 for driver_ac) and for the group cells (the
clean-clone run of c59f678). Each cell gives before, then after.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - tt -40 C
     - tt 105 C
     - ff_cold -40 C
     - ff_cold 105 C
   * - pad_capacitance, fF (900)
     - 783.7 / 746.2
     - 987.7 / 952.5
     - 939.2 / 907.9
     - 1058.8 / 1030.4
   * - return_loss_data, dB (10)
     - 12.62 / 12.93
     - 11.77 / 12.07
     - 11.76 / 11.93
     - 11.48 / 11.67
   * - return_loss_idle, dB (10)
     - 14.45 / 15.00
     - 13.47 / 13.96
     - 13.65 / 13.99
     - 12.98 / 13.31
   * - cm_loop_margin, deg (45)
     - 83.55 / 83.56
     - 90.10 / 90.11
     - 82.40 / 82.39
     - 91.49 / 91.55

Every driver row stays met at every corner on the group cells, with the
predrivers resized as in 13.16: swing 0.742 to 0.860 Vppd, the largest
de-emphasis step 0.744 to 0.761 dB and 0.766 dB over the eight mismatch
samples, CM shift at most 15.6 mV. The lane at tt reads 183.0 mV and 0.899
UI against 175.4 mV and 0.870 UI on the unit-column drawing, and 14.82
pJ/bit against 18.22.

14. Logic flow
==============

14.1 The mean of the flip codes missed setup at the slow corner
---------------------------------------------------------------

Symptom: the routed logic missed setup by 0.162 ns at ss, 100 C and 1.60 V,
on the path that forms (flip0 + flip1 + 1) / 2.

Cause: the platform's full-adder map built the sum as a ripple of kit full
adders, which is slower than the carry logic that ABC makes on its own.

Fix: ADDER_MAP_FILE is cleared in flow/config.mk.

14.2 Reset removal failed and hold repair gave up
-------------------------------------------------

Symptom: rst_n failed removal by about 0.3 ns at the fast corner, and hold
repair stopped on the reset driver (``input7/X hold_slack=-0.338 ...
fanouts=46``, then RSZ-0064).

Cause: one input buffer drove 46 registers, and the repair does not add delay
ahead of a driver with that many loads.

Fix: set_max_fanout 20 in the SDC, so the flow splits the reset net and the
repair then fixes it with three buffers.

14.3 A fanout limit of 16 left three violations
-----------------------------------------------

Symptom: with set_max_fanout 16 the final report showed three fanout
violations on clock tree leaves.

Cause: the tree builder put 18 registers on one leaf (clkbuf_4_10_0_clk187)
whatever CTS_CLUSTER_SIZE was set to.

Fix: the limit is 20, which every leaf meets.

14.4 Flow figures with the seven-bit code
-----------------------------------------

The wider code adds 67 cells (1230 against 1163). ``make flow`` on the RTL of
commit 19d9590 (tree of commit 2aaf6a6) gave the figures below, in 499 s of
wall time and 749 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack, 5 % derate (limit >= 0 ns)
     - 0.126 ns
     - 1.016 ns
   * - Hold slack, 5 % derate (limit >= 0 ns)
     - 0.170 ns
     - 0.080 ns
   * - Power, OpenSTA default activity
     - 2.93 mW
     - 4.29 mW
   * - Violations left by the detailed router (limit 0)
     - 0
     -
   * - Cells, without fill and tap cells
     - 1230
     -
   * - Cell area, utilisation
     - 12972 um2, 51 % of the core
     -

15. Benches
===========

15.1 The pad-capacitance figure stopped the driver_ac bench
-----------------------------------------------------------

Symptom: driver_ac printed no figure at any corner once it printed the
largest pad capacitance, and ngspice stopped on an unknown vector.

Cause: the figure was formed after the second pad-capacitance analysis from
vectors of the first, and ngspice keeps vectors with the plot of their
analysis.

Fix: the larger p figure is kept as a variable (set) before the n analysis
runs, as the driver bench keeps its latency between its two transients.

15.2 A lane's largest time step is not what sets its CPU time
-------------------------------------------------------------

Symptom: the lane takes about 16 CPU minutes at tt for 105 ns, and the
sign-off runs take about twice the 30 minutes that CI aims at.

Cause: the deck holds about 2100 kit MOSFETs and spends about 80 ms a time
point. With the largest step raised from 10 ps to 20 ps the tt lane took
14.1 minutes against 15.7 minutes on the same machine side by side, because
the step control already takes shorter steps at most edges.

Fix: none kept. The step stays at 10 ps, and the time is listed as an open
item (ci:signoff_time).

15.3 d_cosim ran with no logic and gave no error
------------------------------------------------

Symptom: the first mode runs with simulation="ivlng" kept d16 at its
initial value, and ngspice reported no error.

Cause: on this install the short name loads nothing, and d_cosim does not
fail when its library is missing. Icarus also needs a timescale in the
wrapper, or the logic never advances.

Fix: the bench gives d_cosim the full path of ivlng.so, beside ngspice's
own install, the wrapper carries a timescale, and the bench requires the
wrapper's start message in the ngspice log. Without it the run is made again
with PWL words and the reason is printed.

15.4 Mission data lost its first word after reset
-------------------------------------------------

Symptom: the first mission run gave 10 errors, all in its first word.

Cause: in the first clk187 cycle after reset, tx_pattern sends the reset
value of its held upper half (0x0000) before the first word. This is the
logic's behaviour, not the bench's.

Fix: the mission segment is judged after a change from PRBS15, as a host
would select mission data once the link is up, and the first word after
reset is described in the datasheet (section 6.4).

15.5 and add 15.6 and 15.7. The eye figures
come from the eye function of model/dipdrive/measure.py, which the lane, the
modes bench and both model comparisons use.

15.5 The short channel's eye width read 0.60 UI
-----------------------------------------------

Symptom: the modes bench gave the short channel 0.602 UI at tt, where its
opening is positive from 0.013 to 0.988 UI. At ss_cold the width agreement
was 29.2 % (transistors 0.920 UI, model 0.651 UI).

Cause: the eye took its decision phase at the tallest opening and placed its
UI frame around that phase. The short channel's eye is flat-topped, and two
small reflections leave a ripple of about 10 % on its top. At tt the tallest
opening (775.1 mV) lies at 0.89 UI, about 0.1 UI before the falling
crossing. The frame therefore cut the eye at 0.39 UI, and the width was
counted from there. The model's eye of the same bits was cut in the same way
at both corners.

Fix: the frame is now placed on the middle of the widest open run. The bits
are first decided at the tallest sign-decided opening, as before. The
openings are then scanned one UI either side of that phase with those
decisions, so a run that reaches past the half UI is seen whole. Inside the
frame the widest open run is the eye, and of runs equally wide the taller is
taken. The decision phase is the tallest opening among the phases whose
one-UI frame holds the whole run, which are those within (1 - width)/2 UI of
its middle. When no phase of the grid lies that close, the phase nearest the
middle is taken. Equal openings go to the phase nearer the middle, then to
the earlier one. A closed eye is still decided at its tallest.

Width therefore settles the tie with height. An eye whose peak lies within
(1 - width)/2 UI of its middle keeps its decision at the peak, as the long
channel's eye does at tt (peak 0.06 UI from the middle, 0.085 UI allowed).
A flat top near 1 UI wide is decided close to its middle, and an off-centre
peak of a wide eye is decided at the edge of the allowed band. The old
decision there was not right either, because benches/lane.py frames its
eye of the sent bits around the decision phase, and a frame around a phase
outside the band cuts the eye.

Four known-answer cases were added to model/tests/test_measure.py. The first
is a jittered NRZ whose every edge returns two triangular echoes of 30 mV
inside the UI. By construction it has a width of 1 - (early + late)/UI, a
centre at (late + UI - early)/2 and a height of 0.4 V at that centre. The old
measurement decided it at 73 ps and 47 ps, against centres of 174 ps and
159 ps. Two more cases draw every bit as a triangle 0.8125 UI wide, with its
top either inside the allowed band, where the old and new decisions agree,
or 0.1875 UI after mid-UI, where the decision stops at the band's edge. The
fourth has a tall opening 0.225 UI wide beside one half as tall and 0.625 UI
wide, and the wider is the eye.

The short channel was rerun through the modes bench's own functions (train,
compile_logic and run of benches/modes.py), with a scratch configuration
that holds only that run: ``signoff sim build/short/short.toml short
--corner CORNER``. The decks are those of commit 33b7f33, which the
measurement does not enter. Each run's lane.dat was measured with the eye of
33b7f33 (before) and of 24762d8 (after), so both columns come from one
waveform. The before figures equal those of the clean-clone run at tt and of
signoff/pending at ss_cold. The table below gives both corners.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - transistor width (UI)
     - 0.6023
     - 0.9747
     - 0.9202
     - 0.9201
   * - model width (UI)
     - 0.6298
     - 0.9990
     - 0.6511
     - 0.9988
   * - width agreement (%)
     - 4.56
     - 2.49
     - 29.25
     - 8.55
   * - transistor height (mV)
     - 774.8
     - 758.8
     - 748.7
     - 750.4
   * - model height (mV)
     - 788.0
     - 775.2
     - 772.2
     - 757.3
   * - height agreement (%)
     - 1.71
     - 2.16
     - 3.15
     - 0.92
   * - PRBS7 errors
     - 0 of 139
     - 0 of 139
     - 0 of 139
     - 0 of 139

The lane was rerun with the new measurement at tt and at ss_cold,
``signoff sim signoff/dipdrive.toml lane --corner CORNER --out
build/lane_CORNER`` on commit 24762d8. Each lane.dat measured with the old
eye gives the clean-clone figures of commit d394f75 (doc/corner_table.rst)
to the last digit shown. The long channel's peak lies inside the allowed
band at both corners, so the decision stays at the peak. At tt the height
moves by 0.2 mV only because the phase grid now starts from the middle of
the eye, and the decision falls 1.0 ps earlier (217.8 ps against 218.8 ps
after the window's start). The table gives the lane's eye figures before and
after.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure (lane)
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - eye_height_mv
     - 142.1
     - 141.89
     - 118.7
     - 118.66
   * - eye_width_ui
     - 0.8304
     - 0.83044
     - 0.7341
     - 0.73411
   * - model_eye_height_mv
     - 153.9
     - 153.92
     - 145.8
     - 145.75
   * - model_eye_width_ui
     - 0.8612
     - 0.86123
     - 0.8425
     - 0.8425
   * - eye_height_error_pct
     - 8.314
     - 8.484
     - 22.86
     - 22.83
   * - eye_width_error_pct
     - 3.707
     - 3.707
     - 14.76
     - 14.77
   * - prbs_errors (of 255)
     - 0
     - 0
     - 0
     - 0

15.6 The eye of an off-centre peak was cut by its own frame
-----------------------------------------------------------

Symptom: without bits, the old measurement read the known-answer triangle of
15.5 whose top lies 0.1875 UI after mid-UI as 0.719 UI wide instead of
0.8125 UI, from either start of the window. The eye with two openings gave
the narrow one (0.225 UI).

Cause: without bits, the frames were centred on the tallest sign-decided
opening. An eye whose peak lies more than (1 - width)/2 UI from its middle
then reaches past the frame on one side, and a tall narrow opening took the
frame from a wider one.

Fix: the frames are centred on the middle of the widest open run, found with
the decisions at the tallest opening (15.5).

15.7 Command benches ran the system Python from a fresh shell
-------------------------------------------------------------

Symptom: from a shell without .venv/bin on PATH (``env -i
PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp PDK_ROOT=/opt/pdk``),
``signoff sim signoff/dipdrive.toml logic`` stopped with "cocotb is not
installed: No module named 'cocotb_tools'", and its three rows were not
measured. The lane, model and modes benches import SciPy, which the system
Python lacks.

Cause: the command benches named ``python3``. signoff runs a command with
``bash -c`` in the project's root, so the first python3 on PATH ran it, and
only the make targets put the venv first.

Fix: the five command benches (lane, model, modes, logic and flow) run
``.venv/bin/python``, a path relative to the project's root, where signoff
starts every command. ``make venv`` must have run before, as .ci/run does
through ``make test``. A fault copy holds the project's .venv as well, and
in the copy made for one_detector_order the bench ran from it.

The table lists the runs that check the fix, all on the commands of 124c31d
except the first, and each from a shell made with
``env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp PDK_ROOT=/opt/pdk``.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Run
     - Result
     - CPU
   * - ``signoff sim signoff/dipdrive.toml logic``, python3 (33b7f33)
     - cocotb not found, three rows not measured
     - 2 s
   * - the same on 124c31d
     - failures 0, cases 27, unknown outputs 0
     - 117 s
   * - ``signoff sim signoff/dipdrive.toml model --corner tt``
     - eye_width_ui 0.6849, short_eye_width_ui 0.91676, both rows met
     - 299 s
   * - ``make -o .venv/.done lane`` (bdd259e)
     - lane tt printed, every lane row met
     - 1223 s
   * - ``signoff run build/faultcheck/faultcheck.toml --only faults``
     - one_detector_order caught (logic_failures 19), clean copy 0
     - 218 s

The make run was given ``-o .venv/.done`` because its .venv was older than
requirements.txt and make would otherwise have reinstalled it. The fault run
used a scratch
configuration with the logic bench, its three rows and the one_detector_order
entry taken unchanged from signoff/dipdrive.toml and its limits, because a
full ``--only faults`` reruns the model rows at every corner.

15.8 A sweep of every code would double the clock bench
-------------------------------------------------------

Symptom: the clock bench ran every one of the 64 codes, 309.1 CPU seconds
at tt (commit 65e6f80, the former six-bit tx_dcc). Every code of 128 would
take about twice that.

Cause: each code runs its own 4.25 ns transient with 2 ns of settling, and
the rows need the range from code 64 to both ends, the largest step between
neighbouring codes and the centred code, not every code.

Fix: the deck runs two passes. The first takes every eighth code (0 to 120,
and 127), both codes around every carry of bits 3 to 6 (7 and 8 up to 119
and 120) and the four codes at each range end, 38 codes. The second runs
every code within eight of the first pass's code nearest zero. On a
monotonic curve the zero crossing lies between two first-pass codes at most
eight apart, so it falls inside that run and dcc_code_centred is the true
nearest code. The second pass adds at most 12 codes, so a corner never runs
more than 50. dcc_step_max_ps is the largest difference of two measured
codes one apart. The figures keep their names, and every code keeps its own
transient and settling.

At tt the bench took 309.1 CPU seconds with 64 codes (commit 65e6f80) and
273.6 CPU seconds with the first 128-code corrector (commit f428aed, sizes
before the final ones).

15.9 The serializer's calibration search started on the former scale
--------------------------------------------------------------------

Symptom: the search began at code 52 and took its second trial at 4 ps a
code, values of the six-bit corrector.

Cause: with 128 codes a code moves the duty by about 1.5 to 2.5 ps, and the
reset code is 64.

Fix: the bench clock's 45 % duty alone puts main about 67 ps off balance,
so the first trial is code 96 (32 codes above reset at 2 ps a code), and
the second trial also assumes 2 ps a code. The range ends not yet tried are
-1 and 128, a search that runs out parks on 0 or 127, and the mission runs
are at 0, the calibrated code and 127. The secant steps are unchanged.

15.10 The plant's coarse sweep missed the balance
-------------------------------------------------

Symptom: with the matched output latch the lane bench stopped in the plant at
tt ("the skew keeps one sign over the codes"), and at ss_hot and ss_cold code
127 was still moving 4.6 and 3.0 ps after three periods (signoff sim of the
lane on 38e6322).

Cause: the coarse sweep ran codes 64, 96 and 127 and held code 64's values
below, which suited a corrector that balanced 30 to 60 codes above reset. The
matched latch puts balance at codes 58 to 67, and the jump to code 127 lands
on the steepest part of the range at ss.

Fix: coarse codes 64, 40 and 88, each end value held beyond it, and four
periods of settling after a coarse change.

15.11 The serializer bench ran past its time-out at ss_cold
-----------------------------------------------------------

Symptom: the serializer deck at ss_cold did not finish within signoff's 30
minutes in the clean-clone run of d8cd680, and stopped in the falling-phase
hop of the tap generator at code 0.

Cause: at code 0 at ss_cold clk1500b dithers about mid-rail (design review
finding 33), so the hop's search from one clock edge to the next advanced a
picosecond at a time through thousands of crossings.

Fix: a hop whose clock crosses mid-rail more than twice as often as the run
has periods is failed at once, with its own message. The ss_cold deck alone
(code 0, run beside the clean-clone run) now prints -1 ns for that hop and 288
bits out of place.

15.12 The mode decks lost their logic in a folder with capitals
---------------------------------------------------------------

Symptom: in a clean clone under /tmp/tmp.LB08dxzV58 the modes bench ran
each mode deck twice, and the long deck's first log read
"/tmp/tmp.lb08dxzv58/.../tx_pattern_cosim.vvp: Unable to open input file",
with d_cosim reporting 0 inputs and 0 outputs. The bench then fell back to
stand-in words, as it does when the logic can't run. The modes bench had
run 46 minutes when that run was stopped, against about 25 before.

Cause: ngspice folds the deck to lower case, the quoted sim_args of the
d_cosim model included, so an absolute path with capitals names a file
that does not exist.

Fix: the bench passes the logic as a path from the run folder
(../tx_pattern_cosim.vvp), which has no capitals wherever the project lies,
and tests/test_modes.py runs the logic from a folder with capitals.

15.13 make lane failed after a good run
---------------------------------------

Symptom: on a fresh clone with an empty HOME (7bff1f9), ``make lane`` ran
255 bits with no error at tt (182.9 mV, 0.897 UI) and then ended with
Error 1. For the 15 minutes of the run it printed nothing, and it wrote its
eye plot over the committed doc/plots/lane_eye_tt.png (design review
finding 68).

Cause: the target looked for ``prbs_errors=`` in the summary line that
signoff sim prints, and signoff cuts that line after a number of figures.

Fix: the target reads the lane's own output in its run folder
(build/lane_tt/spec/lane/tt/command.log) with benches/lane_summary.py,
which prints errors and bits first and fails when a figure or the plot is
missing. The bench prints a timed line as each stage starts and ends, and
the target shows those lines while it runs. The plot goes to
build/lane_eye_tt.png with corner, channel, pattern, preset and bits in its
title. On a fresh clone of 1a1a641 the target took 11.1 minutes (12.6 CPU
minutes) and ended with 0 errors in 255 bits.

15.14 The project's CI failed on a tree that passed a clean clone here
----------------------------------------------------------------------

Symptom: the project's CI run of 21e4db7 ended after 2011 s with dipdrive
SIGNOFF FAIL: spec failed on a row outside signoff/pending, and the
planted fault post_not_inverted failed because model_eye_width failed
without the fault too. A clean clone of the same commit here (.ci/run with
an empty HOME) ended with SIGNOFF OPEN, spec 63 of 67 with only the four
pending rows, faults 3 of 3, model_eye_width 0.697 to 0.743 UI.

Cause: not found. The part of the CI log on record is its tail, which
holds the pending list and the drvcore sign-off but not the spec lines of
dipdrive. requirements.txt named its packages without versions, so a
machine could install a different NumPy, SciPy or scikit-rf than the runs
here, and the model bench is the one that leans on all three.

Fix: requirements.txt pins every package to the set of the clean-clone run
here (NumPy 2.5.5, SciPy 1.18.1, scikit-rf 2.3.0, Matplotlib 3.11.2,
pytest 9.2.0, cocotb 2.0.1 and their dependencies), and ``make test``
repeats each sign-off's verdict and failing lines after the pending list,
so the tail of a log names what failed. A clean clone of 3fff3f0 with the
pinned set passed .ci/run here (SIGNOFF OPEN 63 of 67 and PASS). The
machine's memory in use, read every 10 s during that run, peaked at
17.8 GB of 23 GB, with two ngspice runs of a design round beside it; a
machine with less memory than that may lose a bench to its kernel.

15.15 The CI failure of 15.14 came back with the pinned packages
----------------------------------------------------------------

Symptom: the project's CI run of fbc88c6, whose only change from a landed
tree was the datasheet, ended after 1477 s as in 15.14: model_eye_width
failed without the planted fault too. Two clean clones of fbc88c6 here
passed .ci/run, with model_eye_width 0.697 to 0.743 UI.

Cause: not found, because the part of the CI log on record again holds no
dipdrive spec line. Three causes were tried here, and none moves the row
near 0.25 UI.

* NumPy and OpenBLAS held to AVX2 kernels (NPY_DISABLE_CPU_FEATURES and
  OPENBLAS_CORETYPE=Haswell) give the model's figures of the clean clone
  at all four corners to the printed digit.
* The model's two PRBS decks ran side by side in one folder, and each
  rewrote .spiceinit as the other started. Of 32 small decks started that
  way, at least one read an empty file in each of five tries, and a file
  cut after "num_threads=" ends a run on "num_threads equals what?". A PRBS
  deck of the model run without the file moves the pads by at most 15 mV
  and the tt eye by 0.0001 UI.
* The memory in use, read every 2 s through the clean-clone run of
  da8b2a4, peaked at 17.7 GB of 23.5 GB. A listing near the peak showed six
  lane and mode decks of 1.65 GB each beside five of the model's PRBS decks
  of about 1 GB, so a machine that runs the benches in another order, or
  has less memory, may lose a deck to its kernel.

Fix: spicerun writes .spiceinit under a name of its own and renames it over
the old one, so a starting ngspice reads one whole file
(tests/test_spicerun.py fails on the old write). The model runs its two
PRBS decks one after the other, which costs one deck's time a corner (about
33 s at tt) off the critical path and saves 1 GB at each corner's peak. Its
tt figures are unchanged (signoff sim, model, tt), and the README gives the
clean-clone runs before and after. ``make test`` prints the failing lines
of open rows first, then the last lines of each project command's log that
holds a Python traceback, then the other failing lines and the verdicts, so
that the tail of the next failing log names its cause.

16. Sign-off time
=================

CPU figures in this section are user plus system time from
``/usr/bin/time -v``, measured while other benches ran beside them on the
same 8-core machine (load 4 to 13). A figure can sit 25 to 30 % above the same
run on an idle machine, so changes are compared by ngspice's counts of time
points and Newton iterations, or by runs of both versions side by side, where
they can.

The plant deck of 16.2 took 79 to 107 CPU seconds for the same time points
and iterations within 0.5 %, which shows the size of that spread.


16.1 A lane time point costs four Newton iterations at the largest step
-----------------------------------------------------------------------

Symptom: the lane bench took 21.5 CPU minutes at tt (1273 s user, 16 s
system, 29.2 minutes of wall time), against the 10 CPU minutes that the
architecture allows a lane corner with its training.

Cause: ngspice's own count (rusage all) on the first 16 ns of the same lane
deck gives 1938 accepted and 1 rejected time points, 7810 Newton iterations
(4.0 a point) and 12150 circuit equations. 72 % of the steps sit at the 10 ps
largest step, the mean step is 8.3 ps, and the device load takes 76 % of the
analysis time. The CPU time is therefore set by the deck's length, at about
120 time points a nanosecond, and the training adds the plant and pulse runs
ahead of it.

Fix: the transistor deck no longer runs past the last pad voltage that can
reach the far end before the comparison ends (note 16.4). No setting of the
solver was kept (note 16.2).

16.2 Tolerances, bypass, gear and a longer step on the plant deck
-----------------------------------------------------------------

Symptom: a setting that shortens every transistor deck would serve the lane,
the modes and the plant at once.

Cause: each setting was run on the plant's coarse sweep deck (14.55 ns,
codes 32, 48 and 63, tt, the lane run's own header and netlist) and compared
with the same deck as it stands. Device bypass and the gear method move the
skew by up to 2.3 ps and the detector input by up to 6 mV, which is half a
code at the balance. A 20 ps largest step saves 38 % of the time points, but the
skew then drifts by 4.4 ps within the first window and the sweep stops on
its settling check. vntol and abstol leave the iterations where they are,
because the iterations are set by reltol on the switching nodes.

The runs are listed below, with the skew at each code (ps) and the change of
the detector input difference at code 63.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 10 14 26

   * - Setting
     - Points
     - Iterations
     - CPU s
     - vdiff at 63
     - Skew at 32, 48, 63
   * - as it stands (klu)
     - 1742
     - 6936
     - 107
     - 153.38 mV
     - -92.91, -17.41, 57.11
   * - bypass=1
     - 1742
     - 6916
     - 89
     - 147.27 mV
     - -93.11, -17.79, 54.77
   * - method=gear
     - 1744
     - 7030
     - 102
     - 150.82 mV
     - -93.83, -19.20, 56.27
   * - vntol=1e-4
     - 1742
     - 6776
     - 98
     - 153.38 mV
     - -92.91, -17.41, 57.11
   * - abstol=1e-9
     - 1742
     - 6907
     - 79
     - 153.37 mV
     - -92.91, -17.41, 57.10
   * - largest step 20 ps
     - 1070 (70 rejected)
     - 5139
     - 76
     - not settled
     - drift 4.4 ps at 32

Fix: none kept. The CPU column shows the load of the machine more than the
setting (vntol and abstol ran the same iterations in 98 and 79 s).

16.3 The plant's CPU figure held the pulse run
----------------------------------------------

Symptom: the plant detail of the lane run gave 200 CPU seconds to the fine
sweep (13.17 ns) and 110 to the coarse sweep (14.55 ns).

Cause: each bench read the CPU time of its ngspice runs from the rusage of
all children of the Python process. The pulse and plant runs of the training
run in two threads, so the pulse decks that ended during the fine sweep were
counted in it.

Fix: benches/spicerun.py waits for each ngspice process by its own id and
returns that process's rusage.


16.4 The lane deck ran a channel delay past its last useful pad voltage
-----------------------------------------------------------------------

Symptom: the transistor deck ran to 105.4 ns, while the channel's lossless
lines delay the far end by 11.19 ns (launch 0.55 ns and host 10.64 ns), so
the pad voltages after 94.2 ns never reach the comparison.

Cause: the far end was simulated in the same deck as the transmitter.

Fix: the transistor deck keeps the channel and the far-end terminations, which
load the pads, and stops 11.19 ns before the end of the comparison plus
0.1 ns. A second deck (far.sp) holds the channel pair and the far end only,
each line driven by its pad's voltage as a PWL source of the first deck's
time points, and runs to the end of the comparison in about 5 CPU seconds.
The far end of a linear network depends only on its input voltages, so both
decks give the same far end up to the interpolation between time points. A
pytest case drives the long channel through 50 ohm pads with PRBS7, once in
one deck and once split, and the far ends agree within 0.1 mV of a 147 mV
swing. The energy and UI skew figures are now taken at the pads over the
bits that the far end judges, one lossless channel delay earlier (8.81 to
94.15 ns instead of 20 to 105.4 ns). The window keeps its 256 UI, two whole
PRBS7 periods and more, so that every bit is counted once in an even and once
in an odd UI. A first version took the pads from 20 ns to the end of the
transistor deck, 222 UI, and the UI skew then fell from 6.42 to 3.67 ps at
ss_hot on the pattern alone.

The behavioural lane (make lane-behavioural, --fixed, all blocks behavioural)
is compared below before (33b7f33) and after the split.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - One deck
     - Split
   * - PRBS7 errors and bits
     - 0 of 255
     - 0 of 255
   * - Eye height
     - 170.122 mV
     - 169.732 mV
   * - Eye width
     - 0.84631 UI
     - 0.84607 UI
   * - Energy
     - 4.81462 pJ/bit
     - 4.81462 pJ/bit
   * - UI skew at the pads
     - 6.505 ps
     - 7.017 ps

The eye height moves by 0.39 mV (0.23 %) because the lossless lines of the
one deck interpolate their delayed input between time points in their own
way, and the split deck interpolates the pad voltage linearly. The UI skew
moves by 0.5 ps because it is taken over other bits of the same length, and
the behavioural pads have almost no even-odd skew of their own. The split
figures here are measured again with the final window from the same run.

16.5 The lane at tt before and after
------------------------------------

All runs are signoff sim signoff/dipdrive.toml lane --corner tt under
/usr/bin/time: before at 33b7f33 (build/before_lane_tt), after the split at
0938957 (build/after_lane_tt) and with the final pad window at 82b20ab
(build/final_lane_tt). About ten other ngspice processes shared the machine
during the first two and about four during the last. Training found the
same registers in all (DCC code 51, pre 3, post 15). The figures are
compared below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 33b7f33
     - 0938957
     - 82b20ab
   * - PRBS7 errors and bits
     - 0 of 255
     - 0 of 255
     - 0 of 255
   * - Eye height
     - 142.06 mV
     - 141.97 mV
     - 141.97 mV
   * - Eye width
     - 0.83045 UI
     - 0.83000 UI
     - 0.83000 UI
   * - Energy
     - 18.161 pJ/bit
     - 18.315 pJ/bit
     - 18.060 pJ/bit
   * - UI skew at the pads
     - 3.898 ps
     - 3.347 ps
     - 3.879 ps
   * - Model eye height and width
     - 153.88 mV, 0.86123 UI
     - 153.88 mV, 0.86123 UI
     - 153.88 mV, 0.86123 UI
   * - Model error, height and width
     - 8.31 %, 3.71 %
     - 8.39 %, 3.76 %
     - 8.39 %, 3.76 %
   * - CPU time (user and system)
     - 21.5 min (1289 s)
     - 18.1 min (1085 s)
     - 19.5 min (1171 s)
   * - Wall time
     - 29.2 min
     - 22.0 min
     - 17.8 min

The eye moves by less than its resolution (0.1 mV and 0.0005 UI). The energy
falls by 0.56 % and the UI skew by 0.02 ps because the pad window now covers
other bits of the same length (note 16.4). At 0938957 the window was 222 UI
from 20 ns, and the energy rose by 0.85 % and the UI skew fell by 0.55 ps.
The model figures are unchanged because the same bits were compared.

The transistor deck now runs 94.25 ns with 11447 accepted and 1 rejected
time points and 47414 iterations in every after run. The deck before ran
105.43 ns, which at the 121 time points a nanosecond of the 16 ns sample is
about 12,800 time points. The deck took 11.60, 13.45 and 13.97 CPU minutes
for these same counts in three runs (the last one the deck alone,
build/after_lane_fixed), which shows the spread of the machine's load. The
rest of the bench at 82b20ab was 0.11 CPU minutes in the far-end deck, 3.16
in the plant (coarse sweep 102 s, fine sweep 81 s, decisions 4.3 s, filter
2.1 s) and about 2.8 in the pulse runs, the logic's calibration and Python.

16.6 The lane at ss_hot before and after
----------------------------------------

Both runs are signoff sim signoff/dipdrive.toml lane --corner ss_hot under
/usr/bin/time, before at 33b7f33 (a copy of that commit,
build/before_lane_ss_hot) and after at 7f564f5 (build/after_lane_ss_hot),
side by side at a load of about 8. The after figures of energy and UI skew
were measured again from that run's pads.dat with the window of 82b20ab,
which changes nothing else. Training found DCC code 53, pre 3 and post 15 in
both. The figures are compared below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - PRBS7 errors and bits
     - 0 of 255
     - 0 of 255
   * - Eye height
     - 130.13 mV
     - 130.03 mV
   * - Eye width
     - 0.72572 UI
     - 0.72514 UI
   * - Energy
     - 16.817 pJ/bit
     - 16.698 pJ/bit
   * - UI skew at the pads
     - 6.423 ps
     - 5.776 ps
   * - Model error, height and width
     - 15.93 %, 15.06 %
     - 16.02 %, 15.15 %
   * - CPU time (user and system)
     - 19.5 min (1168 s)
     - 17.4 min (1045 s)
   * - Wall time
     - 18.4 min
     - 16.4 min

The eye moves by 0.1 mV and 0.0006 UI, the interpolation of note 16.4. The
energy falls by 0.7 % and the UI skew by 0.65 ps because both windows now
start 11.19 ns earlier, on other bits of the same length, while the bits
judged at the far end are the same. The after run spent 12.27 CPU minutes
in the transistor deck (11447 accepted and 2 rejected time points, 44502
iterations), 0.09 in the far-end deck and 2.8 in the plant.


16.7 The logic under d_cosim tightened the time step of the whole deck
----------------------------------------------------------------------

Symptom: the short-channel mode deck took 15.1 CPU minutes for 58.5 ns,
with 10286 accepted and 3235 rejected time points and 50460 iterations,
where the lane deck takes about 120 time points a nanosecond and rejects
almost none. The long-channel deck had reached 74 ns after 17.4 CPU minutes
when it was stopped.

Cause: ngspice lowers trtol from 7 to 1 for the whole deck as soon as it
holds an XSPICE device, and prints "Reducing trtol to 1 for xspice 'A'
devices". The bridges and d_cosim of the logic are XSPICE devices, so the
mode decks ran with a truncation tolerance seven times tighter than the lane
deck, whose stand-in words are PWL sources.

Fix: the deck's control block sets xtrtol=7 ahead of the run, and ngspice
then prints "Override trtol to 7 for xspice 'A' devices". The mode decks
step as the lane deck does, and the lane deck itself is unchanged, since it
holds no XSPICE device.

16.8 Four mode decks repeated the start-up
------------------------------------------

Symptom: the modes bench ran four decks (PRBS7 then 1010, PRBS15 then
mission data, PRBS7 through idle, and the short channel), three of them over
the long channel with 85.5 to 93.6 ns each.

Cause: each long-channel deck spent its first 20 ns on the start-up and the
channel delay before its first judged bit.

Fix: one long-channel deck runs PRBS7 from reset, idle and back, 1010,
PRBS15 and mission data in that order, with tx_pattern under d_cosim taking
each pattern request from the deck. The short-channel deck is unchanged. The
schedule is computed in benches/modes.py from the least bits of each segment
and the guards of the old decks (the old pattern is judged up to 19 ns after
a request, the new one from 25 ns). The idle run starts 9.5 ns before the
first PRBS7 segment ends, since the far end follows the pads one channel
delay (11.19 ns) later, and PRBS7 is judged again 15 ns after the return.
Each segment keeps at least the bits that the four decks compared at tt.

The segments of the long-channel deck are listed below (times in ns).

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 18 18

   * - Segment
     - Request
     - Judged
     - UI
     - Least bits
   * - PRBS7 from reset
     - 0
     - 20.0 to 65.7
     - 137
     - 128
   * - idle, window checks
     - 56.2 to 66.2
     - 44.0 to 98.5 (strobes)
     -
     -
   * - PRBS7 after return
     - 66.2 (return)
     - 81.2 to 124.2
     - 129
     - 128
   * - 1010
     - 105.2
     - 130.2 to 145.5
     - 46
     - 40
   * - PRBS15
     - 126.5
     - 151.5 to 188.2
     - 110
     - 96
   * - mission data
     - 169.2
     - 194.2 to 226.9
     - 98
     - 96

The transistor deck stops at 215.8 ns (note 16.4). The common mode is
referred to its mean from 45.7 to 56.2 ns and judged from 56.2 to 124.2 ns.

16.9 The modes at tt before and after
-------------------------------------

The after run is signoff sim signoff/dipdrive.toml modes --corner tt at
4ec9e2a (build/after_modes_tt), under /usr/bin/time. The bench before this
work was not run as a whole. Its short-channel deck, which is the same deck
with trtol at 1, was run at 0938957 (build/trtol1_modes_tt, 15.08 CPU
minutes for 58.5 ns), and its long-channel deck at trtol 1 took 14.0 CPU
seconds a nanosecond up to 74 ns, where it was stopped. Scaled to the three
long-channel decks of 85.5, 93.6 and 88.6 ns and the training, the old bench
comes to about 83 CPU minutes at this load. The CPU time is compared below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Four decks, trtol 1 (scaled)
     - Two decks, trtol 7
   * - Training (pulse, plant, model, logic), as the model bench
     - about 5.4 min
     - about 5.4 min
   * - Long-channel decks
     - about 62.5 min (267.7 ns)
     - 26.04 min (215.8 ns, 25846 points, 1 rejected, 106772 iterations)
   * - Short-channel deck
     - 15.08 min (13521 points, 3235 rejected, 50460 iterations)
     - 7.40 min (7350 points, 219 rejected, 30102 iterations)
   * - Far-end decks
     -
     - 0.26 min
   * - Whole bench
     - about 83 min
     - 38.7 min (2325 s), 35.9 min of wall time

The figures of the after run are compared below with the tt results of the
datasheet's modes table (d394f75, four decks, trtol 1).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Four decks
     - One long deck
   * - DCC code, long preset, short preset
     - 51, (3, 15), (0, 0)
     - 51, (3, 15), (0, 0)
   * - PRBS7 errors, long channel
     - 0 of 135 bits
     - 0 of 136 bits
   * - 1010 errors
     - 0 of 41 bits
     - 0 of 45 bits
   * - PRBS15 errors
     - 0 of 103 bits
     - 0 of 109 bits
   * - Mission data errors
     - 0 of 97 bits
     - 0 of 97 bits
   * - Errors after the return from idle
     - 0 of 128 bits
     - 0 of 128 bits
   * - Window decisions wrong
     - 0 of 6
     - 0 of 6
   * - Largest CM departure
     - 3.17 mV
     - 3.04 mV
   * - PRBS7 errors, short channel
     - 0 of 139 bits
     - 0 of 139 bits
   * - Short channel eye height, transistors and model
     - 774.8 mV, 788.0 mV (1.7 %)
     - 774.4 mV, 788.0 mV (1.76 %)
   * - Short channel eye width, transistors and model
     - 0.602 UI, 0.630 UI (4.6 %)
     - 0.604 UI, 0.630 UI (4.24 %)

Every segment compares at least as many bits as before, and both decks ran
with the logic under d_cosim. The CM departure moves by 0.13 mV because its
reference is now the 10.5 ns of data before idle at 45.7 ns instead of
10 to 20.5 ns just after the start-up, and the idle run sits later in the
deck. The short channel's eye moves by 0.4 mV and 0.002 UI because its deck
now steps with trtol 7, as the lane deck does, and its far end comes from the
pad voltages (note 16.4).


16.10 The model bench is held by the plant sweeps
-------------------------------------------------

Symptom: the model bench took 5.4 CPU minutes at tt (316.5 s user and 8.0 s
system, signoff sim signoff/dipdrive.toml model --corner tt at 4059cf8,
build/after_model_tt), against 3 CPU minutes allowed.

Cause: the plant took 166.5 s of it (coarse sweep 85.0 s for 14.55 ns, fine
sweep 75.1 s for 13.17 ns, detector decisions 4.2 s, filter 2.2 s), the pulse
decks 94.6 s (benches/pulse.py alone on the same header and netlist,
build/pulse_alone), the two calibrations in Icarus about 10 s and the model's
training of both channels in Python about 53 s. Each sweep is the clock
path, the tap generator, tx_output and the detector (about 1900 kit MOSFETs)
at a 10 ps largest step, and spends about 15 % of its time on expanding the
kit's subcircuits and the operating point. The fine codes depend on the
coarse sweep's null, so the two sweeps can't share one transient, and every
solver setting that shortened them moved the skew (note 16.2).

Fix: none yet. The plant and pulse decks are unchanged, so the model bench
was not run before this work, and the CPU figure of each deck is now its own
(note 16.3). The plant would have to fall to about 20 s
for the bench to fit 3 CPU minutes with the pulse runs and the model's
Python as they are.


The budgets of this work are listed below with their state at the end, each
with its best value from the runs above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Item
     - Budget
     - Best value
   * - Lane with its training, tt
     - 10 CPU min
     - 18.1 min (0938957), 19.5 min (82b20ab), same work
   * - Lane with its training, ss_hot
     - 10 CPU min
     - 17.4 min (7f564f5)
   * - Model bench, tt
     - 3 CPU min
     - 5.4 min (4059cf8): plant 2.8, pulse 1.6, Python 0.9, logic 0.2
   * - Modes bench, tt
     - one deck a channel
     - met, 38.7 CPU min and 35.9 min of wall time (4ec9e2a)

The long-channel mode deck alone took 31.2 minutes of wall time at a load of
about 8, so the modes bench may set the length of a sign-off run on 8 cores.
Its bench entry allows 90 minutes instead of 60 for that reason.

The plain ngspice benches were timed with ``/usr/bin/time -v signoff sim
signoff/dipdrive.toml BENCH --corner C -j 1``, one ngspice process a bench,
before and after the changes below. CPU time is user plus system time of
signoff and its ngspice runs. "Before" is commit 33b7f33 and "after" is
commit 5e57b83. A deck run at another time has taken up to 25 % more or less
CPU, so only the head-to-head runs, where the two versions ran side by side
with one thread each, decide whether a change saves time. The runs at ss_cold were made with ``--samples 0``,
because ``--corner ss_cold`` also moves the mismatch samples there, where
sign-off runs them at tt alone.


16.11 Mismatch samples of the driver ran the long channel
---------------------------------------------------------

Symptom: the driver bench took 2498 CPU seconds at tt, eight mismatch
samples and the two temperatures, about 250 s a run.

Cause: every sample ran both transients, 92 ns with the pads alone and 52 ns
with the long channel, though the rows with samples (swing_mismatch and
deemphasis_step_mismatch) read the first alone.

Fix: the deck reads the kit's mismatch switch through ``.csparam
mismatch_sample = {MC_MM_SWITCH}``, and a sample leaves out the long-channel
run. A sample still prints swing, de-emphasis, idle differential and CM
shift, and no longer prints vcm_excursion_mv, which no row judges on
samples. The bench took 1399 s at tt after the change.

16.12 The driver's long channel came through a reset
----------------------------------------------------

Symptom: each run of the driver bench parsed the deck twice, with the kit's
models and the extracted core.

Cause: the long channel was attached with ``alterparam``, which takes effect
through ``reset``, and ``reset`` parses the whole deck again.

Fix: the four load resistors are set with ``alter`` and the long-channel
transient runs on the same circuit, from its own operating point. Only txp
and txn are saved. Side by side at tt and 105 C, one run took 169.9 s
against 181.7 s, with every figure unchanged.


16.13 Fewer resets in the serializer and startup benches
--------------------------------------------------------

Symptom: the serializer deck reloaded six times a run and the startup deck
four times, and ngspice's own accounting gave 25 to 32 s of subcircuit and
parameter expansion for each load of the serializer deck, in a run made
outside signoff.

Cause: the reload is not where their time goes. With the corrector code set
by ``alter`` and one reset left, the serializer took 536.5 s against 523.6 s
side by side at tt, and the startup bench, with code 32 run before its first
reset, took 201.4 s against 178.6 s. Every figure of both was unchanged at
tt. At ss_cold the serializer moved setup_tapgen_rise at code 57 from
0.18776 to 0.18730 ns.

Fix: none kept.

16.14 A larger largest step
---------------------------

Symptom: the driver caps its step at 50 ps, the serializer at 20 ps and the
clock bench at 2 ps, which looked like the limit on their time.

Cause: the step control already takes shorter steps than the cap at most
points. With a 100 ps cap the driver's two runs at tt took 498 s against
about 500 s, and with a 50 ps cap the serializer took 652 s against 628 s.

Fix: none kept. Both changes also moved figures well past their resolution,
idle_vdiff_mv at tt and -40 C from 0.058 to 0.314 mV and the serializer's
clk1500_even_odd_ps at code 63 from 77.27 to 72.41 ps. The driver run with
the larger cap also stopped 0.8 ns early, so its last flat level was not
found and signoff voided it, but the figures above come before that point.

16.15 A mismatch sample that starts near the sweep
--------------------------------------------------

Symptom: a sample whose sources were advanced by 128 UI, so that its run
began 18 UI ahead of the post code sweep, took about 73 s instead of 250 s
but read a swing of 0.7939 Vppd against 0.8006 Vppd for the same sample at
tt.

Cause: not found. Without mismatch at tt and 105 C, in runs made outside
signoff, runs beginning 18 UI and 50 UI ahead of the sweep read 0.7990 and 0.8009 Vppd against 0.8321 Vppd for
the whole stimulus. The shortened runs differ from the whole one in the
history before the sweep and in the edge that the latency is taken on (slot
144 instead of slot 6).

Fix: none kept. Every sample runs the whole pads stimulus.

16.16 KLU in the AC bench and alter in the small decks
------------------------------------------------------

Symptom: driver_ac, clock, dcc and window solve the same circuit many times
(six AC analyses, 64, 28 and 28 transients).

Cause: the reload is not where their time goes either. The clock bench with
``alter`` instead of 64 resets took 278 s at tt against 261 s, and the dcc
bench 175 s against 180 s, both with every figure unchanged. driver_ac with
KLU took 142 s against 116 s and moved cm_pm_deg at 105 C from 86.5341 to
86.5347 deg. The window bench takes 12 s a corner.

Fix: none kept. The dcc bench would fall from 180 s to 53 s at tt if a
mismatch sample stopped after its offset search (measured with its sources
set by ``alter``, and with the same sixteen offsets), but the samples would then
no longer print offset_swapped_mv, offset_residual_mv, the swap decisions and
window_errors, which the bench reports under mismatch today.


The table below gives the CPU time of each bench from ``signoff sim`` at tt
(with the mismatch samples that sign-off runs there) and at ss_cold (without
samples). Only the driver bench changed, and the other benches were run once.

==========  =========================================  ==========  =========
Bench       Runs                                       Before (s)  After (s)
==========  =========================================  ==========  =========
driver      tt, -40 and 105 C, eight mismatch samples  2498        1399
driver      ss_cold, -40 and 105 C                     392         491
serializer  tt                                         628         unchanged
serializer  ss_cold                                    609         unchanged
clock       tt                                         261         unchanged
clock       ss_cold                                    325         unchanged
startup     tt                                         195         unchanged
startup     ss_cold                                    131         unchanged
dcc         tt, sixteen mismatch samples               180         unchanged
window      tt                                         12          unchanged
window      ss_cold                                    12          unchanged
driver_ac   tt, -40 and 105 C and the corner's own     116         unchanged
driver_ac   ss_cold, -40 and 105 C and its own         91          unchanged
==========  =========================================  ==========  =========

The driver at ss_cold ran later than its "before" run on a busier machine.
The side-by-side runs below, each a single ngspice with one thread on a copy
of the deck that signoff wrote, are the comparison that holds.

==========  ====================  ==========  =========
Deck        Run                   Before (s)  After (s)
==========  ====================  ==========  =========
driver      tt, 105 C             181.7       169.9
serializer  tt                    523.6       536.5
startup     tt                    178.6       201.4
==========  ====================  ==========  =========


The driver bench printed the same figures before and after at tt, except
that the mismatch samples no longer print vcm_excursion_mv. The table lists
every figure of the runs at tt.

===========  ================  ==========  ===========
Run          Figure            Before      After
===========  ================  ==========  ===========
tt sample 1  swing_vppd        0.800552    0.800552
tt sample 1  deemph_off_db     0.0262344   0.0262344
tt sample 1  deemph_max_db     7.34167     7.34167
tt sample 1  deemph_step_db    0.746742    0.746742
tt sample 1  idle_vdiff_mv     0.422085    0.422085
tt sample 1  vcm_shift_mv      7.467       7.467
tt sample 1  vcm_excursion_mv  6.6502      not printed
tt sample 2  swing_vppd        0.794824    0.794824
tt sample 2  deemph_off_db     0.028263    0.028263
tt sample 2  deemph_max_db     7.37103     7.37103
tt sample 2  deemph_step_db    0.753775    0.753775
tt sample 2  idle_vdiff_mv     0.314353    0.314353
tt sample 2  vcm_shift_mv      7.3816      7.3816
tt sample 2  vcm_excursion_mv  6.667       not printed
tt sample 3  swing_vppd        0.798432    0.798432
tt sample 3  deemph_off_db     0.0182526   0.0182526
tt sample 3  deemph_max_db     7.36319     7.36319
tt sample 3  deemph_step_db    0.750291    0.750291
tt sample 3  idle_vdiff_mv     0.649286    0.649286
tt sample 3  vcm_shift_mv      7.2004      7.2004
tt sample 3  vcm_excursion_mv  6.5131      not printed
tt sample 4  swing_vppd        0.807692    0.807692
tt sample 4  deemph_off_db     0.0126751   0.0126751
tt sample 4  deemph_max_db     7.3212      7.3212
tt sample 4  deemph_step_db    0.742623    0.742623
tt sample 4  idle_vdiff_mv     1.22187     1.22187
tt sample 4  vcm_shift_mv      7.1604      7.1604
tt sample 4  vcm_excursion_mv  6.3663      not printed
tt sample 5  swing_vppd        0.82495     0.82495
tt sample 5  deemph_off_db     0.0212417   0.0212417
tt sample 5  deemph_max_db     7.36098     7.36098
tt sample 5  deemph_step_db    0.740651    0.740651
tt sample 5  idle_vdiff_mv     0.0945586   0.0945586
tt sample 5  vcm_shift_mv      7.8349      7.8349
tt sample 5  vcm_excursion_mv  7.26        not printed
tt sample 6  swing_vppd        0.820803    0.820803
tt sample 6  deemph_off_db     0.0154238   0.0154238
tt sample 6  deemph_max_db     7.27179     7.27179
tt sample 6  deemph_step_db    0.739846    0.739846
tt sample 6  idle_vdiff_mv     0.534613    0.534613
tt sample 6  vcm_shift_mv      7.4567      7.4567
tt sample 6  vcm_excursion_mv  6.7967      not printed
tt sample 7  swing_vppd        0.816364    0.816364
tt sample 7  deemph_off_db     0.0142425   0.0142425
tt sample 7  deemph_max_db     7.33636     7.33636
tt sample 7  deemph_step_db    0.72904     0.72904
tt sample 7  idle_vdiff_mv     0.134584    0.134584
tt sample 7  vcm_shift_mv      7.5142      7.5142
tt sample 7  vcm_excursion_mv  7.0711      not printed
tt sample 8  swing_vppd        0.77884     0.77884
tt sample 8  deemph_off_db     0.0209509   0.0209509
tt sample 8  deemph_max_db     7.32787     7.32787
tt sample 8  deemph_step_db    0.752934    0.752934
tt sample 8  idle_vdiff_mv     1.01534     1.01534
tt sample 8  vcm_shift_mv      6.8372      6.8372
tt sample 8  vcm_excursion_mv  6.0473      not printed
tt temp -40  swing_vppd        0.766597    0.766597
tt temp -40  deemph_off_db     0.0585535   0.0585535
tt temp -40  deemph_max_db     7.43134     7.43134
tt temp -40  deemph_step_db    0.757413    0.757413
tt temp -40  idle_vdiff_mv     0.0580752   0.0580752
tt temp -40  vcm_shift_mv      6.8448      6.8448
tt temp -40  vcm_excursion_mv  5.969       5.969
tt temp 105  swing_vppd        0.832072    0.832072
tt temp 105  deemph_off_db     -0.0328407  -0.0328407
tt temp 105  deemph_max_db     7.24543     7.24543
tt temp 105  deemph_step_db    0.757887    0.757887
tt temp 105  idle_vdiff_mv     0.414316    0.414316
tt temp 105  vcm_shift_mv      8.2793      8.2793
tt temp 105  vcm_excursion_mv  7.4871      7.4871
===========  ================  ==========  ===========

At ss_cold both temperatures printed the same figures before and after. The
table lists them.

================  ================  ==========  ==========
Run               Figure            Before      After
================  ================  ==========  ==========
ss cold temp -40  swing_vppd        0.784854    0.784854
ss cold temp -40  deemph_off_db     -0.0100503  -0.0100503
ss cold temp -40  deemph_max_db     7.43117     7.43117
ss cold temp -40  deemph_step_db    0.751815    0.751815
ss cold temp -40  idle_vdiff_mv     0.0256311   0.0256311
ss cold temp -40  vcm_shift_mv      13.6116     13.6116
ss cold temp -40  vcm_excursion_mv  13.7158     13.7158
ss cold temp 105  swing_vppd        0.848465    0.848465
ss cold temp 105  deemph_off_db     0.0204814   0.0204814
ss cold temp 105  deemph_max_db     7.30038     7.30038
ss cold temp 105  deemph_step_db    0.748746    0.748746
ss cold temp 105  idle_vdiff_mv     0.34757     0.34757
ss cold temp 105  vcm_shift_mv      16.138      16.138
ss cold temp 105  vcm_excursion_mv  12.64       12.64
================  ================  ==========  ==========

16.17 The lane, model and modes benches ran the same training decks
-------------------------------------------------------------------

Symptom: at each corner the lane and model benches, and at tt the modes
bench too, ran the same pulse, impedance, PRBS and plant decks, each in its
own run folder.

Cause: sign-off runs each bench on its own, and each of the three trains
through benches/lane.py's train(). The header and netlist that signoff
writes for the three benches differ only in their first comment line,
which names the bench.

Fix: benches/spicerun.py stores a run made with share=True under
build/spice_shared, keyed by everything that reaches ngspice: the deck's
text without full-line comments, each input file it names replaced by the
key of that file's text, its own folder by a placeholder, the ngspice
version and .spiceinit. Files under the kit's root are keyed by their path.
A bench that needs a run already stored copies its outputs and log, which
then opens with a line naming the run folder it came from, and counts 0 CPU
seconds for it. A lock on each key makes a bench wait for a run that
another bench has started. The pulse, impedance and PRBS decks of
benches/pulse.py and every plant deck of benches/dccplant.py run shared;
the lane and mode decks, which no other bench repeats, do not. A failed run
is not stored, and a changed circuit, header or corner changes the key.
tests/test_spicerun.py runs an RC deck in two folders with netlists that
differ in their comment line (reused, same output bytes), with a changed
netlist and a changed deck (run again), a failing deck (not stored) and an
output outside the run folder (refused).

On the tree of commit c109834, ``signoff sim signoff/dipdrive.toml model
--corner tt`` took 392.7 CPU seconds into build/t_model1, at a load of about
15 on the machine, and, run again into build/t_model2 with its decks stored,
75.2 CPU seconds, with every figure the same. The lane bench at tt that
followed (build/t_lane) took its pulse, impedance and PRBS runs from the
store and ran its plant and transistor decks.

16.18 The model bench ran the plant for figures no row reads
------------------------------------------------------------

Symptom: the model bench spent about 2.8 CPU minutes a corner on the plant
sweeps and two calibrations in Icarus (note 16.10).

Cause: the pulse runs take their clock from the bench through a stand-in
for tx_dcc, so the model's pulses, preset and eyes do not depend on the
corrector's code. The plant gave the model bench only the DCC codes, the
range flag and the plant's range and step, which it printed and no row
reads; the lane bench prints the same from the same plant, and the clock
bench judges the range and step.

Fix: train() takes dcc=False in the model mode and leaves out the plant and
the calibration. The model bench prints its eyes, presets and run-length
delays alone; ``make training-plot`` reads the plant of the tt lane run.
The planted fault post_not_inverted runs the model bench at four corners on
a patched copy, whose decks no other bench shares, so it gains the plant's
time at each corner too.

16.19 A 20 ps largest step in the lane deck
-------------------------------------------

Symptom: 72 % of the lane deck's steps sit at its 10 ps largest step (note
16.1).

Cause: the .tran step of the lane deck, 10 ps, is also its largest step.

Fix: none kept. The transistor deck of the clean-clone run of 51421d2 at tt
was run twice side by side in ngspice outside sign-off, as it stands and with
a 20 ps largest step, and both through the far-end deck and the lane's
measurement of benches/lane.py. The longer step took 7820 accepted and 1349
rejected time points and 41093 iterations against 11447, 6 and 47489, and
778.7 CPU seconds against 901.0. It moved the eye width from 0.89754 to
0.89205 UI, the UI skew from 3.903 to 4.631 ps, the eye height from 182.55 to
182.37 mV and the energy from 18.131 to 18.150 pJ a bit, each by more than its
resolution, for 14 % of the deck's time.

16.20 What the judged rows cost on this machine
-----------------------------------------------

Symptom: the clean-clone run of b70b514 (``HOME=$(mktemp -d) CI=true
/usr/bin/time -v bash .ci/run`` with nothing else on the machine) took
78.3 minutes and 372.3 CPU minutes (22090 s user, 246 s system), against
150 CPU minutes and 30 minutes on 8 cores. signoff/dipdrive.toml took
57.8 minutes for its benches and 18.3 for the planted faults.

Cause: the run time of each bench in that run, from the first to the last
file of its run folders, summed over its corners, samples and temperatures,
is listed below; the Python benches' decks also print their own CPU. Each
plain deck is one ngspice process with one thread, so its run time is close
to its CPU time.

==========  ================================================  ===========
Bench       Runs                                              Run minutes
==========  ================================================  ===========
lane        four corners; transistor decks 13.7 to 17.6 CPU   94.2
            minutes each (59.5 in all), 11447 to 11640 time
            points at 3.9 to 4.6 iterations
driver      eight mismatch samples and two temperatures at    73.5
            tt, two temperatures at the other corners
serializer  four corners, codes 0, calibrated and 63          42.5
modes       tt: long-channel deck 32.2 CPU minutes, short     35.5
            9.5, side by side, training 1.4 from the store
clock       four corners, 64 codes                            31.0
startup     four corners, codes 32, 0 and 63                  15.7
driver_ac   four corners and both temperatures                12.5
flow        the logic through OpenROAD, once                  9.7
model       four corners, Python on stored runs               5.1
dcc         sixteen mismatch samples                          3.3
logic       Icarus                                            2.2
window      four corners                                      1.0
==========  ================================================  ===========

The planted faults ran two jobs each: post_not_inverted the model bench at
four corners on a patched tx_output, 6.5 to 10.8 minutes a corner (pulse
and PRBS runs on the patched circuit, which no other bench shares),
cm_ota_swapped the layout build and eight driver_ac runs in 3.8 minutes,
one_detector_order the logic bench in 2.2.

The lane's transistor decks, the two mode decks, the driver, the serializer
and the clock bench alone come to about 248 CPU minutes. Each is at its
shortest for what its rows judge: 256 compared UI a lane corner, the bits
of each mode, every post code with its settling at every temperature and
sample, the three codes of the serializer and the 64 codes of the clock
bench, at the four corners of the locked limits. About 2200 kit
transistors with the body-resistor network of the kit's model take 13 to 15 ms
of device load a Newton iteration, 77 % of a lane deck's analysis time, and
no solver setting shortened a deck without moving its figures (notes 16.2,
16.14 and 16.19). The wall time is set by the modes bench: sign-off starts
it after the benches of the locked rows, about 20 minutes in, and its long deck
runs 32 CPU minutes in one process; the faults then follow.

Fix: none that keeps every judged bit, code, corner and sample. The item
ci:signoff_time stays open with three recorded attempts
(doc/attempts/signoff_time_1.txt to signoff_time_3.txt).

16.21 Benches shared their training runs through a store
--------------------------------------------------------

Symptom: the lane, model and modes benches and the planted fault copied
pulse, PRBS and plant runs from build/spice_shared when another bench had
run the same deck, so a row's figure could come from another bench's
simulation, or from a stale store (design review finding 46 of the plan's
record).

Cause: the store of 16.17 was added to save CPU, against the rule that
benches share no results and write no cache.

Fix: benches/spicerun.py has no store and no share option; every bench runs
its own decks, and tests/test_spicerun.py checks that a deck run twice
simulates twice and that a failed run or a missing output raises. The CPU
the store saved is now paid again; the README gives the clean-clone run
without it.

16.22 The mismatch rows ran the whole driver deck
-------------------------------------------------

Symptom: driver_match ran the whole driver deck for each of its eight
samples, about 31 CPU seconds a sample at tt, although swing_mismatch and
deemphasis_step_mismatch read only the post-code sweep. Note 16.15 had found
shortened runs reading about 4 % less swing (0.7990 and 0.8009 Vppd against
0.8321 Vppd at tt and 105 C).

Cause: the 4 % was not found again. On the drawing whose whole deck read
0.8321 Vppd (33b7f33, rebuilt with Magic), runs started 18 and 50 UI ahead
of the sweep read 0.8327 and 0.8325 Vppd, and on the group-cell core 0.8481
and 0.8480 Vppd against the whole deck's 0.8475 Vppd. What remains comes
from the idle phase. Entering and leaving idle kicks vbp, which the tx_bias
diode holds against the core's source-gate decoupling with a time constant
of about 25 ns at 27 C and 28 ns at 105 C. At the code 0 window, 64 UI after
idle, vbp is still 0.11 mV high at 27 C, and the CM loop, whose tail runs
from vbp, holds vcm about 0.3 mV high, so the swing reads about 0.5 mV low.

Fix: benches/driver_match.sp drives the sweep with pulse sources of the
driver bench's slot timing and edges (main four ones and four zeros, pre and
post one slot either side, the post code counting up every 8 UI), with two
periods at code 0 ahead of the sweep, no idle phase and no long channel.
Lead-ins of 0, 1, 4 and 40 periods move no sample's swing by more than
0.05 mV. Against the whole deck at tt (``signoff sim signoff/dipdrive.toml
driver_match --corner tt`` before and after) every sample reads 0.49 to
0.55 mV more swing and the largest step moves by -7.9 to +0.5 mdB, most of
which the 50 ps largest step gives the latency crossing (with a 5 ps step
-1.4 to -1.9 mdB remains). The worst swing (0.79557 Vppd) and the largest
step (0.76648 dB) come from the same samples as before. A sample takes about
18 CPU seconds against 31. The driver bench keeps its whole stimulus with
idle for the rows it judges at both temperatures.

16.23 The serializer and the clock bench started last
-----------------------------------------------------

Symptom: in a clean-clone run of 7bff1f9 on a machine about 2.2 times
slower than usual, the serializer and clock benches started 28 to 31
minutes into the run, and the serializer ended it.

Cause: signoff queues the runs of every row in the order of the rows, the
locked rows first, and the rows of the project's own came in the order in
which they were written, with the serializer after the clock and before
the short benches only by chance.

Fix: the project's rows are ordered by the length of their decks: the
serializer, the clock path, the corrector's mismatch samples and its duty
window, then startup and the rest. The locked rows keep their order.
In the clean-clone run of 21ac556 the benches took 28.3 minutes and the
planted faults 5.6, 34.7 minutes for the whole of .ci/run and 199.3 CPU
minutes, with three one-core runs of make crossed beside it for its last
22 minutes. The two-node corrector's decks are longer (note 7.20), so the
clock bench took 45.1 run minutes over its four corners against 20.9 in
the run of 39ea942, and dcc_match 17.0 and dcc_duty 3.8 more.
