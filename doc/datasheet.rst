.. ----------------------------------------------------------------------------
.. datasheet.rst    Epilot LO tripler macro datasheet
.. ----------------------------------------------------------------------------

=====================================================
Epilot: 2.4 GHz injection-locked LO tripler on SKY130
=====================================================

1. Description
==============

Epilot is a hard macro that turns an 800 to 828 MHz reference into a locked
differential LO of 2400 to 2484 MHz for the mixer of a SKY130 wearable radio.
It is a subharmonic injection-locked frequency tripler. A class-C pair of
thick-oxide devices, biased below threshold through the centre tap of the
input transformer, turns the reference into current pulses rich in the third
harmonic. Its drains sit on the tank of a cross-coupled NMOS LC oscillator,
which locks to that harmonic. A 4-bit MIM bank centres the free-running
frequency once per part. A resistor-loaded NMOS buffer drives the mixer, and
in test mode a divide-by-16 prescaler and an on-chip counter let the
production tester read the LO.

The core (pre-generator, cross-coupled pair, tail, bank and the common-mode
resistor R1) is drawn. The bias block, buffer and prescaler are schematics
with estimated wire loads, and the 5 nH coil (Q of 12) and the 1:2 input
transformer are lumped models outside the drawn core.

2. Pins
=======

The macro's pins are listed below. The counter is a separate logic block
(rtl/epilot_counter.sv) whose divout input is the macro's divout.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - refp, refn
     - input
     - reference, 800 to 828 MHz, 0 dBm from 100 ohm differential
   * - lop, lon
     - output
     - LO, 2400 to 2484 MHz, into 200 fF per side
   * - b3..b0
     - input
     - bank code; code 0 gives the highest frequency
   * - div_en
     - input
     - test mode: prescaler on
   * - divout
     - output
     - f_LO/16 in test mode, low otherwise

The counter's ports follow.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - asynchronous reset, active low; count and done read 0 after it
   * - tclk
     - input
     - tester clock, up to 50 MHz
   * - divout
     - input
     - the macro's divided LO, up to 200 MHz
   * - start
     - input
     - a rising edge, sampled on tclk, starts a window; ignored while one runs
   * - window[15:0]
     - input
     - gate length in tclk cycles
   * - count[23:0]
     - output
     - divout rising edges in the gate, saturating at 2^24 - 1, static once
       done is high
   * - done
     - output
     - high from 4 tclk cycles after the gate closes until the next start

3. Operation
============

3.1 Normal mode
---------------

In normal mode div_en is low, the prescaler draws no static current and
divout is held low. The bank code on b3..b0 is the one that the
tester chose for the part, and it stays fixed over supply and temperature.
The LO locks to three times the reference within 15 ns of the reference
appearing at either band edge (lock bench). The lock bench prints this time
as lock_time_ns, taken at the slower band edge as the time from the
reference's start after which the LO's phase stays within 5 degrees of its
mean over the lock window. It read 7.2 ns at tt with the schematic core (`signoff sim signoff/epilot.toml lock --corner tt
--samples 0 --schematic` on commit 02a6504).

3.2 Test mode and counter
-------------------------

With div_en high, divout carries f_LO/16. A rising edge of start, sampled
on tclk, clears the count and lowers done in the same cycle. The gate opens
on the next tclk edge for window[15:0] cycles. It reaches the divout domain
through two flip-flops, and done rises 4 tclk cycles after the gate closes,
in the tclk domain, so a dead divout still ends its window, with a count of
zero. done thus rises W + 5 cycles after the edge that takes start, for a
window of W cycles. The
count over a window of T seconds is f_LO·T/16 within one.

3.3 Code choice and lock test
-----------------------------

The tester reads the free-running count with the reference off at codes 0
and 15, checks that the bank spans at least 250 MHz, picks the code nearest
2442 MHz plus a pull of 29 MHz, and confirms lock at 800 and 828 MHz by a
count within one of 3·f_ref·T/16 with T of 50 us. The procedure, its counts
and its test time are in doc/tester.rst.

