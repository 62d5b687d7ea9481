* ----------------------------------------------------------------------------
* epilot_bias.spice    Replica reference, pair current loop and tails
* ----------------------------------------------------------------------------

.subckt epilot_bias vdd vss div_en pd en vcm nb_osc nb_buf nb_div cs target

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------

* xn_ref, a finger of the injection pair, sets ref to its Vgs and the loop
* forces ref / R into the mirror. Every output current therefore follows the
* strength of the pair over process and temperature. The unit u is 7.1 uA at
* typical (the target chain's drop in the startup bench).
xp_diode  pgate   pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2      $ gm/ID 10: 2.29 uA/um at L 0.5, 2 u
xp_ref    ref     pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2      $ as xp_diode, 2 u into the resistor
xp_drain  drain   pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4      $ as xp_diode, 4 u into xn_ref
xn_ref    drain   ref     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ gm/ID 10: 5.9 uA/um at L 0.5, one pair finger
xn_amp    pgate   amp_in  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16                $ gm/ID 15: 3.16 uA/um at L 0.5
xr_amp    drain   amp_in  vss       sky130_fd_pr__res_high_po w=1 l=5                                                      $ 1.8 kohm gate stopper, the loop-gain break point
xr_ref    ref     vss     vss       sky130_fd_pr__res_high_po w=1 l=232                                                    $ 76 kohm, the width of the buffer load

* xp_drain closes an inner positive loop (drain, xn_amp, pgate, xp_drain) of
* about +28 dB. It can't latch, because pgate also drives xp_ref, and the
* path through ref and xn_ref returns to drain with the opposite sign and
* gm(xn_ref) R(xr_ref) / 2 times the gain, 7.8 to 11.2 over the corners.
* Only the zero-current state is left, and the start-up branch leaves it.

* Miller compensation across the replica. The series resistor moves the
* zero into the left half plane, which the loop needs for its phase margin.
xc_comp   drain   comp              sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                   $ 2.5 pF
xr_comp   comp    ref     vss       sky130_fd_pr__res_high_po w=1 l=45                                                     $ 15 kohm

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* After release only the pull-up current is left in this branch. Power-down
* holds start low, so the branch fires again when pd falls.
xp_pullup start   pd      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ weak pull-up, 0.4 to 1.2 uA, off in power-down
xn_sense  start   ref     vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ releases as ref nears the thin-oxide threshold
xn_kick   pgate   start   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ long, limits the kick to about 20 uA

* ----------------------------------------------------------------------------
* Pair current loop
* ----------------------------------------------------------------------------

* vcm is set by a loop that holds the pair's average current, read as the
* drop on R1 at cs, to u times the core's target chain, 140 u or about
* 1.0 mA at typical. The
* pair's third harmonic then follows the reference power far less than at a
* fixed gate bias, and so do its fundamental and the supply current. The
* target follows the reference core, like the oscillator tail, so the
* injection ratio holds over the corners. With the reference off the loop
* still holds the average current, and the pair sits in class A at vcm of
* about 0.8 to 1 V.
xr_sense  cs      sense   vss       sky130_fd_pr__res_high_po w=1 l=3.9                                                    $ 1.5 kohm, with xc_sense and the pair gate a pole near 130 MHz
xc_sense  sense   vss               sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                   $ 0.52 pF, strips the pulses at twice f_ref
xr_stop   sense   sense_g vss       sky130_fd_pr__res_high_po w=1 l=2.6                                                    $ 1 kohm gate stopper, the loop-gain break point
xp_target target  pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ as xp_diode, 1 u into the core's chain, 12.3 mV at typical

* The inputs sit 15 to 20 mV above ground, so the first stage has a PMOS
* pair over an NMOS mirror. The second stage's driver is short for speed, so
* out1 sits about 8 mV off the mirror's level, which the 60 dB of loop gain
* turns into under 0.1 mV between cs and target.
xp_tail1  tail1   pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2      $ as xp_diode, 2 u
xp_sense  mirror  sense_g tail1 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=45.8 ps=68.7                   $ gm/ID 16.8: 0.155 uA/um at L 1, wide for offset
xp_level  out1    target  tail1 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=45.8 ps=68.7                   $ as xp_sense
xn_mirror mirror  mirror  vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32                 $ gm/ID 15.6: 0.77 uA/um at L 2
xn_out1   out1    mirror  vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32                 $ as xn_mirror

* Second stage, Miller-compensated with a nulling resistor
xn_drive  vcm     out1    vss  vss  sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=5.8 pd=34.3 ps=43.0                $ gm/ID 17.8: 1.6 uA/um at L 0.5, short for the 20 MHz unity gain
xp_load   vcm     pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8      $ as xp_diode, 8 u
xr_zero   out1    zero    vss       sky130_fd_pr__res_high_po w=1 l=8                                                      $ 3 kohm, zero in the left half plane
xc_miller zero    vcm               sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5                                                 $ 0.12 pF, unity near 20 MHz
xc_vcm    vcm     vss               sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                   $ 0.2 pF, with the pair gates holds the centre tap at 2 f_ref

* ----------------------------------------------------------------------------
* Oscillator tail
* ----------------------------------------------------------------------------

* The core tail (W 80, nf 16, drain at 1 V) carries 16.8 times this unit
* rather than 16, so 12 u gives 1.29 mA.
xp_osc    nb_osc  pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=12 m=12    $ as xp_diode, 12 u
xn_osc    nb_osc  nb_osc  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ gm/ID 8: 14.4 uA/um at L 0.5, one tail unit
xc_osc    nb_osc  vss               sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                   $ 1 pF against drain ripple at twice the LO

* ----------------------------------------------------------------------------
* Buffer tail
* ----------------------------------------------------------------------------

xp_buf    nb_buf  pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=6 m=6      $ as xp_diode, 6 u
xn_buf    nb_buf  nb_buf  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ gm/ID 11: 7.6 uA/um at L 0.5, one buffer tail unit

* ----------------------------------------------------------------------------
* Divider tail
* ----------------------------------------------------------------------------

* div_off is div_en and not pd, inverted. en, its inverse, is the one enable
* of the prescaler: it drives every TSPC hold and the converter's hold, their
* release slowed in the prescaler, and through div_off the divider's clamp,
* so power-down with div_en high leaves no dynamic node held by nothing.
xp_nand_en  div_off div_en  vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ holds div_off at vdd
xp_nand_pd  div_off pdb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ as xp_nand_en
xn_nand_en  div_off div_en  nand  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ two in series, as one of w 1
xn_nand_pd  nand    pdb     vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ as xn_nand_en
xp_en       en      div_off vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ drives the prescaler's enable, and its holds through 160 kohm
xn_en       en      div_off vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ as xp_en
xp_div    div_src pgate   vdd  vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8      $ as xp_diode, 8 u
xp_switch nb_div  div_off div_src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16           $ drops 0.14 to 0.26 V, xp_div stays saturated
xn_div    nb_div  nb_div  vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ gm/ID 10: 9.22 uA/um at L 0.5, one divider tail unit
xn_clamp  nb_div  div_off vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ holds nb_div at vss while off
xc_div    nb_div  vss               sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                   $ 0.5 pF, holds nb_div still while off

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* pd high turns every mirror off through pgate and holds each node that the
* mirrors leave open at a rail: the reference's drain and the start node
* low, so the loop and its Miller capacitor restart from 0 V; vcm low, so
* the pair's gates sit at 0 V; the loop's first stage and the tails' gate
* lines low. Each pull-down is minimum size, as it only holds a level with
* no current behind it.
xp_pdb      pdb     pd      vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ inverter, drives the NAND and xp_off
xn_pdb      pdb     pd      vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ inverter
xp_gate_pd  pgate   pdb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ every PMOS mirror off
xp_src_pd   div_src pdb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ holds the node between the divider's two off PMOS
xn_drain_pd drain   pd      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ xn_amp off, xc_comp at 0 V
xn_start_pd start   pd      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ xn_kick off until pd falls
xn_tail1_pd tail1   pd      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ the loop's first stage at 0 V
xn_out1_pd  out1    pd      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ xn_drive off, xc_miller at 0 V
xn_vcm_pd   vcm     pd      vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ pair gates at 0 V, 0.6 pF in 2 ns
xn_osc_pd   nb_osc  pd      vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ oscillator tail off, xc_osc at 0 V
xn_buf_pd   nb_buf  pd      vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ buffer tail off

.ends epilot_bias
