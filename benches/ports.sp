Epilot port figures: LO common mode and output resistance, reference input impedance, pin loads, test-mode current, pd thresholds
* ----------------------------------------------------------------------------
* ports.sp    Port figures of the macro for integration
* ----------------------------------------------------------------------------

.include spice/epilot.spice

.param bit0   = 0
.param bit1   = 0
.param bit2   = 0
.param bit3   = 0
.param den    = 0
.param ref_on = 0
.param fref   = 814e6
.param emf    = 0.894

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------

vdd       vdd     0       {vdd}
vss       vss     0       0
vb0       b0      0       dc {bit0 * vdd} ac 0
vb1       b1      0       dc {bit1 * vdd} ac 0
vb2       b2      0       dc {bit2 * vdd} ac 0
vb3       b3      0       dc {bit3 * vdd} ac 0
vdiv      div_en  0       dc {den * vdd}  ac 0
vpd       pd      0       dc 0            ac 0

* Reference, 0 dBm from 100 ohm differential. With the reference off, a
* 0.3 ns kick in series starts the balanced tank, as in the lock bench.
vrefp     srcp    kickp   sin(0 {ref_on * emf / 2} {fref})
vrefn     srcn    kickn   sin(0 {-ref_on * emf / 2} {fref})
vkickp    kickp   0       pulse(0 {(1 - ref_on) * emf / 2} 2n 0.1n 0.1n 0.3n 1)
vkickn    kickn   0       pulse(0 {-(1 - ref_on) * emf / 2} 2n 0.1n 0.1n 0.3n 1)
rrefp     srcp    refp    50
rrefn     srcn    refn    50

* Loads as the lock and whole benches assume them
clop      lop     0       200f
clon      lon     0       200f
cdiv      divout  0       50f

* Small-signal probes into the LO outputs
iacp      0       lop     dc 0 ac 0
iacn      0       lon     dc 0 ac 0

xdut      vdd vss refp refn lop lon b0 b1 b2 b3 div_en pd divout  epilot

* ----------------------------------------------------------------------------
* Analyses and figures
* ----------------------------------------------------------------------------

* Every figure is carried between plots as a string variable, because each
* analysis makes a new current plot. A measure that fails voids the run.
.control
set num_threads=1
save v(lop) v(lon) v(refp) v(refn) v(srcp) v(divout) v(vdd) i(vdd) i(vb0) i(vb1) i(vb2) i(vb3) i(vdiv) i(vpd)

* As .param fref
let fref = 814e6
* The tester aims at the band centre plus its pull, PULL_MHZ of epilot/benches.py
let target = 2442e6 - 19e6
let fprobe = 10e6

* Free-running reads at codes 0 and 15, reference off
tran 5p 35n 0 5p
let vdiff = v(lop) - v(lon)
meas tran period0 trig vdiff val=0 td=12n rise=1 targ vdiff val=0 td=12n rise=41
let f_code0_mhz = 40 / period0 / 1e6
set f0_text = "$&f_code0_mhz"

alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 35n 0 5p
let vdiff = v(lop) - v(lon)
meas tran period15 trig vdiff val=0 td=12n rise=1 targ vdiff val=0 td=12n rise=41
let f_code15_mhz = 40 / period15 / 1e6
let f_code0_mhz = $f0_text
print f_code0_mhz f_code15_mhz

