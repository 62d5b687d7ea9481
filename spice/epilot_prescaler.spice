* ----------------------------------------------------------------------------
* epilot_prescaler.spice    Divide-by-16 test prescaler
* ----------------------------------------------------------------------------

.subckt epilot_prescaler vdd vss inp inn nb_div en pd divout

xcml     vdd  vss  inp  inn  nb_div  en  en_late  pd  div2    epilot_cmldiv
xtspc4   vdd  vss  div2              en_late          div4    epilot_tspc
xtspc8   vdd  vss  div4              en_late          div8    epilot_tspc
xtspc16  vdd  vss  div8              en_late          divout  epilot_tspc

* Slow release of the holds. en_late rises with en through a 90 ns time
* constant, so each hold lets go of its node gradually and after the
* divider's tail has restarted. On en's own edge the gate charge of a hold
* lifts its node over vdd, and the node floats there until the tail runs
* (convert_out at 2.2 V for 30 ns at ff_hot). When en falls, xen_fast pulls
* en_late to about 1 V within 3 ns and xen_delay takes it on to ground, so
* every held node is back at its rail within 10 ns, 35 ns at ss_cold.
xen_delay   en       en_late  vss       sky130_fd_pr__res_high_po w=0.35 l=160                                           $ 160 kohm, 90 ns with xen_filter and the hold gates
xen_filter  en_late  vdd                sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                             $ 0.5 pF, to vdd so the holds' Vgs stays put
xen_fast    en_late  en_late  en   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pulls en_late to about 1 V in 3 ns as en falls, off while it rises

* estimated wire loads
cwire2   div2  vss  5f
cwire4   div4  vss  5f
cwire8   div8  vss  5f

.ends epilot_prescaler
