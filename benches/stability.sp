Epilot bias reference loop gain
* ----------------------------------------------------------------------------
* stability.sp    Loop gain of the bias reference, Tian's method
* ----------------------------------------------------------------------------

.include spice/epilot_bias.spice

* ----------------------------------------------------------------------------
* Supply and bias block
* ----------------------------------------------------------------------------

vdd        vdd    0  {vdd}
vdiv       div_en 0  0
xdut       vdd 0 div_en vcm nb_osc nb_buf nb_div  epilot_bias

* ----------------------------------------------------------------------------
* Loads as in the macro
* ----------------------------------------------------------------------------

* Core tail, buffer tail, divider tail and the reference lines
xosc       vdd    nb_osc 0 0  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xbuf       vdd    nb_buf 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=124 m=124
xdiv       vdd    nb_div 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
cvcm       vcm    0  10f
cnb_osc    nb_osc 0  10f
cnb_buf    nb_buf 0  10f
cnb_div    nb_div 0  20f

* ----------------------------------------------------------------------------
* Loop break at the gate of xn_amp
* ----------------------------------------------------------------------------

* The source across the gate stopper xr_amp injects in series with the loop
* and holds the DC loop closed. The current source injects at the drain side.
vinj       xdut.amp_in xdut.drain  dc 0 ac 0
iinj       0 xdut.drain            dc 0 ac 0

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
.endc

.end
