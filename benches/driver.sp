dipdrive driver bench: pad swing, de-emphasis, idle and common mode
* ============================================================================
* driver.sp  driver slice at the pads, matched load and long channel
* ============================================================================

.include $ROOT/channel/long.sp

.param rnear=50 rlink=1g

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD    vdd    0 {vdd}
VBENCH vbench 0 {vdd}
IREF   vbench iref 100u
VCTL1  on     0 {vdd}

* tx_dcc stand-in, a diode-connected PMOS on the 20 uA ibias sink
XMDCC  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing code 4, bias on
xbias iref 0 0 on on vbp ibias vcmref vdd 0 tx_bias

* ----------------------------------------------------------------------------
* Data streams
* ----------------------------------------------------------------------------

* Each stream is a PWL source on the bench supply through a kit inverter,
* so edges and source impedance are real. The inverters are sized for about
* 60 ps edges into their loads (main 52 units, post 15, pre 3 of predriver
* input). The PWL carries the complement of its stream.

VPRE src_pre 0 pwl(
+ 0.0p {vdd} 2318.3p {vdd} 2348.3p 0 2651.7p 0 2681.7p {vdd} 4318.3p {vdd}
+ 4348.3p 0 4985.0p 0 5015.0p {vdd} 6318.3p {vdd} 6348.3p 0 6651.7p 0
+ 6681.7p {vdd} 6985.0p {vdd} 7015.0p 0 7318.3p 0 7348.3p {vdd} 8318.3p {vdd}
+ 8348.3p 0 9651.7p 0 9681.7p {vdd} 10318.3p {vdd} 10348.3p 0 10651.7p 0
+ 10681.7p {vdd} 10985.0p {vdd} 11015.0p 0 11318.3p 0 11348.3p {vdd} 11651.7p {vdd}
+ 11681.7p 0 11985.0p 0 12015.0p {vdd} 12318.3p {vdd} 12348.3p 0 12651.7p 0
+ 12681.7p {vdd} 12985.0p {vdd} 13015.0p 0 13318.3p 0 13348.3p {vdd} 13651.7p {vdd}
+ 13681.7p 0 13985.0p 0 14015.0p {vdd} 14318.3p {vdd} 14348.3p 0 14651.7p 0
+ 14681.7p {vdd} 14985.0p {vdd} 15015.0p 0 15318.3p 0 15348.3p {vdd} 15651.7p {vdd}
+ 15681.7p 0 15985.0p 0 16015.0p {vdd} 16318.3p {vdd} 16348.3p 0 16651.7p 0
+ 16681.7p {vdd} 16985.0p {vdd} 17015.0p 0 17318.3p 0 17348.3p {vdd} 17651.7p {vdd}
+ 17681.7p 0 17985.0p 0 18015.0p {vdd} 18318.3p {vdd} 18348.3p 0 18651.7p 0
+ 18681.7p {vdd} 18985.0p {vdd} 19015.0p 0 19318.3p 0 19348.3p {vdd} 19651.7p {vdd}
+ 19681.7p 0 19985.0p 0 20015.0p {vdd} 20318.3p {vdd} 20348.3p 0 20651.7p 0
+ 20681.7p {vdd} 20985.0p {vdd} 21015.0p 0 21318.3p 0 21348.3p {vdd} 21651.7p {vdd}
+ 21681.7p 0 21985.0p 0 22015.0p {vdd} 22318.3p {vdd} 22348.3p 0 22651.7p 0
+ 22681.7p {vdd} 22985.0p {vdd} 23015.0p 0 23318.3p 0 23348.3p {vdd} 23651.7p {vdd}
+ 23681.7p 0 23985.0p 0 24015.0p {vdd} 24318.3p {vdd} 24348.3p 0 24651.7p 0
+ 24681.7p {vdd} 24985.0p {vdd} 25015.0p 0 25318.3p 0 25348.3p {vdd} 25651.7p {vdd}
+ 25681.7p 0 25985.0p 0 26015.0p {vdd} 26318.3p {vdd} 26348.3p 0 26651.7p 0
+ 26681.7p {vdd} 27651.7p {vdd} 27681.7p 0 27985.0p 0 28015.0p {vdd} 28318.3p {vdd}
+ 28348.3p 0 28985.0p 0 29015.0p {vdd} 29651.7p {vdd} 29681.7p 0 30651.7p 0
+ 30681.7p {vdd} 30985.0p {vdd} 31015.0p 0 31318.3p 0 31348.3p {vdd} 31651.7p {vdd}
+ 31681.7p 0 31985.0p 0 32015.0p {vdd} 32651.7p {vdd} 32681.7p 0 34318.3p 0
+ 34348.3p {vdd} 34651.7p {vdd} 34681.7p 0 35318.3p 0 35348.3p {vdd} 35651.7p {vdd}
+ 35681.7p 0 35985.0p 0 36015.0p {vdd} 36318.3p {vdd} 36348.3p 0 36651.7p 0
+ 36681.7p {vdd} 36985.0p {vdd} 37015.0p 0 37318.3p 0 37348.3p {vdd} 37651.7p {vdd}
+ 37681.7p 0 37985.0p 0 38015.0p {vdd} 38318.3p {vdd} 38348.3p 0 38651.7p 0
+ 38681.7p {vdd} 38985.0p {vdd} 39015.0p 0 39318.3p 0 39348.3p {vdd} 39651.7p {vdd}
+ 39681.7p 0 39985.0p 0 40015.0p {vdd} 40318.3p {vdd} 40348.3p 0 40651.7p 0
+ 40681.7p {vdd} 40985.0p {vdd} 41015.0p 0 41318.3p 0 41348.3p {vdd} 41651.7p {vdd}
+ 41681.7p 0 41985.0p 0 42015.0p {vdd} 42318.3p {vdd} 42348.3p 0 42651.7p 0
+ 42681.7p {vdd} 42985.0p {vdd} 43015.0p 0 43318.3p 0 43348.3p {vdd} 43651.7p {vdd}
+ 43681.7p 0 43985.0p 0 44015.0p {vdd} 44318.3p {vdd} 44348.3p 0 44651.7p 0
+ 44681.7p {vdd} 44985.0p {vdd} 45015.0p 0 45318.3p 0 45348.3p {vdd} 45651.7p {vdd}
+ 45681.7p 0 46985.0p 0 47015.0p {vdd} 48318.3p {vdd} 48348.3p 0 49651.7p 0
+ 49681.7p {vdd} 50985.0p {vdd} 51015.0p 0 52318.3p 0 52348.3p {vdd} 53651.7p {vdd}
+ 53681.7p 0 54985.0p 0 55015.0p {vdd} 56318.3p {vdd} 56348.3p 0 57651.7p 0
+ 57681.7p {vdd} 58985.0p {vdd} 59015.0p 0 60318.3p 0 60348.3p {vdd} 61651.7p {vdd}
+ 61681.7p 0 62985.0p 0 63015.0p {vdd} 64318.3p {vdd} 64348.3p 0 65651.7p 0
+ 65681.7p {vdd} 66985.0p {vdd} 67015.0p 0 68318.3p 0 68348.3p {vdd} 69651.7p {vdd}
+ 69681.7p 0 70985.0p 0 71015.0p {vdd} 72318.3p {vdd} 72348.3p 0 73651.7p 0
+ 73681.7p {vdd} 74985.0p {vdd} 75015.0p 0 76318.3p 0 76348.3p {vdd} 77651.7p {vdd}
+ 77681.7p 0 78985.0p 0 79015.0p {vdd} 80318.3p {vdd} 80348.3p 0 81651.7p 0
+ 81681.7p {vdd} 82985.0p {vdd} 83015.0p 0 84318.3p 0 84348.3p {vdd} 85651.7p {vdd}
+ 85681.7p 0 86985.0p 0 87015.0p {vdd} 88318.3p {vdd} 88348.3p 0 89651.7p 0
+ 89681.7p {vdd}
+ )
XMIPREN pre src_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIPREP pre src_pre vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

