* ============================================================================
* tx_predrv.sp  tap select, idle polarity and switch drive
* ============================================================================

.subckt tx_predrv main mainb tap tapb sel idle idlepol gp_l gp_r gn_l gn_r vdd vss units=1 gp_wire=0 gn_wire=0

* Every device is sized for one driver unit and multiplied by units, so a
* segment of any size has the delay of the one-unit cell. The drawn core's
* gate lines add gp_wire and gn_wire (fF, from its extraction) to the 8 fF
* and 2 fF of gates a unit, so the output gates grow by their line's load,
* and the select legs and the two buffers by what those gates present to
* them. Every stage then keeps the fan-out of the one-unit cell.
.param pscale = {1 + gp_wire/(8*units)}
.param nscale = {1 + gn_wire/(2*units)}
.param bscale = {(3.4*pscale + 1.26*nscale + 2.3)/6.96}

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------

* inverters
XMSELN   sel_n     sel       vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}  $ static, minimum
XMSELP   sel_n     sel       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMIDLN   idle_n    idle      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMIDLP   idle_n    idle      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMPOLN   idlepol_n idlepol   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMPOLP   idlepol_n idlepol   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}

* main enable, NOR of idle and sel
XMEMN1   main_en   idle      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}  $ static, minimum
XMEMN2   main_en   sel       vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMEMP1   main_ens  idle      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units} mult={units}  $ series pair
XMEMP2   main_en   sel       main_ens vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units} mult={units}
XMEMIN   main_en_n main_en   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMEMIP   main_en_n main_en   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}

* tap enable, NOR of idle and sel_n
XMETN1   tap_en    idle      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}  $ static, minimum
XMETN2   tap_en    sel_n     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMETP1   tap_ens   idle      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units} mult={units}  $ series pair
XMETP2   tap_en    sel_n     tap_ens  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units} mult={units}
XMETIN   tap_en_n  tap_en    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}
XMETIP   tap_en_n  tap_en    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} mult={units}

* ----------------------------------------------------------------------------
* Right rail, d, from the complementary inputs
* ----------------------------------------------------------------------------

* Select with two tristate legs, enable next to the output, so that the
* toggling data of the unselected leg never reaches sum_r.
XMMRN1   sum_r_mn  mainb     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}  $ least load on the tap generator
XMMRN2   sum_r     main_en   sum_r_mn vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*bscale} mult={units*bscale}  $ wider, in series with every edge
XMMRP1   sum_r_mp  mainb     vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*bscale} mult={units*bscale}
XMMRP2   sum_r     main_en_n sum_r_mp vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={units*bscale} mult={units*bscale}
XMTRN1   sum_r_tn  tapb      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMTRN2   sum_r     tap_en    sum_r_tn vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*bscale} mult={units*bscale}
XMTRP1   sum_r_tp  tapb      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*bscale} mult={units*bscale}
XMTRP2   sum_r     tap_en_n  sum_r_tp vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={units*bscale} mult={units*bscale}

* idle force
XMFRN1   sum_r_fn  idlepol_n vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}  $ static, minimum
XMFRN2   sum_r     idle      sum_r_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMFRP1   sum_r_fp  idlepol_n vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMFRP2   sum_r     idle_n    sum_r_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}

* buffers, delay_r repeats sum_r one stage later for the other rail
XMARN    drive_r   sum_r     vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*bscale} mult={units*bscale}  $ fanout about 2.5
XMARP    drive_r   sum_r     vdd      vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={units*bscale} mult={units*bscale}
XMDRN    delay_r   drive_r   vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m={units*bscale} mult={units*bscale}  $ sets the switch overlap
XMDRP    delay_r   drive_r   vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={units*bscale} mult={units*bscale}
CWDRIVER drive_r   vss                {1f*units*bscale}  $ 10 um in the cell
CWDELAYR delay_r   vss                {2f*units*bscale}  $ 20 um across to the other rail

* Output gates. Each takes its own drive_r and the delay_l of the other
* rail, which agree in data. gp falls on the early input and rises on the
* late one, gn the reverse, so both switches of a pair overlap by one
* buffer delay at every edge. While the rails disagree, as during a change
* of sel or idle, every switch is on and the common mode holds.
XMORPN1  gp_r      drive_r   vss      vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*pscale} mult={units*pscale}  $ early edge into 8 fF a unit
XMORPN2  gp_r      delay_l   vss      vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*pscale} mult={units*pscale}
XMORPP1  gp_r_s    drive_r   vdd      vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 m={units*pscale} mult={units*pscale}  $ series pair, late edge near 50 ps
XMORPP2  gp_r      delay_l   gp_r_s   vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 m={units*pscale} mult={units*pscale}
XMORNP1  gn_r      drive_r   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*nscale} mult={units*nscale}  $ early edge into 2 fF a unit
XMORNP2  gn_r      delay_l   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*nscale} mult={units*nscale}
XMORNN1  gn_r_s    drive_r   vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*nscale} mult={units*nscale}  $ series pair
XMORNN2  gn_r      delay_l   gn_r_s   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*nscale} mult={units*nscale}

* ----------------------------------------------------------------------------
* Left rail, not d, a copy of the right rail
* ----------------------------------------------------------------------------

* select
XMMLN1   sum_l_mn  main      vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMMLN2   sum_l     main_en   sum_l_mn vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*bscale} mult={units*bscale}
XMMLP1   sum_l_mp  main      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*bscale} mult={units*bscale}
XMMLP2   sum_l     main_en_n sum_l_mp vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={units*bscale} mult={units*bscale}
XMTLN1   sum_l_tn  tap       vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMTLN2   sum_l     tap_en    sum_l_tn vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*bscale} mult={units*bscale}
XMTLP1   sum_l_tp  tap       vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*bscale} mult={units*bscale}
XMTLP2   sum_l     tap_en_n  sum_l_tp vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={units*bscale} mult={units*bscale}

* idle force
XMFLN1   sum_l_fn  idlepol   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMFLN2   sum_l     idle      sum_l_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMFLP1   sum_l_fp  idlepol   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}
XMFLP2   sum_l     idle_n    sum_l_fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*bscale} mult={units*bscale}

* buffers
XMALN    drive_l   sum_l     vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*bscale} mult={units*bscale}
XMALP    drive_l   sum_l     vdd      vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={units*bscale} mult={units*bscale}
XMDLN    delay_l   drive_l   vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m={units*bscale} mult={units*bscale}
XMDLP    delay_l   drive_l   vdd      vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={units*bscale} mult={units*bscale}
CWDRIVEL drive_l   vss                {1f*units*bscale}
CWDELAYL delay_l   vss                {2f*units*bscale}

* output gates
XMOLPN1  gp_l      drive_l   vss      vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*pscale} mult={units*pscale}
XMOLPN2  gp_l      delay_r   vss      vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={units*pscale} mult={units*pscale}
XMOLPP1  gp_l_s    drive_l   vdd      vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 m={units*pscale} mult={units*pscale}
XMOLPP2  gp_l      delay_r   gp_l_s   vdd sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 m={units*pscale} mult={units*pscale}
XMOLNP1  gn_l      drive_l   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*nscale} mult={units*nscale}
XMOLNP2  gn_l      delay_r   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units*nscale} mult={units*nscale}
XMOLNN1  gn_l_s    drive_l   vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*nscale} mult={units*nscale}
XMOLNN2  gn_l      delay_r   gn_l_s   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={units*nscale} mult={units*nscale}

.ends tx_predrv