* Code nearest the target by interpolation in 1/f^2, as the tester predicts it
let inverse0 = 1 / (f_code0_mhz * 1e6)^2
let inverse15 = 1 / (f_code15_mhz * 1e6)^2
let code = floor(15 * (1 / target^2 - inverse0) / (inverse15 - inverse0) + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let level3 = floor(code / 8)
let level2 = floor((code - 8 * level3) / 4)
let level1 = floor((code - 8 * level3 - 4 * level2) / 2)
let level0 = code - 8 * level3 - 4 * level2 - 2 * level1
print code
set code_text = "$&code"
set level0_text = "$&level0"
set level1_text = "$&level1"
set level2_text = "$&level2"
set level3_text = "$&level3"

* Locked at 814 MHz, normal mode
alterparam bit0 = $level0_text
alterparam bit1 = $level1_text
alterparam bit2 = $level2_text
alterparam bit3 = $level3_text
alterparam ref_on = 1
reset
tran 5p 150n 0 5p
let window_end = 50n + 81 / fref
* Crossings are counted over a multiple of three LO periods. The reference's
* own tone on lop - lon moves each crossing of a reference period by a
* different few ps, which reads as 0.2 MHz over 200 periods.
let vdiff = v(lop) - v(lon)
meas tran lo_period trig vdiff val=0 td=50n rise=1 targ vdiff val=0 td=50n rise=199
let lo_mhz = 198 / lo_period / 1e6
let common = (v(lop) + v(lon)) / 2
meas tran lo_common avg common from=50n to=$&window_end
let lo_common_v = lo_common
meas tran supply_normal avg i(vdd) from=50n to=$&window_end
let idd_normal_ma = -supply_normal * 1e3

* Input impedance at the reference's fundamental, by DFT over 81 whole periods
let vin = v(refp) - v(refn)
let iin = (v(srcp) - v(refp)) / 50
let vin_cos = vin * cos(2 * pi * fref * time)
let vin_sin = vin * sin(2 * pi * fref * time)
let iin_cos = iin * cos(2 * pi * fref * time)
let iin_sin = iin * sin(2 * pi * fref * time)
meas tran v_cos integ vin_cos from=50n to=$&window_end
meas tran v_sin integ vin_sin from=50n to=$&window_end
meas tran i_cos integ iin_cos from=50n to=$&window_end
meas tran i_sin integ iin_sin from=50n to=$&window_end
let zin_re_ohm = (v_cos * i_cos + v_sin * i_sin) / (i_cos^2 + i_sin^2)
let zin_im_ohm = (v_cos * i_sin - v_sin * i_cos) / (i_cos^2 + i_sin^2)
print lo_mhz lo_common_v idd_normal_ma zin_re_ohm zin_im_ohm

* Locked at 814 MHz, test mode. The mean is taken over 64 reference periods,
* which hold a whole number of divout periods (12), and divout is timed over
* 9 periods, a multiple of three LO periods.
alterparam den = 1
reset
tran 5p 150n 0 5p
let window_start = 150n - 64 / fref
let half = v(vdd)[0] / 2
meas tran div_period trig v(divout) val=$&half td=$&window_start rise=1 targ v(divout) val=$&half td=$&window_start rise=10
let divout_mhz = 9 / div_period / 1e6
meas tran supply_test avg i(vdd) from=$&window_start to=150n
let idd_test_ma = -supply_test * 1e3
print divout_mhz idd_test_ma

* Bit pin currents, every bit high
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 5n 0 5p
meas tran pin0 avg i(vb0) from=1n to=5n
meas tran pin1 avg i(vb1) from=1n to=5n
meas tran pin2 avg i(vb2) from=1n to=5n
meas tran pin3 avg i(vb3) from=1n to=5n
let ib0_ua = -pin0 * 1e6
let ib1_ua = -pin1 * 1e6
let ib2_ua = -pin2 * 1e6
let ib3_ua = -pin3 * 1e6
print ib0_ua ib1_ua ib2_ua ib3_ua

* Pin capacitance at 10 MHz, every control pin high (test mode)
alter vb0 acmag = 1
ac lin 1 10meg 10meg
let cb0_high_ff = imag(-i(vb0)) / (2 * pi * fprobe) * 1e15
print cb0_high_ff
alter vb0 acmag = 0
alter vb1 acmag = 1
ac lin 1 10meg 10meg
let cb1_high_ff = imag(-i(vb1)) / (2 * pi * fprobe) * 1e15
print cb1_high_ff
alter vb1 acmag = 0
alter vb2 acmag = 1
ac lin 1 10meg 10meg
let cb2_high_ff = imag(-i(vb2)) / (2 * pi * fprobe) * 1e15
print cb2_high_ff
alter vb2 acmag = 0
alter vb3 acmag = 1
ac lin 1 10meg 10meg
let cb3_high_ff = imag(-i(vb3)) / (2 * pi * fprobe) * 1e15
print cb3_high_ff
alter vb3 acmag = 0
alter vdiv acmag = 1
ac lin 1 10meg 10meg
let cdiv_en_high_ff = imag(-i(vdiv)) / (2 * pi * fprobe) * 1e15
print cdiv_en_high_ff
alter vdiv acmag = 0

* Pin capacitance at 10 MHz, every control pin low
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam den = 0
reset
alter vb0 acmag = 1
ac lin 1 10meg 10meg
let cb0_low_ff = imag(-i(vb0)) / (2 * pi * fprobe) * 1e15
print cb0_low_ff
alter vb0 acmag = 0
alter vb1 acmag = 1
ac lin 1 10meg 10meg
let cb1_low_ff = imag(-i(vb1)) / (2 * pi * fprobe) * 1e15
print cb1_low_ff
alter vb1 acmag = 0
alter vb2 acmag = 1
ac lin 1 10meg 10meg
let cb2_low_ff = imag(-i(vb2)) / (2 * pi * fprobe) * 1e15
print cb2_low_ff
alter vb2 acmag = 0
alter vb3 acmag = 1
ac lin 1 10meg 10meg
let cb3_low_ff = imag(-i(vb3)) / (2 * pi * fprobe) * 1e15
print cb3_low_ff
alter vb3 acmag = 0
alter vdiv acmag = 1
ac lin 1 10meg 10meg
let cdiv_en_low_ff = imag(-i(vdiv)) / (2 * pi * fprobe) * 1e15
print cdiv_en_low_ff
alter vdiv acmag = 0
alter vpd acmag = 1
ac lin 1 10meg 10meg
let cpd_low_ff = imag(-i(vpd)) / (2 * pi * fprobe) * 1e15
print cpd_low_ff
alter vpd acmag = 0

* LO output resistance at 10 MHz, normal mode with the chosen code. The
* differential figure is z11 + z22 - z12 - z21.
alterparam bit0 = $level0_text
alterparam bit1 = $level1_text
alterparam bit2 = $level2_text
alterparam bit3 = $level3_text
reset
alter iacp acmag = 1
ac lin 1 10meg 10meg
let lop_ohm = real(v(lop))
let across_p = real(v(lon))
set lop_text = "$&lop_ohm"
set across_p_text = "$&across_p"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 10meg 10meg
let lon_ohm = real(v(lon))
let across_n = real(v(lop))
alter iacn acmag = 0
let lop_ohm = $lop_text
let across_p = $across_p_text
let rout_p_ohm = lop_ohm
let rout_n_ohm = lon_ohm
let rout_diff_ohm = lop_ohm + lon_ohm - across_p - across_n
print rout_p_ohm rout_n_ohm rout_diff_ohm

* pd's switching points, the input at which the bias block's and the core's
* inverters cross half the supply
op
let vsup = v(vdd)
let vhalf = vsup / 2
set vsup_text = "$&vsup"
set vhalf_text = "$&vhalf"
dc vpd 0 $vsup_text 0.005
meas dc pd_bias_th_v find v(pd) when v(xdut.xbias.pdb)=$vhalf_text
meas dc pd_core_th_v find v(pd) when v(xdut.xcore.pdb)=$vhalf_text
.endc

.end