VPREB src_preb 0 pwl(
+ 0.0p 0 2318.3p 0 2348.3p {vdd} 2651.7p {vdd} 2681.7p 0 4318.3p 0
+ 4348.3p {vdd} 4985.0p {vdd} 5015.0p 0 6318.3p 0 6348.3p {vdd} 6651.7p {vdd}
+ 6681.7p 0 6985.0p 0 7015.0p {vdd} 7318.3p {vdd} 7348.3p 0 8318.3p 0
+ 8348.3p {vdd} 9651.7p {vdd} 9681.7p 0 10318.3p 0 10348.3p {vdd} 10651.7p {vdd}
+ 10681.7p 0 10985.0p 0 11015.0p {vdd} 11318.3p {vdd} 11348.3p 0 11651.7p 0
+ 11681.7p {vdd} 11985.0p {vdd} 12015.0p 0 12318.3p 0 12348.3p {vdd} 12651.7p {vdd}
+ 12681.7p 0 12985.0p 0 13015.0p {vdd} 13318.3p {vdd} 13348.3p 0 13651.7p 0
+ 13681.7p {vdd} 13985.0p {vdd} 14015.0p 0 14318.3p 0 14348.3p {vdd} 14651.7p {vdd}
+ 14681.7p 0 14985.0p 0 15015.0p {vdd} 15318.3p {vdd} 15348.3p 0 15651.7p 0
+ 15681.7p {vdd} 15985.0p {vdd} 16015.0p 0 16318.3p 0 16348.3p {vdd} 16651.7p {vdd}
+ 16681.7p 0 16985.0p 0 17015.0p {vdd} 17318.3p {vdd} 17348.3p 0 17651.7p 0
+ 17681.7p {vdd} 17985.0p {vdd} 18015.0p 0 18318.3p 0 18348.3p {vdd} 18651.7p {vdd}
+ 18681.7p 0 18985.0p 0 19015.0p {vdd} 19318.3p {vdd} 19348.3p 0 19651.7p 0
+ 19681.7p {vdd} 19985.0p {vdd} 20015.0p 0 20318.3p 0 20348.3p {vdd} 20651.7p {vdd}
+ 20681.7p 0 20985.0p 0 21015.0p {vdd} 21318.3p {vdd} 21348.3p 0 21651.7p 0
+ 21681.7p {vdd} 21985.0p {vdd} 22015.0p 0 22318.3p 0 22348.3p {vdd} 22651.7p {vdd}
+ 22681.7p 0 22985.0p 0 23015.0p {vdd} 23318.3p {vdd} 23348.3p 0 23651.7p 0
+ 23681.7p {vdd} 23985.0p {vdd} 24015.0p 0 24318.3p 0 24348.3p {vdd} 24651.7p {vdd}
+ 24681.7p 0 24985.0p 0 25015.0p {vdd} 25318.3p {vdd} 25348.3p 0 25651.7p 0
+ 25681.7p {vdd} 25985.0p {vdd} 26015.0p 0 26318.3p 0 26348.3p {vdd} 26651.7p {vdd}
+ 26681.7p 0 27651.7p 0 27681.7p {vdd} 27985.0p {vdd} 28015.0p 0 28318.3p 0
+ 28348.3p {vdd} 28985.0p {vdd} 29015.0p 0 29651.7p 0 29681.7p {vdd} 30651.7p {vdd}
+ 30681.7p 0 30985.0p 0 31015.0p {vdd} 31318.3p {vdd} 31348.3p 0 31651.7p 0
+ 31681.7p {vdd} 31985.0p {vdd} 32015.0p 0 32651.7p 0 32681.7p {vdd} 34318.3p {vdd}
+ 34348.3p 0 34651.7p 0 34681.7p {vdd} 35318.3p {vdd} 35348.3p 0 35651.7p 0
+ 35681.7p {vdd} 35985.0p {vdd} 36015.0p 0 36318.3p 0 36348.3p {vdd} 36651.7p {vdd}
+ 36681.7p 0 36985.0p 0 37015.0p {vdd} 37318.3p {vdd} 37348.3p 0 37651.7p 0
+ 37681.7p {vdd} 37985.0p {vdd} 38015.0p 0 38318.3p 0 38348.3p {vdd} 38651.7p {vdd}
+ 38681.7p 0 38985.0p 0 39015.0p {vdd} 39318.3p {vdd} 39348.3p 0 39651.7p 0
+ 39681.7p {vdd} 39985.0p {vdd} 40015.0p 0 40318.3p 0 40348.3p {vdd} 40651.7p {vdd}
+ 40681.7p 0 40985.0p 0 41015.0p {vdd} 41318.3p {vdd} 41348.3p 0 41651.7p 0
+ 41681.7p {vdd} 41985.0p {vdd} 42015.0p 0 42318.3p 0 42348.3p {vdd} 42651.7p {vdd}
+ 42681.7p 0 42985.0p 0 43015.0p {vdd} 43318.3p {vdd} 43348.3p 0 43651.7p 0
+ 43681.7p {vdd} 43985.0p {vdd} 44015.0p 0 44318.3p 0 44348.3p {vdd} 44651.7p {vdd}
+ 44681.7p 0 44985.0p 0 45015.0p {vdd} 45318.3p {vdd} 45348.3p 0 45651.7p 0
+ 45681.7p {vdd} 46985.0p {vdd} 47015.0p 0 48318.3p 0 48348.3p {vdd} 49651.7p {vdd}
+ 49681.7p 0 50985.0p 0 51015.0p {vdd} 52318.3p {vdd} 52348.3p 0 53651.7p 0
+ 53681.7p {vdd} 54985.0p {vdd} 55015.0p 0 56318.3p 0 56348.3p {vdd} 57651.7p {vdd}
+ 57681.7p 0 58985.0p 0 59015.0p {vdd} 60318.3p {vdd} 60348.3p 0 61651.7p 0
+ 61681.7p {vdd} 62985.0p {vdd} 63015.0p 0 64318.3p 0 64348.3p {vdd} 65651.7p {vdd}
+ 65681.7p 0 66985.0p 0 67015.0p {vdd} 68318.3p {vdd} 68348.3p 0 69651.7p 0
+ 69681.7p {vdd} 70985.0p {vdd} 71015.0p 0 72318.3p 0 72348.3p {vdd} 73651.7p {vdd}
+ 73681.7p 0 74985.0p 0 75015.0p {vdd} 76318.3p {vdd} 76348.3p 0 77651.7p 0
+ 77681.7p {vdd} 78985.0p {vdd} 79015.0p 0 80318.3p 0 80348.3p {vdd} 81651.7p {vdd}
+ 81681.7p 0 82985.0p 0 83015.0p {vdd} 84318.3p {vdd} 84348.3p 0 85651.7p 0
+ 85681.7p {vdd} 86985.0p {vdd} 87015.0p 0 88318.3p 0 88348.3p {vdd} 89651.7p {vdd}
+ 89681.7p 0
+ )
XMIPREBN preb src_preb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIPREBP preb src_preb vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

