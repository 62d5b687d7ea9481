* ----------------------------------------------------------------------------
* epilot_cmldiv.spice    CML divide-by-2 with CMOS output
* ----------------------------------------------------------------------------

.subckt epilot_cmldiv vdd vss inp inn nb_div en en_late pd out

* ----------------------------------------------------------------------------
* Input coupling and clock bias
* ----------------------------------------------------------------------------

* coupling capacitors, top plate on the pin
xcouple_p     inp         clkp        sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2                                          $ 80 fF, 89 % of the pin swing on the gates
xcouple_n     inn         clkn        sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2                                          $ 80 fF, 89 % of the pin swing on the gates

* Clock gates 0.4 V below vdd. With the divider off, clock_bias would rest at
* vdd with the mirror's gate at vss, and the LO's ripple on it would take the
* mirror past 1.98 V. xbias_rest holds it 31 to 35 mV below vdd, but not in
* power-down, where no LO runs, and the tails'
* gate line sits behind xtail_stop, which keeps their coupling off nb_div.
xbias_mirror  clock_bias  gate_tail   vss   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ one unit, 50 uA
xbias_drop    vdd         clock_bias  vss        sky130_fd_pr__res_high_po w=0.35 l=7.07                                  $ 8 kohm
xbias_p       clock_bias  clkp        vss        sky130_fd_pr__res_high_po w=0.35 l=19.13                                 $ 20 kohm, 90 MHz corner with the coupling
xbias_n       clock_bias  clkn        vss        sky130_fd_pr__res_high_po w=0.35 l=19.13                                 $ 20 kohm, 90 MHz corner with the coupling
xbias_filter  clock_bias  vss                    sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                     $ 1 pF, 66 ohm at the LO
xtail_stop    nb_div      gate_tail   vss        sky130_fd_pr__res_high_po w=1 l=26                                       $ 10 kohm, keeps the tails' coupling off nb_div
xtail_filter  gate_tail   vss                    sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                     $ 0.5 pF
xbias_rest    clock_bias  en          rest  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 4 uA through xbias_drop while off
xbias_rest_pd rest        pd          vss   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ opens in power-down, where the LO is still

* ----------------------------------------------------------------------------
* Master latch, tracks while clkp is high
* ----------------------------------------------------------------------------

xmaster_tail    master_tail   gate_tail    vss           vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16  $ 2 units, 100 uA
xmaster_clkp    master_track  clkp      master_tail   vss  sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98  ps=7.96   $ gm/ID 12: 14.8 uA/um at L 0.15, balanced
xmaster_clkn    master_hold   clkn      master_tail   vss  sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98  ps=7.96   $ gm/ID 12: 14.8 uA/um at L 0.15, balanced
xmaster_dp      master_n      slave_n   master_track  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, gain 3
xmaster_dn      master_p      slave_p   master_track  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, gain 3
xmaster_keep_p  master_n      master_p  master_hold   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, loop gain 3
xmaster_keep_n  master_p      master_n  master_hold   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, loop gain 3
xmaster_load_p  vdd           master_p  vss                sky130_fd_pr__res_high_po w=0.69 l=11.6                                   $ 6 kohm, 600 mV swing
xmaster_load_n  vdd           master_n  vss                sky130_fd_pr__res_high_po w=0.69 l=11.6                                   $ 6 kohm, 600 mV swing

* ----------------------------------------------------------------------------
* Slave latch, tracks while clkn is high
* ----------------------------------------------------------------------------

xslave_tail     slave_tail    gate_tail    vss           vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16  $ 2 units, 100 uA
xslave_clkn     slave_track   clkn      slave_tail    vss  sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98  ps=7.96   $ gm/ID 12: 14.8 uA/um at L 0.15, balanced
xslave_clkp     slave_hold    clkp      slave_tail    vss  sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98  ps=7.96   $ gm/ID 12: 14.8 uA/um at L 0.15, balanced
xslave_dp       slave_n       master_p  slave_track   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, gain 3
xslave_dn       slave_p       master_n  slave_track   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, gain 3
xslave_keep_p   slave_n       slave_p   slave_hold    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, loop gain 3
xslave_keep_n   slave_p       slave_n   slave_hold    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 10: 24.5 uA/um at L 0.15, loop gain 3
xslave_load_p   vdd           slave_p   vss                sky130_fd_pr__res_high_po w=0.69 l=11.6                                   $ 6 kohm, 600 mV swing
xslave_load_n   vdd           slave_n   vss                sky130_fd_pr__res_high_po w=0.69 l=11.6                                   $ 6 kohm, 600 mV swing

* ----------------------------------------------------------------------------
* CML to CMOS converter
* ----------------------------------------------------------------------------

xconvert_tail    convert_tail    gate_tail          vss           vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16  $ 2 units, 100 uA
xconvert_p       convert_mirror  slave_p         convert_tail  vss  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ gm/ID 8: 39 uA/um at L 0.15, light load on the slave
xconvert_n       convert_out     slave_n         convert_tail  vss  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ gm/ID 8: 39 uA/um at L 0.15, light load on the slave
xconvert_diode   convert_mirror  convert_mirror  vdd           vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 5: 24.5 uA/um at L 0.15, mirror pole well above 1.25 GHz
xconvert_source  convert_out     convert_mirror  vdd           vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ gm/ID 5: 24.5 uA/um at L 0.15, mirror pole well above 1.25 GHz

* Pull convert_out high while en_late is low, so out rests low and the TSPC
* chain behind it sees its clock held low.
xconvert_hold    convert_out     en_late         vdd           vdd  sky130_fd_pr__pfet_01v8 w=24  l=0.15 nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74   $ wide, keeps the LO ripple on convert_out under 5 uV

* output inverter
xout_down  out  convert_out  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives one TSPC clock input
xout_up    out  convert_out  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives one TSPC clock input

.ends epilot_cmldiv
