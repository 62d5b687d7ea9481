* ----------------------------------------------------------------------------
* epilot_tspc.spice    TSPC divide-by-2 stage
* ----------------------------------------------------------------------------

.subckt epilot_tspc vdd vss clk en out

* p latch, transparent while clk is low
xfirst_up     first_mid   state   vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ two pfets in series, speed
xfirst_clk    first       clk     first_mid   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ two pfets in series, speed
xfirst_down   first       state   vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ speed

* precharge and evaluate
xsecond_pre   second      clk     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ precharge within half a clock
xsecond_eval  second      first   second_mid  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two nfets in series, speed
xsecond_clk   second_mid  clk     vss         vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two nfets in series, speed

* output stage, state changes on the rising clk edge
xstate_up     state       second  vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ drives the feedback and the inverter
xstate_clk    state       clk     state_mid   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two nfets in series, speed
xstate_down   state_mid   second  vss         vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ two nfets in series, speed

* Pull state high while en (div_en and not pd, its rise slowed) is low. With clk held low the stage then rests
* with first low and second and state high, and no node is left floating.
xhold         state       en      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, only holds a level

* output inverter, low while en is low
xout_down     out         state   vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ next clk input, or 50 fF on divout in 0.2 ns
xout_up       out         state   vdd         vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ next clk input, or 50 fF on divout in 0.2 ns

.ends epilot_tspc