4. Ratings and operating conditions
===================================

The macro is specified over the conditions below. The ratings of its devices
are those of the SKY130 PDK: 1.8 V devices are held to 1.98 V between any two
terminals, and the thick-oxide pre-generator pair to 5.5 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Reference frequency (MHz)
     - 800
     - 814
     - 828
   * - Reference power, 100 ohm differential (dBm)
     - -1
     - 0
     - +1
   * - Load per LO side (fF)
     - 
     - 200
     - 
   * - Load on divout (fF)
     - 
     - 50
     - 
   * - Peak voltage across a 1.8 V device (V)
     - 
     - 
     - 1.98
   * - Peak voltage across a 5 V device (V)
     - 
     - 
     - 5.5

The reference power range of -1 to +1 dBm is the one over which every corner
locks at both band edges (section 6). Outside it the lock range changes
quickly with power (section 9).

4.1 Peak device voltages
------------------------

The lock bench prints the highest voltage between any two terminals of every
device in the macro over both band-edge runs. The figures below come from the
CI run of commit 51d8f8e, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices
     - tt
     - ss_cold
     - ff_hot
   * - 1.8 V devices (V)
     - 1.801
     - 1.621
     - 1.980
   * - 5 V pre-generator and replica (V)
     - 2.152
     - 1.981
     - 2.417

On every 1.8 V device the peak is the supply itself plus under 1 mV of
ripple, on devices that sit across the rails. The on bank switches are kept
below it by gate dividers at 0.968 of their bit pins.

5. Results at the corners
=========================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and
capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors). Every
figure below comes from the CI run of commit 51d8f8e (`bash .ci/run` in a
clean clone, which ends with `signoff run signoff/epilot.toml`, SIGNOFF PASS)
unless the Source column names another run. "Macro" means the whole macro in
ngspice with the extracted core and the bias block, buffer and prescaler as
schematics. "Model" means the Python model on block runs of the same netlists
at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Figure
     - Source
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Locks at 2442 MHz in test mode, count f_LO/16 within one (test_ok)
     - macro
     - 1
     - 1
     - 1
     - 1
   * - Counter's count over 12 tclk cycles of 20 ns (36.63 expected)
     - macro with the counter
     - within one
     - 37
     - 37
     - 36
   * - Locks at 2400 MHz and at 2484 MHz
     - macro
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Locking range (MHz)
     - macro
     - 120 tt, 110
     - 296
     - 272
     - 276
   * - Lower and upper lock edge (MHz)
     - macro
     - 
     - 2300.7, 2596.7
     - 2300.1, 2572.1
     - 2312.1, 2588.1
   * - Worst of 1st, 2nd, 4th harmonic rejection (dBc)
     - macro
     - 20
     - 23.8
     - 23.6
     - 23.5
   * - LO amplitude, peak differential (mV)
     - macro
     - 500
     - 820
     - 801
     - 760
   * - Supply current, normal mode (mA)
     - macro
     - 8.5 at tt
     - 7.43
     - 6.89
     - 7.75
   * - Bank code chosen, and its free-running LO (MHz)
     - macro
     - 
     - 7, 2476.7
     - 3, 2462.1
     - 12, 2478.1
   * - Pull, free run less range centre (MHz)
     - macro
     - 
     - 28
     - 26
     - 28
   * - Bias start-up from fast and slow ramps
     - bias schematic
     - 1
     - 1
     - 1
     - 1
   * - Bias loop phase margin (deg)
     - bias schematic
     - 45
     - 91.3
     - 112.4
     - 65.1
   * - Bias loop gain margin (dB)
     - bias schematic
     - 
     - 14.2
     - 11.9
     - 11.8
   * - Bank span of the core alone, code 0 to 15 (MHz)
     - extracted core
     - 250
     - 453.7
     - 448.0
     - 455.2
   * - Phase noise at 1 MHz, worse band edge, estimate from .noise (dBc/Hz)
     - model
     - -128 at ss_cold
     - -130.41
     - -130.41
     - -130.40
   * - Locking range (MHz)
     - model
     - 
     - 242.4
     - 231.0
     - 222.7
   * - Model's range against the transistors' at tt (%)
     - model and macro
     - 20
     - -18.1
     - 
     - 

