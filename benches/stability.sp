Epilot bias reference and pair current loop gains
* ----------------------------------------------------------------------------
* stability.sp    Loop gains of the bias block, Tian's method
* ----------------------------------------------------------------------------

.include spice/epilot.spice

* ----------------------------------------------------------------------------
* Supply and bias block
* ----------------------------------------------------------------------------

vdd        vdd    0  {vdd}
vdiv       div_en 0  0
xdut       vdd 0 div_en 0 en vcm nb_osc nb_buf nb_div cs target  epilot_bias

* ----------------------------------------------------------------------------
* Loads as in the macro
* ----------------------------------------------------------------------------

* The core closes the pair current loop through the transformer's centre
* tap and R1. The reference is off, so the loop holds the pair in class A.
vb0        b0     0  {vdd}
vb1        b1     0  {vdd}
vb2        b2     0  {vdd}
vb3        b3     0  0
rrefp      refp   0  50
rrefn      refn   0  50
xxfmr      refp refn gp gn vcm                          epilot_xfmr
xcore      vdd 0 gp gn tankp tankn nb_osc b0 b1 b2 b3 cs target 0  epilot_core
xcoil      tankp tankn vdd                               epilot_coil
xbuf       vdd 0 tankp tankn lop lon nb_buf 0            epilot_buffer
clop       lop    0  215f
clon       lon    0  215f

* Divider tail and the routes of the top level
xdiv       vdd    nb_div 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
ctankp     tankp  0  25f
ctankn     tankn  0  25f
cgp        gp     0  10f
cgn        gn     0  10f
ccs        cs     0  10f
ctarget    target 0  10f
cvcm       vcm    0  10f
cnb_osc    nb_osc 0  10f
cnb_buf    nb_buf 0  10f
cnb_div    nb_div 0  20f

* ----------------------------------------------------------------------------
* Loop breaks at the gates of xn_amp and xp_sense
* ----------------------------------------------------------------------------

* The source across the gate stopper xr_amp injects in series with the loop
* and holds the DC loop closed. The current source injects at the drain side.
vinj       xdut.amp_in xdut.drain  dc 0 ac 0
iinj       0 xdut.drain            dc 0 ac 0

* The pair current loop breaks the same way at the gate stopper xr_stop
vinj2      xdut.sense_g xdut.sense dc 0 ac 0
iinj2      0 xdut.sense            dc 0 ac 0

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set units = degrees
op
* Gain of the ref path over the inner positive loop, gm(xn_ref) R(xr_ref) / 2
let ref_path_ratio = @m.xdut.xn_ref.msky130_fd_pr__nfet_g5v0d10v5[gm] * v(xdut.ref) / @m.xdut.xn_ref.msky130_fd_pr__nfet_g5v0d10v5[id]
print ref_path_ratio

alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1k 20g
let voltage_gain = -v(xdut.drain) / v(xdut.amp_in)

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 20g
let into_gate = -i(vinj)
let current_gain = (1 - into_gate) / into_gate
let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)
let loop_dc_db = loop_db[0]

meas ac unity_hz when loop_db = 0 fall = 1
meas ac phase_unity_deg find loop_phase when loop_db = 0 fall = 1
meas ac gain_at_180_db find loop_db when loop_phase = -180 cross = 1
let phase_margin_deg = 180 + phase_unity_deg
let gain_margin_db = -gain_at_180_db
let unity_mhz = unity_hz / 1e6
print phase_margin_deg gain_margin_db unity_mhz loop_dc_db

* Pair current loop
alter vinj acmag = 0
alter iinj acmag = 0
alter vinj2 acmag = 1
alter iinj2 acmag = 0
ac dec 40 1k 20g
let voltage_gain = -v(xdut.sense) / v(xdut.sense_g)

alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 1k 20g
let into_gate = -i(vinj2)
let current_gain = (1 - into_gate) / into_gate
let pair_loop = (ac3.voltage_gain * current_gain - 1) / (ac3.voltage_gain + current_gain + 2)
let pair_db = db(pair_loop)
let pair_phase = cph(pair_loop)
let pair_dc_db = pair_db[0]

meas ac pair_unity_hz when pair_db = 0 fall = 1
meas ac pair_phase_unity_deg find pair_phase when pair_db = 0 fall = 1
meas ac pair_gain_at_180_db find pair_db when pair_phase = -180 cross = 1
let pair_margin_deg = 180 + pair_phase_unity_deg
let pair_gain_margin_db = -pair_gain_at_180_db
let pair_unity_mhz = pair_unity_hz / 1e6
print pair_margin_deg pair_gain_margin_db pair_unity_mhz pair_dc_db
.endc

.end