VMAIN src_main 0 pwl(
+ 0.0p {vdd} 2651.7p {vdd} 2681.7p 0 2985.0p 0 3015.0p {vdd} 4651.7p {vdd}
+ 4681.7p 0 5318.3p 0 5348.3p {vdd} 6651.7p {vdd} 6681.7p 0 6985.0p 0
+ 7015.0p {vdd} 7318.3p {vdd} 7348.3p 0 7651.7p 0 7681.7p {vdd} 8651.7p {vdd}
+ 8681.7p 0 9985.0p 0 10015.0p {vdd} 10651.7p {vdd} 10681.7p 0 10985.0p 0
+ 11015.0p {vdd} 11318.3p {vdd} 11348.3p 0 11651.7p 0 11681.7p {vdd} 11985.0p {vdd}
+ 12015.0p 0 12318.3p 0 12348.3p {vdd} 12651.7p {vdd} 12681.7p 0 12985.0p 0
+ 13015.0p {vdd} 13318.3p {vdd} 13348.3p 0 13651.7p 0 13681.7p {vdd} 13985.0p {vdd}
+ 14015.0p 0 14318.3p 0 14348.3p {vdd} 14651.7p {vdd} 14681.7p 0 14985.0p 0
+ 15015.0p {vdd} 15318.3p {vdd} 15348.3p 0 15651.7p 0 15681.7p {vdd} 15985.0p {vdd}
+ 16015.0p 0 16318.3p 0 16348.3p {vdd} 16651.7p {vdd} 16681.7p 0 16985.0p 0
+ 17015.0p {vdd} 17318.3p {vdd} 17348.3p 0 17651.7p 0 17681.7p {vdd} 17985.0p {vdd}
+ 18015.0p 0 18318.3p 0 18348.3p {vdd} 18651.7p {vdd} 18681.7p 0 18985.0p 0
+ 19015.0p {vdd} 19318.3p {vdd} 19348.3p 0 19651.7p 0 19681.7p {vdd} 19985.0p {vdd}
+ 20015.0p 0 20318.3p 0 20348.3p {vdd} 20651.7p {vdd} 20681.7p 0 20985.0p 0
+ 21015.0p {vdd} 21318.3p {vdd} 21348.3p 0 21651.7p 0 21681.7p {vdd} 21985.0p {vdd}
+ 22015.0p 0 22318.3p 0 22348.3p {vdd} 22651.7p {vdd} 22681.7p 0 22985.0p 0
+ 23015.0p {vdd} 23318.3p {vdd} 23348.3p 0 23651.7p 0 23681.7p {vdd} 23985.0p {vdd}
+ 24015.0p 0 24318.3p 0 24348.3p {vdd} 24651.7p {vdd} 24681.7p 0 24985.0p 0
+ 25015.0p {vdd} 25318.3p {vdd} 25348.3p 0 25651.7p 0 25681.7p {vdd} 25985.0p {vdd}
+ 26015.0p 0 26318.3p 0 26348.3p {vdd} 26651.7p {vdd} 26681.7p 0 26985.0p 0
+ 27015.0p {vdd} 27985.0p {vdd} 28015.0p 0 28318.3p 0 28348.3p {vdd} 28651.7p {vdd}
+ 28681.7p 0 29318.3p 0 29348.3p {vdd} 29985.0p {vdd} 30015.0p 0 30985.0p 0
+ 31015.0p {vdd} 31318.3p {vdd} 31348.3p 0 31651.7p 0 31681.7p {vdd} 31985.0p {vdd}
+ 32015.0p 0 32318.3p 0 32348.3p {vdd} 32985.0p {vdd} 33015.0p 0 34651.7p 0
+ 34681.7p {vdd} 34985.0p {vdd} 35015.0p 0 35651.7p 0 35681.7p {vdd} 35985.0p {vdd}
+ 36015.0p 0 36318.3p 0 36348.3p {vdd} 36651.7p {vdd} 36681.7p 0 36985.0p 0
+ 37015.0p {vdd} 37318.3p {vdd} 37348.3p 0 37651.7p 0 37681.7p {vdd} 37985.0p {vdd}
+ 38015.0p 0 38318.3p 0 38348.3p {vdd} 38651.7p {vdd} 38681.7p 0 38985.0p 0
+ 39015.0p {vdd} 39318.3p {vdd} 39348.3p 0 39651.7p 0 39681.7p {vdd} 39985.0p {vdd}
+ 40015.0p 0 40318.3p 0 40348.3p {vdd} 40651.7p {vdd} 40681.7p 0 40985.0p 0
+ 41015.0p {vdd} 41318.3p {vdd} 41348.3p 0 41651.7p 0 41681.7p {vdd} 41985.0p {vdd}
+ 42015.0p 0 42318.3p 0 42348.3p {vdd} 42651.7p {vdd} 42681.7p 0 42985.0p 0
+ 43015.0p {vdd} 43318.3p {vdd} 43348.3p 0 43651.7p 0 43681.7p {vdd} 43985.0p {vdd}
+ 44015.0p 0 44318.3p 0 44348.3p {vdd} 44651.7p {vdd} 44681.7p 0 44985.0p 0
+ 45015.0p {vdd} 45318.3p {vdd} 45348.3p 0 45651.7p 0 45681.7p {vdd} 45985.0p {vdd}
+ 46015.0p 0 47318.3p 0 47348.3p {vdd} 48651.7p {vdd} 48681.7p 0 49985.0p 0
+ 50015.0p {vdd} 51318.3p {vdd} 51348.3p 0 52651.7p 0 52681.7p {vdd} 53985.0p {vdd}
+ 54015.0p 0 55318.3p 0 55348.3p {vdd} 56651.7p {vdd} 56681.7p 0 57985.0p 0
+ 58015.0p {vdd} 59318.3p {vdd} 59348.3p 0 60651.7p 0 60681.7p {vdd} 61985.0p {vdd}
+ 62015.0p 0 63318.3p 0 63348.3p {vdd} 64651.7p {vdd} 64681.7p 0 65985.0p 0
+ 66015.0p {vdd} 67318.3p {vdd} 67348.3p 0 68651.7p 0 68681.7p {vdd} 69985.0p {vdd}
+ 70015.0p 0 71318.3p 0 71348.3p {vdd} 72651.7p {vdd} 72681.7p 0 73985.0p 0
+ 74015.0p {vdd} 75318.3p {vdd} 75348.3p 0 76651.7p 0 76681.7p {vdd} 77985.0p {vdd}
+ 78015.0p 0 79318.3p 0 79348.3p {vdd} 80651.7p {vdd} 80681.7p 0 81985.0p 0
+ 82015.0p {vdd} 83318.3p {vdd} 83348.3p 0 84651.7p 0 84681.7p {vdd} 85985.0p {vdd}
+ 86015.0p 0 87318.3p 0 87348.3p {vdd} 88651.7p {vdd} 88681.7p 0 89985.0p 0
+ 90015.0p {vdd}
+ )
XMIMAINN main src_main 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMIMAINP main src_main vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