The bank span of the core alone comes from the core's own configuration
(signoff/epilot_core.toml) in the same CI run, which also passed its DRC,
LVS and planted layout fault. The model's figures at ff_hot come from
`signoff sim signoff/epilot.toml model --corner ff_hot` on commit 51d8f8e,
since no row runs the model there. The count at ff_hot is 36 against 36.63
expected, inside the tolerance of one.

5.1 Port figures
----------------

The figures below describe the macro's pins for the blocks around it. They
come from `signoff sim benches/ports.toml ports --schematic` on commit
02a6504, which runs benches/ports.sp at each corner (`make ports` runs the
same deck on the extracted core). The core was simulated from its schematic
because its layout does not yet carry the cs port and could not be extracted
on that commit, so the bit pins miss the wiring of the drawn bank. The deck
picks its bank code by interpolation in 1/f² between codes 0 and 15, as the
tester predicts it, and applies the loads of section 4. The LO figures are
taken locked at 2442 MHz in normal mode, the supply current in test mode is
the mean over 64 reference periods of a locked transient, and the
resistances and capacitances are small-signal figures at 10 MHz about the
operating point.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Bank code chosen
     - 11
     - 6
     - 15
   * - LO common mode on lop and lon (V)
     - 1.334
     - 1.137
     - 1.545
   * - LO output resistance, each side (ohm)
     - 186.4
     - 209.2
     - 161.7
   * - LO output resistance, differential (ohm)
     - 336.9
     - 387.7
     - 285.6
   * - Input impedance of refp to refn at 814 MHz, locked (ohm)
     - 11.0 + j127.0
     - 11.0 + j126.3
     - 11.0 + j127.7
   * - Current into each bit pin when high (uA)
     - 11.6
     - 9.6
     - 14.1
   * - Capacitance of b0, low and high (fF)
     - 18.9, 31.1
     - 19.2, 31.3
     - 18.7, 30.9
   * - Capacitance of b1, low and high (fF)
     - 35.0, 59.4
     - 35.0, 59.3
     - 35.1, 59.6
   * - Capacitance of b2, low and high (fF)
     - 67.0, 116.1
     - 66.6, 115.1
     - 67.7, 117.0
   * - Capacitance of b3, low and high (fF)
     - 130.9, 228.6
     - 129.5, 225.9
     - 132.8, 231.2
   * - Capacitance of div_en, low and high (fF)
     - 4.6, 3.3
     - 4.6, 3.2
     - 4.7, 3.5
   * - Supply current, test mode, locked at 2442 MHz (mA)
     - 7.71
     - 7.17
     - 8.15
   * - Supply current, normal mode, same conditions (mA)
     - 7.19
     - 6.70
     - 7.59

The reference input is inductive, about 11 ohm in series with 25 nH, which
is mostly the transformer's primary. From the 100 ohm source it draws
5.3 mA peak, so of the 0 dBm available about -8 dBm reaches the macro.
Every bit pin draws the same current within 0.03 uA through its gate
divider. A high bit turns its bank switches on, which raises the pin's
capacitance by about 70 %. Test mode adds 0.48 to 0.56 mA for the prescaler.
The figures must be taken again with `make ports` after any change to the
bias block, the buffer or the core.

6. Results at the crossings
===========================

The crossings of the corner ranges were run once outside CI by `make
crossings` on commit 59420d2, with the extracted core, before the bank
switches' gate dividers were drawn. The table below gives the lock bench's
figures at each crossing and the bias loop's phase margin there.

