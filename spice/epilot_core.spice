* ----------------------------------------------------------------------------
* epilot_core.spice    Pre-generator, LC oscillator and 4-bit bank
* ----------------------------------------------------------------------------

.subckt epilot_core vdd vss gp gn tankp tankn nb_osc b0 b1 b2 b3

* ----------------------------------------------------------------------------
* Pre-generator
* ----------------------------------------------------------------------------

* Class-C pair, gates below threshold through the transformer centre tap.
* Thick oxide because each drain rides at vdd plus the tank swing while its
* gate swings below ground.
xm1  tankp gp  cs  vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2   $ gm/ID 5 at peak: 19.7 uA/um, 100 um gives 4 mA pulses
xm2  tankn gn  cs  vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2   $ as xm1

* R1 carries only the even harmonics. It also degenerates each pulse, so it is
* kept near 14 ohm.
xr1  cs  vss sky130_fd_pr__res_generic_po w=10 l=2.9

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

xm3  tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9   $ gm/ID 9: 31 uA/um, loop gain 3 on 920 ohm
xm4  tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9   $ as xm3
xm5  tail  nb_osc vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 16 units of the bias reference, 1.5 mA

* ----------------------------------------------------------------------------
* Tank capacitance
* ----------------------------------------------------------------------------

* Fixed part across the tank
xcfix  tankp tankn sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

* Bank off-state bias at vdd/2 keeps every switch within its 1.8 V rating
xrmid1 vdd  vmid vss sky130_fd_pr__res_high_po w=0.35 l=100
xrmid2 vmid vss  vss sky130_fd_pr__res_high_po w=0.35 l=100

* Bit 0
xc0p  tankp x0p sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xc0n  tankn x0n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xs0p  x0p b0 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=10.58 ps=21.16   $ 43 ohm on, switch Q 40
xs0n  x0n b0 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=10.58 ps=21.16
xr0p  x0p vmid vss sky130_fd_pr__res_high_po w=0.35 l=150
xr0n  x0n vmid vss sky130_fd_pr__res_high_po w=0.35 l=150

* Bit 1
xc1p  tankp x1p sky130_fd_pr__cap_mim_m3_1 w=5.93 l=5.93
xc1n  tankn x1n sky130_fd_pr__cap_mim_m3_1 w=5.93 l=5.93
xs1p  x1p b1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=1.958 as=3.263 pd=19.16 ps=28.74
xs1n  x1n b1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=1.958 as=3.263 pd=19.16 ps=28.74
xr1p  x1p vmid vss sky130_fd_pr__res_high_po w=0.35 l=150
xr1n  x1n vmid vss sky130_fd_pr__res_high_po w=0.35 l=150

* Bit 2
xc2p  tankp x2p sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
xc2n  tankn x2n sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
xs2p  x2p b2 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=39.6 ps=49.5
xs2n  x2n b2 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=39.6 ps=49.5
xr2p  x2p vmid vss sky130_fd_pr__res_high_po w=0.35 l=150
xr2n  x2n vmid vss sky130_fd_pr__res_high_po w=0.35 l=150

* Bit 3
xc3p  tankp x3p sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02
xc3n  tankn x3n sky130_fd_pr__cap_mim_m3_1 w=12.02 l=12.02
xs3p  x3p b3 vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.75 pd=79.2 ps=89.1
xs3n  x3n b3 vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.75 pd=79.2 ps=89.1
xr3p  x3p vmid vss sky130_fd_pr__res_high_po w=0.35 l=150
xr3n  x3n vmid vss sky130_fd_pr__res_high_po w=0.35 l=150

.ends epilot_core