VMAINB src_mainb 0 pwl(
+ 0.0p 0 2651.7p 0 2681.7p {vdd} 2985.0p {vdd} 3015.0p 0 4651.7p 0
+ 4681.7p {vdd} 5318.3p {vdd} 5348.3p 0 6651.7p 0 6681.7p {vdd} 6985.0p {vdd}
+ 7015.0p 0 7318.3p 0 7348.3p {vdd} 7651.7p {vdd} 7681.7p 0 8651.7p 0
+ 8681.7p {vdd} 9985.0p {vdd} 10015.0p 0 10651.7p 0 10681.7p {vdd} 10985.0p {vdd}
+ 11015.0p 0 11318.3p 0 11348.3p {vdd} 11651.7p {vdd} 11681.7p 0 11985.0p 0
+ 12015.0p {vdd} 12318.3p {vdd} 12348.3p 0 12651.7p 0 12681.7p {vdd} 12985.0p {vdd}
+ 13015.0p 0 13318.3p 0 13348.3p {vdd} 13651.7p {vdd} 13681.7p 0 13985.0p 0
+ 14015.0p {vdd} 14318.3p {vdd} 14348.3p 0 14651.7p 0 14681.7p {vdd} 14985.0p {vdd}
+ 15015.0p 0 15318.3p 0 15348.3p {vdd} 15651.7p {vdd} 15681.7p 0 15985.0p 0
+ 16015.0p {vdd} 16318.3p {vdd} 16348.3p 0 16651.7p 0 16681.7p {vdd} 16985.0p {vdd}
+ 17015.0p 0 17318.3p 0 17348.3p {vdd} 17651.7p {vdd} 17681.7p 0 17985.0p 0
+ 18015.0p {vdd} 18318.3p {vdd} 18348.3p 0 18651.7p 0 18681.7p {vdd} 18985.0p {vdd}
+ 19015.0p 0 19318.3p 0 19348.3p {vdd} 19651.7p {vdd} 19681.7p 0 19985.0p 0
+ 20015.0p {vdd} 20318.3p {vdd} 20348.3p 0 20651.7p 0 20681.7p {vdd} 20985.0p {vdd}
+ 21015.0p 0 21318.3p 0 21348.3p {vdd} 21651.7p {vdd} 21681.7p 0 21985.0p 0
+ 22015.0p {vdd} 22318.3p {vdd} 22348.3p 0 22651.7p 0 22681.7p {vdd} 22985.0p {vdd}
+ 23015.0p 0 23318.3p 0 23348.3p {vdd} 23651.7p {vdd} 23681.7p 0 23985.0p 0
+ 24015.0p {vdd} 24318.3p {vdd} 24348.3p 0 24651.7p 0 24681.7p {vdd} 24985.0p {vdd}
+ 25015.0p 0 25318.3p 0 25348.3p {vdd} 25651.7p {vdd} 25681.7p 0 25985.0p 0
+ 26015.0p {vdd} 26318.3p {vdd} 26348.3p 0 26651.7p 0 26681.7p {vdd} 26985.0p {vdd}
+ 27015.0p 0 27985.0p 0 28015.0p {vdd} 28318.3p {vdd} 28348.3p 0 28651.7p 0
+ 28681.7p {vdd} 29318.3p {vdd} 29348.3p 0 29985.0p 0 30015.0p {vdd} 30985.0p {vdd}
+ 31015.0p 0 31318.3p 0 31348.3p {vdd} 31651.7p {vdd} 31681.7p 0 31985.0p 0
+ 32015.0p {vdd} 32318.3p {vdd} 32348.3p 0 32985.0p 0 33015.0p {vdd} 34651.7p {vdd}
+ 34681.7p 0 34985.0p 0 35015.0p {vdd} 35651.7p {vdd} 35681.7p 0 35985.0p 0
+ 36015.0p {vdd} 36318.3p {vdd} 36348.3p 0 36651.7p 0 36681.7p {vdd} 36985.0p {vdd}
+ 37015.0p 0 37318.3p 0 37348.3p {vdd} 37651.7p {vdd} 37681.7p 0 37985.0p 0
+ 38015.0p {vdd} 38318.3p {vdd} 38348.3p 0 38651.7p 0 38681.7p {vdd} 38985.0p {vdd}
+ 39015.0p 0 39318.3p 0 39348.3p {vdd} 39651.7p {vdd} 39681.7p 0 39985.0p 0
+ 40015.0p {vdd} 40318.3p {vdd} 40348.3p 0 40651.7p 0 40681.7p {vdd} 40985.0p {vdd}
+ 41015.0p 0 41318.3p 0 41348.3p {vdd} 41651.7p {vdd} 41681.7p 0 41985.0p 0
+ 42015.0p {vdd} 42318.3p {vdd} 42348.3p 0 42651.7p 0 42681.7p {vdd} 42985.0p {vdd}
+ 43015.0p 0 43318.3p 0 43348.3p {vdd} 43651.7p {vdd} 43681.7p 0 43985.0p 0
+ 44015.0p {vdd} 44318.3p {vdd} 44348.3p 0 44651.7p 0 44681.7p {vdd} 44985.0p {vdd}
+ 45015.0p 0 45318.3p 0 45348.3p {vdd} 45651.7p {vdd} 45681.7p 0 45985.0p 0
+ 46015.0p {vdd} 47318.3p {vdd} 47348.3p 0 48651.7p 0 48681.7p {vdd} 49985.0p {vdd}
+ 50015.0p 0 51318.3p 0 51348.3p {vdd} 52651.7p {vdd} 52681.7p 0 53985.0p 0
+ 54015.0p {vdd} 55318.3p {vdd} 55348.3p 0 56651.7p 0 56681.7p {vdd} 57985.0p {vdd}
+ 58015.0p 0 59318.3p 0 59348.3p {vdd} 60651.7p {vdd} 60681.7p 0 61985.0p 0
+ 62015.0p {vdd} 63318.3p {vdd} 63348.3p 0 64651.7p 0 64681.7p {vdd} 65985.0p {vdd}
+ 66015.0p 0 67318.3p 0 67348.3p {vdd} 68651.7p {vdd} 68681.7p 0 69985.0p 0
+ 70015.0p {vdd} 71318.3p {vdd} 71348.3p 0 72651.7p 0 72681.7p {vdd} 73985.0p {vdd}
+ 74015.0p 0 75318.3p 0 75348.3p {vdd} 76651.7p {vdd} 76681.7p 0 77985.0p 0
+ 78015.0p {vdd} 79318.3p {vdd} 79348.3p 0 80651.7p 0 80681.7p {vdd} 81985.0p {vdd}
+ 82015.0p 0 83318.3p 0 83348.3p {vdd} 84651.7p {vdd} 84681.7p 0 85985.0p 0
+ 86015.0p {vdd} 87318.3p {vdd} 87348.3p 0 88651.7p 0 88681.7p {vdd} 89985.0p {vdd}
+ 90015.0p 0
+ )
XMIMAINBN mainb src_mainb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMIMAINBP mainb src_mainb vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

