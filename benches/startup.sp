Epilot bias start-up from a slow and a fast supply ramp, and on pd falling
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up from slow and fast supply ramps and from power-down
* ----------------------------------------------------------------------------

.include spice/epilot_bias.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The fast supply is held at 0 V until 110 us and then ramps in 10 ns. Both
* instances are then at full supply in one window after both ramps, and the
* slow one, settled for 15 us, gives the final value. The third instance
* ramps slowly with pd high, following its supply, and pd falls in 1 ns at
* 112 us, so its start-up branch must fire again.
vslow       supply_slow 0          pwl(0 0 100u {vdd})
vfast       supply_fast 0          pwl(0 0 110u 0 110.01u {vdd})
vpdsup      supply_pd   0          pwl(0 0 100u {vdd})
vpd         pd          0          pwl(0 0 100u {vdd} 112u {vdd} 112.001u 0)

* Bias supply current, a fixed multiple of the reference current
vmeter_slow supply_slow bias_slow  0
vmeter_fast supply_fast bias_fast  0
vmeter_pd   supply_pd   bias_pd    0

* ----------------------------------------------------------------------------
* Bias under test
* ----------------------------------------------------------------------------

xslow       bias_slow 0 0 0  en_slow vcm_slow osc_slow buf_slow div_slow cs_slow target_slow  epilot_bias
xfast       bias_fast 0 0 0  en_fast vcm_fast osc_fast buf_fast div_fast cs_fast target_fast  epilot_bias
xpd         bias_pd   0 0 pd en_pd   vcm_pd   osc_pd   buf_pd   div_pd   cs_pd   target_pd    epilot_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Oscillator tail as the core draws it, buffer tail and an 8-unit divider tail
xosc_slow   supply_slow osc_slow 0 0  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xosc_fast   supply_fast osc_fast 0 0  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xbuf_slow   supply_slow buf_slow 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=124 m=124
xbuf_fast   supply_fast buf_fast 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=124 m=124
xdiv_slow   supply_slow div_slow 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
xdiv_fast   supply_fast div_fast 0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
xosc_pd     supply_pd   osc_pd   0 0  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xbuf_pd     supply_pd   buf_pd   0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=124 m=124
xdiv_pd     supply_pd   div_pd   0 0  sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8

* The pair, R1 and the target chain as the pair current loop sees them at
* DC, drains at the tank's level and gates on vcm through the transformer's
* centre tap. A running tank over 125 us would cost far more than it shows.
* The pair's power-down switch lies outside R1's sensed drop, so it is left
* out; the pd instance's pair is therefore never opened, and its R1 shows
* only what vcm does.
* The unit strips carry their licons as epilot/contacts.py adds them to the
* core, and the target's seven units in series are one strip seven units long.
xpair_slow  supply_slow vcm_slow cs_slow 0  sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=80 ad=58 as=60.9 pd=423.2 ps=444.4
xpair_fast  supply_fast vcm_fast cs_fast 0  sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=80 ad=58 as=60.9 pd=423.2 ps=444.4
xpair_pd    supply_pd   vcm_pd   cs_pd   0  sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=80 ad=58 as=60.9 pd=423.2 ps=444.4
xr1_slow    cs_slow 0  sky130_fd_pr__res_generic_po w=2 l=8 r={2*rcp1/5} mult=20 m=20
xr1_fast    cs_fast 0  sky130_fd_pr__res_generic_po w=2 l=8 r={2*rcp1/5} mult=20 m=20
xr1_pd      cs_pd   0  sky130_fd_pr__res_generic_po w=2 l=8 r={2*rcp1/5} mult=20 m=20
xt_slow     target_slow 0  sky130_fd_pr__res_generic_po w=2 l=56 r={14*rcp1/5}
xt_fast     target_fast 0  sky130_fd_pr__res_generic_po w=2 l=56 r={14*rcp1/5}
xt_pd       target_pd   0  sky130_fd_pr__res_generic_po w=2 l=56 r={14*rcp1/5}
cvcm_slow   vcm_slow 0  0.6p
cvcm_fast   vcm_fast 0  0.6p
cvcm_pd     vcm_pd   0  0.6p

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

* window integrates the time after 115 us during which the slow instance draws
* 1 uA or less, holds less than 5 mV on R1, or the fast or the pd instance is
* more than 10 % away from it in either. A single measure then gives started
* without printing any intermediate figure.
bwindow     0 window  i='time > 115u ? ((i(vmeter_slow) > 1u) && (abs(i(vmeter_fast) - i(vmeter_slow)) < 0.1 * i(vmeter_slow)) && (abs(i(vmeter_pd) - i(vmeter_slow)) < 0.1 * i(vmeter_slow)) && (v(cs_slow) > 5m) && (abs(v(cs_fast) - v(cs_slow)) < 0.1 * v(cs_slow)) && (abs(v(cs_pd) - v(cs_slow)) < 0.1 * v(cs_slow)) ? 0 : 1) : 0'
cwindow     window 0  1
rwindow     window 0  1e15

.tran 10n 125u

.meas tran started find par('v(window) < 1n ? 1 : 0') at=125u
.meas tran iref_ua find par('i(vmeter_slow) * 1e6') at=108u
.meas tran cs_mv find par('v(cs_slow) * 1e3') at=108u
.meas tran target_mv find par('v(target_slow) * 1e3') at=108u
* The pd instance's supply current in power-down at full supply, its mean
* over 5 us, and its current once started
.meas tran ipd_off_na avg par('i(vmeter_pd) * 1e9') from=105u to=110u
.meas tran ipd_on_ua find par('i(vmeter_pd) * 1e6') at=124u

.end