.. list-table::
   :header-rows: 1
   :widths: 30 8 12 10 12 12 16

   * - Point
     - Code
     - Locked 2400, 2484
     - vout (mV)
     - hrr_worst (dBc)
     - vstress_v (V)
     - Phase margin (deg)
   * - ss, 1.62 V, 70 C
     - 7
     - 1, 1
     - 753
     - 25.3
     - 1.645
     - 76.9
   * - ff, 1.98 V, 0 C
     - 7
     - 1, 1
     - 859
     - 21.5
     - 1.995
     - 100.7
   * - ff, 1.62 V, 70 C
     - 7
     - 1, 1
     - 679
     - 23.7
     - 1.641
     - 73.6
   * - ss, low R and C, 1.62 V, 0 C
     - 12
     - 1, 1
     - 912
     - 21.9
     - 1.645
     - 92.1
   * - ff, high R and C, 1.98 V, 70 C
     - 3
     - 1, 1
     - 661
     - 23.2
     - 2.005
     - 79.5
   * - tt, -1 dBm
     - 7
     - 1, 1
     - 801
     - 26.6
     - 1.819
     - 
   * - tt, +1 dBm
     - 7
     - 1, 1
     - 835
     - 21.3
     - 1.822
     - 
   * - ss_cold, -1 dBm
     - 3
     - 1, 1
     - 759
     - 25.9
     - 1.647
     - 
   * - ss_cold, +1 dBm
     - 3
     - 1, 1
     - 826
     - 21.2
     - 1.651
     - 
   * - ff_hot, -1 dBm
     - 12
     - 1, 1
     - 741
     - 26.3
     - 1.998
     - 
   * - ff_hot, +1 dBm
     - 12
     - 1, 1
     - 777
     - 21.0
     - 2.002
     - 

Every crossing locks at both band edges. The vstress_v figures above 1.98 V
came from the on bank switches, whose gates then sat at their bit pins. With
the gate dividers now drawn, hand runs of the lock bench on commit 9ac9395
read 1.9803 V at ff with high R and C and 1.9807 V at ff, 1.98 V, 0 C. Those
two figures exceed 1.98 V by under 1 mV, which is the supply itself plus
ripple on devices that sit across the rails. The figures of the schematic
core at the same points are in the README.

7. Mismatch
===========

The lock bench ran ten fixed mismatch seeds at ss_cold with the extracted
core in the CI run of commit 51d8f8e. Every seed chose code 3 and locked at
both band edges. The 2nd-harmonic rejection lay between 60.2 and 70.8 dBc
(limit 20 dBc), the worst rejection of any harmonic was 22.8 dBc or more, and
vout lay between 747 and 836 mV.

The model ran 200 fixed seeds at ss_cold in the same run (the stretch row
lock_yield). Every seed chose code 3 and locked at both band edges, a yield of
200 of 200. The table below gives the spread of the model's figures over the
seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, 200 seeds)
     - Least
     - Greatest
     - Mean
   * - Locking range (MHz)
     - 179.3
     - 310.8
     - 236.7
   * - Lower lock edge (MHz)
     - 2277.2
     - 2349.4
     - 2316.8
   * - Upper lock edge (MHz)
     - 2528.5
     - 2588.0
     - 2553.5
   * - Injection ratio rho
     - 0.430
     - 0.626
     - 0.523
   * - Pull (MHz)
     - 26.6
     - 34.9
     - 30.4

The narrowest margin is 50.6 MHz below 2400 MHz and 44.5 MHz above 2484 MHz.

8. Model
========

