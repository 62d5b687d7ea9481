Epilot core free-running frequency at bank codes 0 and 15
* ----------------------------------------------------------------------------
* core_span.sp    Bank span of the core, reference off
* ----------------------------------------------------------------------------

.include spice/epilot_core.spice
.include spice/epilot_coil.spice
.include spice/epilot_xfmr.spice

.param code_high = 0
.param iunit     = 94u

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsupply   vdd       0       {vdd}

* Tail reference, one unit of the 16-unit tail. With the tail drain near
* 0.84 V, 94 uA gives the 1.5 mA at typical.
iosc      vdd       nb_osc  {iunit}
xn_osc    nb_osc    nb_osc  0    0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pair gate bias at the transformer centre tap
vcm       vcm_in    0       0.48
xr_cm     vcm_in    ct      0       sky130_fd_pr__res_high_po w=0.35 l=10

* Reference off, 100 ohm differential source
rrefp     refp      0       50
rrefn     refn      0       50

* Bank code, all bits low or all high
vb0       b0        0       {code_high * vdd}
vb1       b1        0       {code_high * vdd}
vb2       b2        0       {code_high * vdd}
vb3       b3        0       {code_high * vdd}

* ----------------------------------------------------------------------------
* Core, coil and transformer
* ----------------------------------------------------------------------------

xcore     vdd 0 gp gn tankp tankn nb_osc b0 b1 b2 b3 cs target 0  epilot_core
xcoil     tankp     tankn   coil_ct epilot_coil
vtank     vdd       coil_ct 0
xxfmr     refp      refn    gp gn ct  epilot_xfmr

* 50 uA for 200 ps across the tank starts the oscillation
ikick     tankp     tankn   pulse(0 50u 0.1n 20p 20p 200p 1)

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

* Each read is 40 ns. The period is taken over the 30 cycles from the 40th
* rise, when the amplitude has settled. A measure that fails keeps its
* guard value of zero, and then no figure is printed.
.control
set num_threads=1
save v(tankp) v(tankn) i(vtank)

tran 5p 40n
let period0 = 0
let swing0 = 0
let vdiff = v(tankp) - v(tankn)
meas tran period0 trig vdiff val=0 rise=40 targ vdiff val=0 rise=70
meas tran swing0 pp vdiff from=30n to=40n
let itank0 = 0
meas tran itank0 avg i(vtank) from=30n to=40n
let tank_current_ma = itank0 * 1e3
print tank_current_ma
let f0 = 0
if period0 > 0
  let f0 = 30 / period0 / 1e6
end
let a0 = swing0
set f0_value = "$&f0"
set swing0_value = "$&a0"

alterparam code_high = 1
reset
tran 5p 40n
let period15 = 0
let swing15 = 0
let vdiff = v(tankp) - v(tankn)
meas tran period15 trig vdiff val=0 rise=40 targ vdiff val=0 rise=70
meas tran swing15 pp vdiff from=30n to=40n
let f15 = 0
if period15 > 0
  let f15 = 30 / period15 / 1e6
end

* Results of the first read are carried over as strings, since its plot
* is no longer the current one
let f0 = $f0_value
let swing0 = $swing0_value
if f0 > 0 and f15 > 0
  let f_code0_mhz = f0
  let f_code15_mhz = f15
  let bank_span_mhz = f0 - f15
  let swing_code0_v = swing0
  let swing_code15_v = swing15
  print f_code0_mhz f_code15_mhz bank_span_mhz swing_code0_v swing_code15_v
else
  echo "error: a period measure failed"
end
.endc

.end