VPOST src_post 0 pwl(
+ 0.0p {vdd} 2985.0p {vdd} 3015.0p 0 3318.3p 0 3348.3p {vdd} 4985.0p {vdd}
+ 5015.0p 0 5651.7p 0 5681.7p {vdd} 6985.0p {vdd} 7015.0p 0 7318.3p 0
+ 7348.3p {vdd} 7651.7p {vdd} 7681.7p 0 7985.0p 0 8015.0p {vdd} 8985.0p {vdd}
+ 9015.0p 0 10318.3p 0 10348.3p {vdd} 10985.0p {vdd} 11015.0p 0 11318.3p 0
+ 11348.3p {vdd} 11651.7p {vdd} 11681.7p 0 11985.0p 0 12015.0p {vdd} 12318.3p {vdd}
+ 12348.3p 0 12651.7p 0 12681.7p {vdd} 12985.0p {vdd} 13015.0p 0 13318.3p 0
+ 13348.3p {vdd} 13651.7p {vdd} 13681.7p 0 13985.0p 0 14015.0p {vdd} 14318.3p {vdd}
+ 14348.3p 0 14651.7p 0 14681.7p {vdd} 14985.0p {vdd} 15015.0p 0 15318.3p 0
+ 15348.3p {vdd} 15651.7p {vdd} 15681.7p 0 15985.0p 0 16015.0p {vdd} 16318.3p {vdd}
+ 16348.3p 0 16651.7p 0 16681.7p {vdd} 16985.0p {vdd} 17015.0p 0 17318.3p 0
+ 17348.3p {vdd} 17651.7p {vdd} 17681.7p 0 17985.0p 0 18015.0p {vdd} 18318.3p {vdd}
+ 18348.3p 0 18651.7p 0 18681.7p {vdd} 18985.0p {vdd} 19015.0p 0 19318.3p 0
+ 19348.3p {vdd} 19651.7p {vdd} 19681.7p 0 19985.0p 0 20015.0p {vdd} 20318.3p {vdd}
+ 20348.3p 0 20651.7p 0 20681.7p {vdd} 20985.0p {vdd} 21015.0p 0 21318.3p 0
+ 21348.3p {vdd} 21651.7p {vdd} 21681.7p 0 21985.0p 0 22015.0p {vdd} 22318.3p {vdd}
+ 22348.3p 0 22651.7p 0 22681.7p {vdd} 22985.0p {vdd} 23015.0p 0 23318.3p 0
+ 23348.3p {vdd} 23651.7p {vdd} 23681.7p 0 23985.0p 0 24015.0p {vdd} 24318.3p {vdd}
+ 24348.3p 0 24651.7p 0 24681.7p {vdd} 24985.0p {vdd} 25015.0p 0 25318.3p 0
+ 25348.3p {vdd} 25651.7p {vdd} 25681.7p 0 25985.0p 0 26015.0p {vdd} 26318.3p {vdd}
+ 26348.3p 0 26651.7p 0 26681.7p {vdd} 26985.0p {vdd} 27015.0p 0 27318.3p 0
+ 27348.3p {vdd} 28318.3p {vdd} 28348.3p 0 28651.7p 0 28681.7p {vdd} 28985.0p {vdd}
+ 29015.0p 0 29651.7p 0 29681.7p {vdd} 30318.3p {vdd} 30348.3p 0 31318.3p 0
+ 31348.3p {vdd} 31651.7p {vdd} 31681.7p 0 31985.0p 0 32015.0p {vdd} 32318.3p {vdd}
+ 32348.3p 0 32651.7p 0 32681.7p {vdd} 33318.3p {vdd} 33348.3p 0 34985.0p 0
+ 35015.0p {vdd} 35318.3p {vdd} 35348.3p 0 35985.0p 0 36015.0p {vdd} 36318.3p {vdd}
+ 36348.3p 0 36651.7p 0 36681.7p {vdd} 36985.0p {vdd} 37015.0p 0 37318.3p 0
+ 37348.3p {vdd} 37651.7p {vdd} 37681.7p 0 37985.0p 0 38015.0p {vdd} 38318.3p {vdd}
+ 38348.3p 0 38651.7p 0 38681.7p {vdd} 38985.0p {vdd} 39015.0p 0 39318.3p 0
+ 39348.3p {vdd} 39651.7p {vdd} 39681.7p 0 39985.0p 0 40015.0p {vdd} 40318.3p {vdd}
+ 40348.3p 0 40651.7p 0 40681.7p {vdd} 40985.0p {vdd} 41015.0p 0 41318.3p 0
+ 41348.3p {vdd} 41651.7p {vdd} 41681.7p 0 41985.0p 0 42015.0p {vdd} 42318.3p {vdd}
+ 42348.3p 0 42651.7p 0 42681.7p {vdd} 42985.0p {vdd} 43015.0p 0 43318.3p 0
+ 43348.3p {vdd} 43651.7p {vdd} 43681.7p 0 43985.0p 0 44015.0p {vdd} 44318.3p {vdd}
+ 44348.3p 0 44651.7p 0 44681.7p {vdd} 44985.0p {vdd} 45015.0p 0 45318.3p 0
+ 45348.3p {vdd} 45651.7p {vdd} 45681.7p 0 45985.0p 0 46015.0p {vdd} 46318.3p {vdd}
+ 46348.3p 0 47651.7p 0 47681.7p {vdd} 48985.0p {vdd} 49015.0p 0 50318.3p 0
+ 50348.3p {vdd} 51651.7p {vdd} 51681.7p 0 52985.0p 0 53015.0p {vdd} 54318.3p {vdd}
+ 54348.3p 0 55651.7p 0 55681.7p {vdd} 56985.0p {vdd} 57015.0p 0 58318.3p 0
+ 58348.3p {vdd} 59651.7p {vdd} 59681.7p 0 60985.0p 0 61015.0p {vdd} 62318.3p {vdd}
+ 62348.3p 0 63651.7p 0 63681.7p {vdd} 64985.0p {vdd} 65015.0p 0 66318.3p 0
+ 66348.3p {vdd} 67651.7p {vdd} 67681.7p 0 68985.0p 0 69015.0p {vdd} 70318.3p {vdd}
+ 70348.3p 0 71651.7p 0 71681.7p {vdd} 72985.0p {vdd} 73015.0p 0 74318.3p 0
+ 74348.3p {vdd} 75651.7p {vdd} 75681.7p 0 76985.0p 0 77015.0p {vdd} 78318.3p {vdd}
+ 78348.3p 0 79651.7p 0 79681.7p {vdd} 80985.0p {vdd} 81015.0p 0 82318.3p 0
+ 82348.3p {vdd} 83651.7p {vdd} 83681.7p 0 84985.0p 0 85015.0p {vdd} 86318.3p {vdd}
+ 86348.3p 0 87651.7p 0 87681.7p {vdd} 88985.0p {vdd} 89015.0p 0 90318.3p 0
+ 90348.3p {vdd}
+ )
XMIPOSTN post src_post 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIPOSTP post src_post vbench vbench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