The model (epilot/model.py) holds the locking-range and phase-noise
equations of Chen and Wu, Design and Analysis of CMOS Subharmonic
Injection-Locked Frequency Triplers, Section II and its appendices. Its
bench (epilot/model_bench.py) runs one ngspice process a sample on the same
netlists as the macro's benches, with the extracted core, and alters one
instance of each block between runs, so a sample keeps one mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Block run
   * - f_r, Q, H0 at each code
     - AC of the tank with the oscillator's tail off
   * - Gm(V)
     - DC sweep of the tank's port voltage with the tail on, the coil
       opened; its fundamental over the drive
   * - a3, isolated I3
     - DC sweep of the pair's gate voltage with the tank at vdd; the third
       harmonic of the static curve at the gate drive
   * - I3 in circuit, load and pull
     - the tank forced at the locked swing at 3·f_ref with the tail off;
       port currents with the reference in both senses and at two tank
       phases 90 degrees apart, against the tank with the reference off
   * - Large-signal shift of the free run
     - the tank forced at the free-running swing, tail on against tail off
   * - Noise densities
     - .noise of the tank at each code, and of each pair at points across
       its swing, averaged over the cycle

The amplitude comes from Gm(V_o)·H0 = 1, with H0 and Q of the tank loaded by
the real part of the admittance that the driven pair adds. The locking range
is (6) in its exact form, x/sqrt((4V_o)² - x²)/(2Q), with x = 4·I3·H0,
because the pair injects a current into the tank where the reference has a
voltage at the Gm stage's input. The range is centred on the free run less
the pull, which the imaginary part of the added admittance gives. The
phase noise is (9), with the corner of (10) and (11) falling by cos(phi) at a
band edge, where sin(phi) is the detuning over the half range, and a
reference of -140 dBc/Hz. It is an estimate from .noise, because ngspice has
no periodic noise analysis. The table below gives the model's figures at each
corner (model bench, commit 51d8f8e: tt and ss_cold in CI, ff_hot by hand).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code, free-running LO (MHz)
     - 7, 2476.5
     - 3, 2465.5
     - 12, 2478.3
   * - Q, H0 (ohm), reference off
     - 8.62, 682
     - 8.77, 691
     - 8.29, 657
   * - Q, H0 (ohm), locked
     - 6.22, 492
     - 6.44, 508
     - 6.07, 481
   * - Tank swing free, locked (V peak differential)
     - 0.599, 0.403
     - 0.585, 0.405
     - 0.594, 0.401
   * - Gate drive V_i (V peak differential)
     - 1.257
     - 1.252
     - 1.262
   * - I3 in circuit, isolated (uA)
     - 426, 444
     - 412, 429
     - 399, 420
   * - rho
     - 0.520
     - 0.517
     - 0.479
   * - Pull (MHz)
     - 31.8
     - 30.2
     - 28.5
   * - Locking range (MHz)
     - 242.4
     - 231.0
     - 222.7
   * - Corner of (10) (MHz)
     - 68.1
     - 65.2
     - 66.1
   * - Free-running phase noise at 1 MHz (dBc/Hz)
     - -115.4
     - -115.6
     - -114.7
   * - Pre-generator's own phase noise (dBc/Hz)
     - -156.9
     - -156.9
     - -156.0
   * - Close-in penalty over the reference (dB)
     - 9.58
     - 9.58
     - 9.59
   * - Phase noise at 1 MHz, 2400 and 2484 MHz (dBc/Hz)
     - -130.41, -130.41
     - -130.42, -130.41
     - -130.40, -130.41

The model picks the same codes as the transistors, its free run lies within
3.4 MHz of theirs, and its pull is 0.5 to 4.2 MHz above theirs. Its range
is 15 to 19 % short of theirs at every corner, because (6) holds the swing fixed
while the transistors' swing falls towards the lock edges (doc/failures.rst,
note 17). At 1 MHz the phase noise is within 0.05 dB of the floor of
-140 + 9.54 dB, because the corner of (10) lies 65 MHz out.

9. Curves
=========

Each curve below is made by its own make target from runs outside CI. The
runs were made on the circuits of commit 51d8f8e.

.. figure:: conduction_angle.png

   Normalised third-harmonic drain current of the pair against conduction
   angle, tt (`make conduction`, pair of commit 9a6773b). The peak of 0.136
   lies at 98 degrees.

