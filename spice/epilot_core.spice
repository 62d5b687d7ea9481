* ----------------------------------------------------------------------------
* epilot_core.spice    Pre-generator, LC oscillator and 4-bit bank
* ----------------------------------------------------------------------------

.subckt epilot_core vdd vss gp gn tankp tankn nb_osc b0 b1 b2 b3 cs target pd

* ----------------------------------------------------------------------------
* Pre-generator
* ----------------------------------------------------------------------------

* Class-C pair, gates below threshold through the transformer centre tap. The
* drains ride at vdd plus the tank swing while the gates swing below ground,
* so the pair is thick oxide. At 0.50 V of gate bias and 0.6 V of gate swing
* it conducts a little past the 98 degree peak of Id3/Idmax.
xm1   tankp  gp      src   vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2      $ gm/ID 5 at the pulse peak: 19.7 uA/um, 0.36 mA of Id3
xm2   tankn  gn      src   vss  sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2      $ as xm1

* The pair's sources reach R1 through a wide switch, opened in power-down,
* so the pair draws nothing on the reference's peaks whatever vcm does. cs is
* taken below the switch, so its on-resistance stays out of the drop that
* the pair current loop senses and only adds to R1's degeneration.
xsw   src    pdb     cs    vss  sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=60.9 pd=423.2 ps=444.4       $ 1.9 ohm on at typical, 2.2 at the slow corner
xkeep src    pd      cs    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ 19 squares, holds src within 0.26 V of cs in power-down at +3 dBm
xpdbp pdb    pd      vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32          $ thick oxide, as pdb rides the switch's channel ripple up to 70 mV over vdd
xpdbn pdb    pd      vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ as xpdbp

* R1 carries only the even harmonics. Each pulse also flows through it alone,
* so it is kept near 12 ohm to spare the third harmonic.
xr1   cs     vss           sky130_fd_pr__res_generic_po w=2 l=8 mult=20 m=20                                         $ 20 units, 12.3 ohm with contacts at typical, 14.7 at the high corner

* The pair current loop holds V(cs) to the bias block's unit u times this
* chain, so the pair carries u x 7 x 20. The chain is R1's unit strip, drawn
* in R1's array, so the sheet, the width bias and the contacts cancel.
xt1   target t1            sky130_fd_pr__res_generic_po w=2 l=8                                                      $ one unit, 246 ohm at typical
xt2   t1     t2            sky130_fd_pr__res_generic_po w=2 l=8                                                      $ as xt1
xt3   t2     t3            sky130_fd_pr__res_generic_po w=2 l=8                                                      $ as xt1
xt4   t3     t4            sky130_fd_pr__res_generic_po w=2 l=8                                                      $ as xt1
xt5   t4     t5            sky130_fd_pr__res_generic_po w=2 l=8                                                      $ as xt1
xt6   t5     t6            sky130_fd_pr__res_generic_po w=2 l=8                                                      $ as xt1
xt7   t6     vss           sky130_fd_pr__res_generic_po w=2 l=8                                                      $ as xt1
xtd   vss    vss           sky130_fd_pr__res_generic_po w=2 l=8 mult=2 m=2                                           $ dummy at each end of the array

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

* Sized for start-up at code 15 in test mode with the reference off, where
* the tank is lossiest: the coil's Q falls with the frequency, every bank
* switch is on, and the pre-generator pair sits in class A and loads the
* tank through its gate-drain capacitance. The pair is wide for its current,
* so its gm holds the start-up while its fundamental current, which sets the
* injection ratio and with it the lock range, stays low.
xm3   tankp  tankn   tail  vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22       $ gm/ID 13.4: 10.1 uA/um
xm4   tankn  tankp   tail  vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22       $ as xm3
xm5   tail   nb_osc  vss   vss  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22         $ gm/ID 7.6: 16.1 uA/um, 16 units of the bias diode, 1.29 mA

* ----------------------------------------------------------------------------
* Tank capacitance
* ----------------------------------------------------------------------------

