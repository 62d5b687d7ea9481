* ----------------------------------------------------------------------------
* epilot.spice    Tripler macro top level with lumped passives
* ----------------------------------------------------------------------------

.include epilot_coil.spice
.include epilot_xfmr.spice
.include epilot_prescaler.spice

.subckt epilot vdd vss refp refn lop lon b0 b1 b2 b3 div_en pd divout

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias  vdd vss div_en pd en vcm nb_osc nb_buf nb_div cs target epilot_bias
xxfmr  refp refn gp gn vcm                                     epilot_xfmr
xcore  vdd vss gp gn tankp tankn nb_osc b0 b1 b2 b3 cs target pd epilot_core
xcoil  tankp tankn vdd                                         epilot_coil
xbuf   vdd vss tankp tankn lop lon nb_buf pd                   epilot_buffer
xpre   vdd vss lop lon nb_div en pd divout                     epilot_prescaler

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* The core is drawn and brings its own wiring. These stand for the top-level
* routes that are not drawn yet.
cw_tankp   tankp   vss  25f    $ route, core to coil and buffer
cw_tankn   tankn   vss  25f    $ route, core to coil and buffer
cw_gp      gp      vss  10f    $ route, transformer to core
cw_gn      gn      vss  10f    $ route, transformer to core
cw_cs      cs      vss  10f    $ route, core to bias
cw_target  target  vss  10f    $ route, core to bias

* Bias lines across the macro
cw_vcm     vcm     vss  10f
cw_nb_osc  nb_osc  vss  10f
cw_nb_buf  nb_buf  vss  10f
cw_nb_div  nb_div  vss  20f
cw_en      en      vss  10f
cw_pd      pd      vss  20f    $ to the core, buffer and prescaler

* Buffer outputs to the mixer edge and prescaler
cw_lop     lop     vss  15f
cw_lon     lon     vss  15f

.ends epilot