VPOSTB src_postb 0 pwl(
+ 0.0p 0 2985.0p 0 3015.0p {vdd} 3318.3p {vdd} 3348.3p 0 4985.0p 0
+ 5015.0p {vdd} 5651.7p {vdd} 5681.7p 0 6985.0p 0 7015.0p {vdd} 7318.3p {vdd}
+ 7348.3p 0 7651.7p 0 7681.7p {vdd} 7985.0p {vdd} 8015.0p 0 8985.0p 0
+ 9015.0p {vdd} 10318.3p {vdd} 10348.3p 0 10985.0p 0 11015.0p {vdd} 11318.3p {vdd}
+ 11348.3p 0 11651.7p 0 11681.7p {vdd} 11985.0p {vdd} 12015.0p 0 12318.3p 0
+ 12348.3p {vdd} 12651.7p {vdd} 12681.7p 0 12985.0p 0 13015.0p {vdd} 13318.3p {vdd}
+ 13348.3p 0 13651.7p 0 13681.7p {vdd} 13985.0p {vdd} 14015.0p 0 14318.3p 0
+ 14348.3p {vdd} 14651.7p {vdd} 14681.7p 0 14985.0p 0 15015.0p {vdd} 15318.3p {vdd}
+ 15348.3p 0 15651.7p 0 15681.7p {vdd} 15985.0p {vdd} 16015.0p 0 16318.3p 0
+ 16348.3p {vdd} 16651.7p {vdd} 16681.7p 0 16985.0p 0 17015.0p {vdd} 17318.3p {vdd}
+ 17348.3p 0 17651.7p 0 17681.7p {vdd} 17985.0p {vdd} 18015.0p 0 18318.3p 0
+ 18348.3p {vdd} 18651.7p {vdd} 18681.7p 0 18985.0p 0 19015.0p {vdd} 19318.3p {vdd}
+ 19348.3p 0 19651.7p 0 19681.7p {vdd} 19985.0p {vdd} 20015.0p 0 20318.3p 0
+ 20348.3p {vdd} 20651.7p {vdd} 20681.7p 0 20985.0p 0 21015.0p {vdd} 21318.3p {vdd}
+ 21348.3p 0 21651.7p 0 21681.7p {vdd} 21985.0p {vdd} 22015.0p 0 22318.3p 0
+ 22348.3p {vdd} 22651.7p {vdd} 22681.7p 0 22985.0p 0 23015.0p {vdd} 23318.3p {vdd}
+ 23348.3p 0 23651.7p 0 23681.7p {vdd} 23985.0p {vdd} 24015.0p 0 24318.3p 0
+ 24348.3p {vdd} 24651.7p {vdd} 24681.7p 0 24985.0p 0 25015.0p {vdd} 25318.3p {vdd}
+ 25348.3p 0 25651.7p 0 25681.7p {vdd} 25985.0p {vdd} 26015.0p 0 26318.3p 0
+ 26348.3p {vdd} 26651.7p {vdd} 26681.7p 0 26985.0p 0 27015.0p {vdd} 27318.3p {vdd}
+ 27348.3p 0 28318.3p 0 28348.3p {vdd} 28651.7p {vdd} 28681.7p 0 28985.0p 0
+ 29015.0p {vdd} 29651.7p {vdd} 29681.7p 0 30318.3p 0 30348.3p {vdd} 31318.3p {vdd}
+ 31348.3p 0 31651.7p 0 31681.7p {vdd} 31985.0p {vdd} 32015.0p 0 32318.3p 0
+ 32348.3p {vdd} 32651.7p {vdd} 32681.7p 0 33318.3p 0 33348.3p {vdd} 34985.0p {vdd}
+ 35015.0p 0 35318.3p 0 35348.3p {vdd} 35985.0p {vdd} 36015.0p 0 36318.3p 0
+ 36348.3p {vdd} 36651.7p {vdd} 36681.7p 0 36985.0p 0 37015.0p {vdd} 37318.3p {vdd}
+ 37348.3p 0 37651.7p 0 37681.7p {vdd} 37985.0p {vdd} 38015.0p 0 38318.3p 0
+ 38348.3p {vdd} 38651.7p {vdd} 38681.7p 0 38985.0p 0 39015.0p {vdd} 39318.3p {vdd}
+ 39348.3p 0 39651.7p 0 39681.7p {vdd} 39985.0p {vdd} 40015.0p 0 40318.3p 0
+ 40348.3p {vdd} 40651.7p {vdd} 40681.7p 0 40985.0p 0 41015.0p {vdd} 41318.3p {vdd}
+ 41348.3p 0 41651.7p 0 41681.7p {vdd} 41985.0p {vdd} 42015.0p 0 42318.3p 0
+ 42348.3p {vdd} 42651.7p {vdd} 42681.7p 0 42985.0p 0 43015.0p {vdd} 43318.3p {vdd}
+ 43348.3p 0 43651.7p 0 43681.7p {vdd} 43985.0p {vdd} 44015.0p 0 44318.3p 0
+ 44348.3p {vdd} 44651.7p {vdd} 44681.7p 0 44985.0p 0 45015.0p {vdd} 45318.3p {vdd}
+ 45348.3p 0 45651.7p 0 45681.7p {vdd} 45985.0p {vdd} 46015.0p 0 46318.3p 0
+ 46348.3p {vdd} 47651.7p {vdd} 47681.7p 0 48985.0p 0 49015.0p {vdd} 50318.3p {vdd}
+ 50348.3p 0 51651.7p 0 51681.7p {vdd} 52985.0p {vdd} 53015.0p 0 54318.3p 0
+ 54348.3p {vdd} 55651.7p {vdd} 55681.7p 0 56985.0p 0 57015.0p {vdd} 58318.3p {vdd}
+ 58348.3p 0 59651.7p 0 59681.7p {vdd} 60985.0p {vdd} 61015.0p 0 62318.3p 0
+ 62348.3p {vdd} 63651.7p {vdd} 63681.7p 0 64985.0p 0 65015.0p {vdd} 66318.3p {vdd}
+ 66348.3p 0 67651.7p 0 67681.7p {vdd} 68985.0p {vdd} 69015.0p 0 70318.3p 0
+ 70348.3p {vdd} 71651.7p {vdd} 71681.7p 0 72985.0p 0 73015.0p {vdd} 74318.3p {vdd}
+ 74348.3p 0 75651.7p 0 75681.7p {vdd} 76985.0p {vdd} 77015.0p 0 78318.3p 0
+ 78348.3p {vdd} 79651.7p {vdd} 79681.7p 0 80985.0p 0 81015.0p {vdd} 82318.3p {vdd}
+ 82348.3p 0 83651.7p 0 83681.7p {vdd} 84985.0p {vdd} 85015.0p 0 86318.3p 0
+ 86348.3p {vdd} 87651.7p {vdd} 87681.7p 0 88985.0p 0 89015.0p {vdd} 90318.3p {vdd}
+ 90348.3p 0
+ )
XMIPOSTBN postb src_postb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIPOSTBP postb src_postb vbench vbench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* wires from the tap generator to the eight predrivers
CWMAIN  main  0 12f
CWMAINB mainb 0 12f
CWPOST  post  0 6f
CWPOSTB postb 0 6f
CWPRE   pre   0 3f
CWPREB  preb  0 3f

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* post code steps every 8 UI in the sweep, idle for 48 UI after the first PRBS
VPOST0 post0 0 pwl(
+ 0.0p 0 50901.7p 0 50931.7p {vdd} 53568.3p {vdd} 53598.3p 0 56235.0p 0
+ 56265.0p {vdd} 58901.7p {vdd} 58931.7p 0 61568.3p 0 61598.3p {vdd} 64235.0p {vdd}
+ 64265.0p 0 66901.7p 0 66931.7p {vdd} 69568.3p {vdd} 69598.3p 0 72235.0p 0
+ 72265.0p {vdd} 74901.7p {vdd} 74931.7p 0 77568.3p 0 77598.3p {vdd} 80235.0p {vdd}
+ 80265.0p 0 82901.7p 0 82931.7p {vdd} 85568.3p {vdd} 85598.3p 0 88235.0p 0
+ 88265.0p {vdd}
+ )
VPOST1 post1 0 pwl(
+ 0.0p 0 53568.3p 0 53598.3p {vdd} 58901.7p {vdd} 58931.7p 0 64235.0p 0
+ 64265.0p {vdd} 69568.3p {vdd} 69598.3p 0 74901.7p 0 74931.7p {vdd} 80235.0p {vdd}
+ 80265.0p 0 85568.3p 0 85598.3p {vdd}
+ )
VPOST2 post2 0 pwl(
+ 0.0p 0 58901.7p 0 58931.7p {vdd} 69568.3p {vdd} 69598.3p 0 80235.0p 0
+ 80265.0p {vdd}
+ )
VPOST3 post3 0 pwl(
+ 0.0p 0 69568.3p 0 69598.3p {vdd}
+ )
VIDLE idle 0 pwl(
+ 0.0p 0 11318.3p 0 11348.3p {vdd} 27318.3p {vdd} 27348.3p 0
+ )

