* ----------------------------------------------------------------------------
* epilot_buffer.spice    LO buffer from the tank to the mixer
* ----------------------------------------------------------------------------

.subckt epilot_buffer vdd vss inp inn outp outn nb_buf pd

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------

* The tank sits at vdd, so the gates are AC-coupled and biased at 0.72 vdd.
* That keeps the tail in saturation at 1.62 V and the pair out of triode at
* the top of the swing.
xc_inp    inp     gate_p            sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                   $ 0.52 pF, about 10 times the gate
xc_inn    inn     gate_n            sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                   $ as xc_inp
xr_gate_p common  gate_p  vss       sky130_fd_pr__res_high_po w=0.5 l=40                                                   $ 27 kohm, corner near 11 MHz
xr_gate_n common  gate_n  vss       sky130_fd_pr__res_high_po w=0.5 l=40                                                   $ as xr_gate_p

* Gate common mode, opened in power-down. The gates then rest at vss.
xp_top    top     pd      vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32             $ drops 7 mV, so common sits 5 mV low
xr_top    top     common  vss       sky130_fd_pr__res_high_po w=1 l=100                                                    $ divider, 15 uA
xr_bottom common  vss     vss       sky130_fd_pr__res_high_po w=1 l=260                                                    $ divider
xc_common common  vss               sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                   $ 0.52 pF

* ----------------------------------------------------------------------------
* Pair and loads
* ----------------------------------------------------------------------------

xn_pair_p outn    gate_p  tail vss  sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74              $ gm/ID 6.3: 58.6 uA/um at L 0.15, steers 95 % of the tail at 0.36 V
xn_pair_n outp    gate_n  tail vss  sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74              $ as xn_pair_p

* Each load is 16 units of 3.3 kohm in parallel, 206 ohm. The units have the
* width of the reference resistor in epilot_bias, so that I x R holds over
* the poly corners. The mixer, prescaler, wire and drains put about 250 fF
* on each output. The load is kept low, which holds the pole near 3.9 GHz,
* and the tail current is raised to keep the swing.
xr_load_p vdd     outn    vss       sky130_fd_pr__res_high_po w=1 l=9 mult=16 m=16                                         $ 206 ohm
xr_load_n vdd     outp    vss       sky130_fd_pr__res_high_po w=1 l=9 mult=16 m=16                                         $ as xr_load_p

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------

xn_tail   tail    nb_buf  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=124 m=124 $ gm/ID 11: 7.6 uA/um at L 0.5, 124 units, 4.7 mA

.ends epilot_buffer