.. figure:: bank_code.png

   Free-running LO against bank code at each corner, extracted core
   (`make bank_png`).

.. figure:: lock_range_power.png

   Lock edges against reference power at tt and ss_cold, extracted core,
   by bisection of static runs (`make power_png`).

The range grows from 64 MHz at -3 dBm to 624 MHz at +2 dBm at tt, and from 56
to 570 MHz at ss_cold. At -3 dBm neither corner reaches 2400 MHz (tt 2414.7
to 2478.7 MHz, ss_cold 2406.1 to 2462.1 MHz), while at -2 dBm tt still spans
the band (2386.7 to 2490.7 MHz). Three points are missing. At +3 dBm at both
corners the range bench found no bracket within six doubling steps of its
predicted upper edge, and the run at ss_cold and -2 dBm passed the bench's
30-minute limit while CI shared the machine.

.. figure:: spectrum_2400.png

   Spectrum of lop - lon locked at 2400 MHz, tt, extracted core, over 100 ns
   with a Hann window (`make spectrum_png`).

.. figure:: phase_noise.png

   The model's phase noise against offset at both band edges, ss_cold,
   estimate from .noise (`make phase_noise_png`).

.. figure:: epilot_core_layout.png

   The drawn core, 18,603 um² (`make layout_png`).

10. Counter logic
=================

The counter's own testbench (rtl/tb) runs 19 checks against a behavioural
model: windows at 130, 152.6 and 180 MHz, a zero window, divout dead low and
dead high after a window that counted, saturation, back-to-back windows, a
start while done is high and starts during a window. A reset test runs 6
more checks and fails on any X or Z at count or done. In the CI run of
commit 51d8f8e all 25 checks passed. The stock OpenROAD flow for sky130hd
(flow/config.mk) placed and routed the counter in 314 cells, and its timing
with a 5 % derate is given below (same run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow (ss, 1.60 V, 100 C)
     - Fast (ff, 1.95 V, -40 C)
     - Limit
   * - Setup slack (ns), divout 5 ns, tclk 20 ns
     - 0.731
     - 3.250
     - 0
   * - Hold slack (ns)
     - 0.495
     - 0.210
     - 0
   * - Routing, antenna and unrouted violations
     - 0
     - 
     - 0

The two clocks are asynchronous. The count is read only after done, so its
path to the tester is static.

11. Verification, CI and CPU time
=================================

CI runs `make check` in a clean clone: the unit tests of the measurement code,
then the GDS and extraction of the core, then `signoff run` on
signoff/epilot_core.toml and on signoff/epilot.toml. In the CI run of commit
51d8f8e both ended SIGNOFF PASS, with all four planted faults caught
(bias_startup, model_vcm_source, counter_stale_count, and layout_bank_gate in
the core's configuration), and `make check` took 1655 s on 8 cores while a
sweep outside CI shared them. The CPU time of each command bench, summed from
the cpu_s figure of its runs in that CI run, is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench
     - Runs
     - CPU-minutes
   * - lock
     - 3 corners and 10 seeds
     - 41.5
   * - range
     - 3 corners
     - 38.0
   * - whole
     - 3 corners
     - 15.4
   * - model
     - 2 corners and 200 seeds
     - 21.7
   * - flow
     - once
     - 4.9
   * - counter
     - once
     - under 0.1

A model seed took 4.5 to 9.9 CPU-seconds, 6.4 on average, against the 5 of
the plan. The plain decks, the core's configuration and the faults print no
CPU figure. A hand run of the core's configuration took about 3 CPU-minutes,
and the faults took 15 s of wall time in CI, which puts the total near 125
CPU-minutes against the 100 of the plan. A second clean-clone CI run, of
commit c9892a6 on an otherwise idle machine, gave the same figures,
122.9 CPU-minutes of command benches and 1208 s for `make check`.