* ----------------------------------------------------------------------------
* Predrivers and driver core, wired as in the lane
* ----------------------------------------------------------------------------

xpd0 main mainb main  mainb 0     idle vdd gpl0 gpr0 gnl0 gnr0 vdd 0 tx_predrv units=17
xpd1 main mainb main  mainb 0     idle 0   gpl1 gpr1 gnl1 gnr1 vdd 0 tx_predrv units=17
xpd2 main mainb postb post  post0 idle vdd gpl2 gpr2 gnl2 gnr2 vdd 0 tx_predrv units=1
xpd3 main mainb postb post  post1 idle 0   gpl3 gpr3 gnl3 gnr3 vdd 0 tx_predrv units=2
xpd4 main mainb postb post  post2 idle 0   gpl4 gpr4 gnl4 gnr4 vdd 0 tx_predrv units=4
xpd5 main mainb postb post  post3 idle vdd gpl5 gpr5 gnl5 gnr5 vdd 0 tx_predrv units=8
xpd6 main mainb preb  pre   0     idle 0   gpl6 gpr6 gnl6 gnr6 vdd 0 tx_predrv units=1
xpd7 main mainb preb  pre   0     idle 0   gpl7 gpr7 gnl7 gnr7 vdd 0 tx_predrv units=2

xdrv gpl0 gpr0 gnl0 gnr0 gpl1 gpr1 gnl1 gnr1 gpl2 gpr2 gnl2 gnr2 gpl3 gpr3 gnl3 gnr3
+    gpl4 gpr4 gnl4 gnr4 gpl5 gpr5 gnl5 gnr5 gpl6 gpr6 gnl6 gnr6 gpl7 gpr7 gnl7 gnr7
+    vbp vcmref vcm txp txn vdd 0 tx_drvcore

