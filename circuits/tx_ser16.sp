* ============================================================================
* tx_ser16.sp  stages 1 to 3 of the 16:2 multiplexer tree
* ============================================================================

.subckt tx_ser16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ clk187 clk187b clk375 clk375b clk750 clk750b clk1500 clk1500b e o vdd vss

* Stages 1 and 2 sample on the falling edge of their clock, half a period
* after the edge that moved their inputs, so clk and clkb enter those tx_mux2
* swapped. Stage 3 samples on the rising edge of clk750, a full period after
* clk375 moved, because a falling-edge capture there leaves only the half
* period less two divider and multiplexer delays as setup.
* clk1500 and clk1500b are not used here.

* ----------------------------------------------------------------------------
* Stage 1, 187.5 MHz
* ----------------------------------------------------------------------------

Xs1_0 d0 d8  clk187b clk187 s1_0 vdd vss tx_mux2
Xs1_1 d1 d9  clk187b clk187 s1_1 vdd vss tx_mux2
Xs1_2 d2 d10 clk187b clk187 s1_2 vdd vss tx_mux2
Xs1_3 d3 d11 clk187b clk187 s1_3 vdd vss tx_mux2
Xs1_4 d4 d12 clk187b clk187 s1_4 vdd vss tx_mux2
Xs1_5 d5 d13 clk187b clk187 s1_5 vdd vss tx_mux2
Xs1_6 d6 d14 clk187b clk187 s1_6 vdd vss tx_mux2
Xs1_7 d7 d15 clk187b clk187 s1_7 vdd vss tx_mux2

* ----------------------------------------------------------------------------
* Stage 2, 375 MHz
* ----------------------------------------------------------------------------

Xs2_0 s1_0 s1_4 clk375b clk375 s2_0 vdd vss tx_mux2
Xs2_1 s1_1 s1_5 clk375b clk375 s2_1 vdd vss tx_mux2
Xs2_2 s1_2 s1_6 clk375b clk375 s2_2 vdd vss tx_mux2
Xs2_3 s1_3 s1_7 clk375b clk375 s2_3 vdd vss tx_mux2

* ----------------------------------------------------------------------------
* Stage 3, 750 MHz
* ----------------------------------------------------------------------------

Xs3_0 s2_0 s2_2 clk750 clk750b e vdd vss tx_mux2
Xs3_1 s2_1 s2_3 clk750 clk750b o vdd vss tx_mux2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWs1_0 s1_0 vss 5f   $ 50 um stage 1 to stage 2
CWs1_1 s1_1 vss 5f   $ 50 um stage 1 to stage 2
CWs1_2 s1_2 vss 5f   $ 50 um stage 1 to stage 2
CWs1_3 s1_3 vss 5f   $ 50 um stage 1 to stage 2
CWs1_4 s1_4 vss 5f   $ 50 um stage 1 to stage 2
CWs1_5 s1_5 vss 5f   $ 50 um stage 1 to stage 2
CWs1_6 s1_6 vss 5f   $ 50 um stage 1 to stage 2
CWs1_7 s1_7 vss 5f   $ 50 um stage 1 to stage 2
CWs2_0 s2_0 vss 4f   $ 40 um stage 2 to stage 3
CWs2_1 s2_1 vss 4f   $ 40 um stage 2 to stage 3
CWs2_2 s2_2 vss 4f   $ 40 um stage 2 to stage 3
CWs2_3 s2_3 vss 4f   $ 40 um stage 2 to stage 3
CWclk187  clk187  vss 25f  $ 250 um along eight stage 1 cells
CWclk187b clk187b vss 25f  $ 250 um along eight stage 1 cells
CWclk375  clk375  vss 12f  $ 120 um along four stage 2 cells
CWclk375b clk375b vss 12f  $ 120 um along four stage 2 cells
CWclk750  clk750  vss 6f   $ 60 um along two stage 3 cells
CWclk750b clk750b vss 6f   $ 60 um along two stage 3 cells

.ends tx_ser16