* Fixed part, across the tank in two antiparallel halves, so that each tank
* node carries one top and one bottom plate. Magic's extraction adds about
* 147 fF per tank node and the same extraction less its MIM excess about
* 94 fF. The fixed part, 0.42 pF, puts the tester's code at least two steps
* from either end of the bank in both cases.
xcfixa tankp  tankn        sky130_fd_pr__cap_mim_m3_1 w=15.4 l=6.6                                                   $ 0.210 pF
xcfixb tankn  tankp        sky130_fd_pr__cap_mim_m3_1 w=15.4 l=6.6                                                   $ as xcfixa

* Off switches are biased at vdd/2. Biased at vdd, their drains would reach
* vdd plus the coupled swing, over the 1.8 V rating. In power-down the tank
* rests at vdd with no swing, and vmid falls to vss.
xpvm  vtop   pd      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ opens the divider in power-down, about 2 kohm
xrm1  vtop   vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=100                                                    $ 2 x 100 kohm, 9 uA
xrm2  vmid   vss     vss   sky130_fd_pr__res_high_po w=0.35 l=100                                                    $ as xrm1

* An on switch carries its bit's tank current and its drain dips about
* 20 mV below ground at ff. Each gate sits 3 % below its bit pin to keep
* gate to drain within 1.98 V at the 1.98 V supply.
xg0t  b0     gate0   vss   sky130_fd_pr__res_high_po w=0.35 l=4                                                      $ 4.9 kohm
xg0b  gate0  vss     vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                    $ 150 kohm, gate at 0.968 of the pin
xg1t  b1     gate1   vss   sky130_fd_pr__res_high_po w=0.35 l=4                                                      $ 4.9 kohm
xg1b  gate1  vss     vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                    $ 150 kohm, gate at 0.968 of the pin
xg2t  b2     gate2   vss   sky130_fd_pr__res_high_po w=0.35 l=4                                                      $ 4.9 kohm
xg2b  gate2  vss     vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                    $ 150 kohm, gate at 0.968 of the pin
xg3t  b3     gate3   vss   sky130_fd_pr__res_high_po w=0.35 l=4                                                      $ 4.9 kohm
xg3b  gate3  vss     vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                    $ 150 kohm, gate at 0.968 of the pin

* Bit 0, 46 fF per side
xc0p  tankp  x0p           sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87                                                  $ about 34 MHz a step at typical
xc0n  tankn  x0n           sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87                                                    $ as xc0p
xs0p  x0p    gate0   vss   vss  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16           $ triode, 33 ohm on, switch Q 40
xs0n  x0n    gate0   vss   vss  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16           $ as xs0p
xr0p  x0p    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                    $ 150 kohm, 6 uA into an on switch
xr0n  x0n    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p

* Bit 1
xc1p  tankp  x1p           sky130_fd_pr__cap_mim_m3_1 w=6.96 l=6.96                                                  $ twice bit 0 with the edge term
xc1n  tankn  x1n           sky130_fd_pr__cap_mim_m3_1 w=6.96 l=6.96                                                    $ as xc1p
xs1p  x1p    gate1   vss   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74         $ twice bit 0
xs1n  x1n    gate1   vss   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74              $ as xs1p
xr1p  x1p    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p
xr1n  x1n    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p

* Bit 2
xc2p  tankp  x2p           sky130_fd_pr__cap_mim_m3_1 w=9.91 l=9.91                                                  $ four times bit 0
xc2n  tankn  x2n           sky130_fd_pr__cap_mim_m3_1 w=9.91 l=9.91                                                    $ as xc2p
xs2p  x2p    gate2   vss   vss  sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9          $ four times bit 0
xs2n  x2n    gate2   vss   vss  sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9               $ as xs2p
xr2p  x2p    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p
xr2n  x2n    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p

* Bit 3
xc3p  tankp  x3p           sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1                                                $ eight times bit 0
xc3n  tankn  x3n           sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1                                                  $ as xc3p
xs3p  x3p    gate3   vss   vss  sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22      $ eight times bit 0
xs3n  x3n    gate3   vss   vss  sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22           $ as xs3p
xr3p  x3p    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p
xr3n  x3n    vmid    vss   sky130_fd_pr__res_high_po w=0.35 l=150                                                      $ as xr0p

.ends epilot_core