* ----------------------------------------------------------------------------
* Pads and loads
* ----------------------------------------------------------------------------

CPADP txp 0 200f
CPADN txn 0 200f

* Matched load at the pads when rnear is 50, long channel when rlink is small.
* Both stay in the netlist so that one deck runs either through alterparam.
RNEARP txp centre {rnear}
RNEARN txn centre {rnear}
RLINKP txp line_p {rlink}
RLINKN txn line_n {rlink}
xlinep line_p far_p channel_long
xlinen line_n far_n channel_long
RFARP far_p far_centre 50
RFARN far_n far_centre 50
CFARP far_p 0 200f
CFARN far_n 0 200f

* ----------------------------------------------------------------------------
* Runs and figures
* ----------------------------------------------------------------------------

.control
let ui = 333.333333p
let t0 = 666.666667p

* Bit slots count from t0. Phases: PRBS data 0 to 32, idle to 80, PRBS data
* to 104, 1010 to 136, then the post code sweep, 8 UI a code from 144. The
* common mode is followed for 72 UI after idle, past the round trip of the
* long channel.

* pads alone
tran 50p 92.0000n
let vdiff = v(txp) - v(txn)
let vcmo = (v(txp) + v(txn)) / 2

* latency from the inputs to the pad crossing
let t_in = t0 + 6 * ui
meas tran t_pad when vdiff=0 cross=1 from=$&t_in > /dev/null
let lat = t_pad - t_in

* settled common mode, last 24 UI of each state
let ta = t0 + 8 * ui + lat
let tb = t0 + 32 * ui + lat
meas tran cm_data avg vcmo from=$&ta to=$&tb > /dev/null
let ta = t0 + 56 * ui + lat
let tb = t0 + 80 * ui + lat
meas tran cm_idle avg vcmo from=$&ta to=$&tb > /dev/null
let ta = t0 + 112 * ui + lat
let tb = t0 + 136 * ui + lat
meas tran cm_clock avg vcmo from=$&ta to=$&tb > /dev/null

let ta = t0 + 56 * ui + lat
let tb = t0 + 80 * ui + lat
meas tran vd_idle avg vdiff from=$&ta to=$&tb > /dev/null
let idle_vdiff_mv = 1000 * abs(vd_idle)
let shift_a = abs(cm_data - cm_idle)
let shift_b = abs(cm_data - cm_clock)
let shift_c = abs(cm_idle - cm_clock)
let shift_ab = (shift_a gt shift_b) * shift_a + (shift_a le shift_b) * shift_b
let vcm_shift_mv = 1000 * ((shift_ab gt shift_c) * shift_ab + (shift_ab le shift_c) * shift_c)

* common mode at each bit centre from idle to 72 UI after it, against its
* value in the first data phase
let ta = t0 + 8 * ui + lat
let tb = t0 + 32 * ui + lat
meas tran cm_before avg vcmo from=$&ta to=$&tb > /dev/null
let n = 32
let excursion_pads = 0
while n < 152
  let ts = t0 + (n + 0.5) * ui + lat
  meas tran cm_bit find vcmo at=$&ts > /dev/null
  let departure = abs(cm_bit - cm_before)
  if departure gt excursion_pads
    let excursion_pads = departure
  end
  let n = n + 1
end

* Post code sweep, 8 UI a code. The flat levels are taken 2.25 UI after each
* edge, before the code changes 1.25 UI ahead of the next window.
let deemph = vector(16)
let code = 0
while code < 16
  let tp = t0 + (144 + code * 8) * ui + lat
  let ts = tp + 0.5 * ui
  meas tran high_edge find vdiff at=$&ts > /dev/null
  let ts = tp + 2.25 * ui
  meas tran high_flat find vdiff at=$&ts > /dev/null
  let ts = tp + 4.5 * ui
  meas tran low_edge find vdiff at=$&ts > /dev/null
  let ts = tp + 6.25 * ui
  meas tran low_flat find vdiff at=$&ts > /dev/null
  * The offsets keep the ratio defined when a broken driver has no swing,
  * so swing_vppd still prints and fails its row.
  let deemph[code] = 20 * log10(abs(high_edge - low_edge) / (abs(high_flat - low_flat) + 1e-6) + 1e-6)
  if code eq 0
    let swing_vppd = high_flat - low_flat
  end
  let code = code + 1
end
let deemph_off_db = deemph[0]
let deemph_max_db = deemph[15]
let deemph_step_db = 0
let code = 1
while code < 16
  let step = abs(deemph[code] - deemph[code - 1])
  if step gt deemph_step_db
    let deemph_step_db = step
  end
  let code = code + 1
end
print swing_vppd
print deemph_off_db
print deemph_max_db
print deemph_step_db
print idle_vdiff_mv
print vcm_shift_mv

* Long channel, to 72 UI after idle. Vectors stay with
* the plot of their run, so the scalars needed later are kept as variables.
set latency = $&lat
set excursion_pads = $&excursion_pads
alterparam rnear=1g
alterparam rlink=1m
reset
tran 50p 52.0000n
let ui = 333.333333p
let t0 = 666.666667p
let lat = $latency
let excursion_pads = $excursion_pads
let vcmo = (v(txp) + v(txn)) / 2
let ta = t0 + 8 * ui + lat
let tb = t0 + 32 * ui + lat
meas tran cm_long avg vcmo from=$&ta to=$&tb > /dev/null
let n = 32
let excursion_long = 0
while n < 152
  let ts = t0 + (n + 0.5) * ui + lat
  meas tran cm_bit find vcmo at=$&ts > /dev/null
  let departure = abs(cm_bit - cm_long)
  if departure gt excursion_long
    let excursion_long = departure
  end
  let n = n + 1
end
let vcm_excursion_mv = 1000 * ((excursion_pads gt excursion_long) * excursion_pads + (excursion_pads le excursion_long) * excursion_long)

print vcm_excursion_mv
.endc

.end
