* ----------------------------------------------------------------------------
* epilot_prescaler.spice    Divide-by-16 test prescaler
* ----------------------------------------------------------------------------

.subckt epilot_prescaler vdd vss inp inn nb_div en pd divout

xcml     vdd  vss  inp  inn  nb_div  en  pd  div2    epilot_cmldiv
xtspc4   vdd  vss  div2              en      div4    epilot_tspc
xtspc8   vdd  vss  div4              en      div8    epilot_tspc
xtspc16  vdd  vss  div8              en      divout  epilot_tspc

* estimated wire loads
cwire2   div2  vss  5f
cwire4   div4  vss  5f
cwire8   div8  vss  5f

.ends epilot_prescaler
