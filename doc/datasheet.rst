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
thick-oxide devices turns the reference into current pulses rich in the third
harmonic. Its drains sit on the tank of a cross-coupled NMOS LC oscillator,
which locks to that harmonic. The pair's gate bias vcm reaches it through the
centre tap of the input transformer and is set by a loop in the bias block.
The loop holds the pair's average current, read as the drop on R1 at the
core's port cs, to a target drawn from the bias block's reference core. The
third harmonic, the fundamental and the supply current therefore follow the
reference power far less than at a fixed gate bias. A 4-bit MIM bank centres
the free-running frequency once per part. A resistor-loaded NMOS buffer drives
the mixer, and in test mode a divide-by-16 prescaler and an on-chip counter
let the production tester read the LO.

The core (pre-generator, cross-coupled pair, tail, bank and the common-mode
resistor R1 with its sense port cs) is drawn. The bias block, buffer and
prescaler are schematics with estimated wire loads, and the 5 nH coil (Q of
12) and the 1:2 input transformer are lumped models outside the drawn core.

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
     - reference, 800 to 828 MHz, -3 to +3 dBm from 100 ohm differential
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

In normal mode div_en is low and divout is held low. The prescaler draws
only the 4 uA or so that holds its clock bias 31 to 35 mV below vdd (section
4.1).
The bank code on b3..b0 is the one that the tester chose for the part, and
it stays fixed over supply and temperature.

The bias block's reference core is a loop that forces the Vgs of one finger of
the pair across a resistor, which sets a unit current of 6.3 uA. Every current
of the block therefore follows the strength of the pair over process and
temperature, and the oscillator, buffer and divider tails are mirrored from
this unit. The pair's gate bias vcm is set by a second loop, a two-stage
Miller amplifier with a PMOS input pair that drives vcm directly. It compares
V(cs), filtered by 1.5 kohm and 0.52 pF to strip the pulses at twice f_ref,
with one unit driven into the core's target chain. R1 and the target are
drawn from one strip of generic poly, R1 as 20 strips in parallel and the
target as 7 in series, so the loop holds the pair's average current at 140
units, 1.01 mA at typical (12.46 mV on R1 in the lock bench, CI run named
in section 5), whatever the poly's sheet and contact resistance. The target
follows the reference core, like the oscillator tail, so the injection
ratio holds over the corners. As the reference grows the loop lowers vcm,
which narrows the pair's conduction angle and holds its third harmonic and
its current.

With the reference off the loop still holds the pair's average current, so
the pair sits in class A at a vcm of about 0.8 to 1 V. Its capacitance then
puts the free-running frequency below the centre of the lock range, which
sets the sign of the tester's pull (section 3.3).

The LO locks to three times the reference at either band edge once the
reference appears. The lock bench prints the lock time as lock_time_ns,
taken at the slower band edge as the time from the reference's start after
which the LO's phase stays within 5 degrees of its mean over the lock
window. Over the crossings and reference powers of section 6 it read 17.5 to
35 ns (`make crossings` on commit 0f39055, extracted core), the longest at
ff with high R and C.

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
and 15 and checks that the bank spans at least 250 MHz. It then picks the
code whose free-running frequency is nearest 2442 MHz plus the pull, and
confirms lock at 800 and 828 MHz by a count within one of 3·f_ref·T/16 with
T of 50 us.

The pull is the free-running frequency less the centre of the lock range. It
is -26 MHz, so the tester aims the free run at 2416 MHz, and the range then
lies about 2442 MHz once the reference is on. The pull is negative because
the pair runs in class A while the reference is off (section 3.1). It was
read once at typical by the range bench on the extracted core (`signoff
sim` on commit 9e50560), which gave -26 MHz and a range of 248 MHz. Every
bit's capacitor and switch are 1.2 times the size of the earlier bank, so
that the code keeps two steps from either end of the bank with and without
the MIM overlap excess of the extraction (Design failures, section 25). The
step near 2416 MHz is 32 to 38 MHz at typical (`make bank_png` on commit
fdb1bd6, extracted core), and the chosen code's free run lies within half a
step of its aim.
The procedure, its counts and its test time are in Epilot production test.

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
     - -3
     - 0
     - +3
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

The reference power window holds at every corner. The sign-off rows below
hold each end of it at the corner where the figure is worst, and the device
ratings at every corner. `make crossings` runs the other corners at -3, -2,
+2 and +3 dBm (section 6).

.. list-table::
   :header-rows: 1
   :widths: 22 36 14 14 14

   * - Row
     - Figure
     - Limit
     - Corner
     - Reference (dBm)
   * - lock_2400_weak
     - locked at 2400 MHz
     - 1
     - ss_cold
     - -3
   * - lock_2484_weak
     - locked at 2484 MHz
     - 1
     - ss_cold
     - -3
   * - hrr_strong
     - worst of 1st, 2nd, 4th harmonic rejection (dBc)
     - 20 min
     - ff_hot
     - +3
   * - hrr_strong_target
     - the same against the 23 dBc target, stretch
     - 23 min
     - ff_hot
     - +3
   * - idd_strong
     - supply current, normal mode (mA)
     - 8.5 max
     - tt
     - +3
   * - vstress
     - peak voltage across a 1.8 V device (V)
     - 1.98 max
     - every
     - 0
   * - vstress5
     - peak voltage across a 5 V device (V)
     - 5.5 max
     - every
     - 0

4.1 Peak device voltages
------------------------

The lock bench prints the highest voltage between any two terminals of every
device in the macro over both band-edge runs, as vstress_v for the 1.8 V
devices and vstress5_v for the 5 V devices. The figures below come from the
CI run of commit a103264 with the extracted core, where the rows vstress
(1.98 V) and vstress5 (5.5 V) hold them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices
     - tt
     - ss_cold
     - ff_hot
   * - 1.8 V devices (V)
     - 1.8001
     - 1.6201
     - 1.98
   * - 5 V devices (V)
     - 2.185
     - 1.983
     - 2.442

At ff_hot the supply is itself 1.98 V, so a 1.8 V device that spans the
rails reads the limit, and any LO ripple on one of its terminals takes it
over. Every device found over 1.98 V had one terminal on a node of the
prescaler that is held at a rail while div_en is low (clock_bias of the CML
divider, nb_div, convert_out and div_off). These nodes are now kept off the
rails or held harder while the prescaler is off:

- clock_bias rests 31 to 35 mV below vdd through a pull-down of about 4 uA;
- the gates of the CML tails are fed from nb_div through 10 kohm with their
  own 0.5 pF, which keeps their coupling off nb_div;
- nb_div carries 0.5 pF and a 4 um clamp;
- the device that holds convert_out is 24 um wide, and the PMOS of the
  enable inverter 3 um.

The lock bench at ff_hot and 0 dBm (`signoff sim`, design of commit fdb1bd6)
then printed 1.98 V for vstress_v, against 1.98085 V before (Design
failures, section 27). The worst device, on convert_out, is 4.6 uV over.
That is below the printed resolution, so a larger LO at ff_hot could show
it again. The on bank switches are kept below the limit by gate dividers at
0.968 of their bit pins.

5. Results at the corners
=========================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and
capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors). Every
figure below comes from the CI run of commit a103264 (`bash .ci/run` in a
clean clone, which ends with `signoff run signoff/epilot.toml`, SIGNOFF PASS)
unless the text names another run. "Macro" means the whole macro in ngspice
with the extracted core and the bias block, buffer and prescaler as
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
     - 37
   * - Locks at 2400 MHz and at 2484 MHz
     - macro
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Locks at 2400 MHz and at 2484 MHz, reference at -3 dBm
     - macro
     - 1 at ss_cold
     - 
     - 1, 1
     - 
   * - Locking range (MHz)
     - macro
     - 120 tt, 110
     - 248
     - 250
     - 230
   * - Lower and upper lock edge (MHz)
     - macro
     - 
     - 2319.5, 2567.5
     - 2335.8, 2585.8
     - 2309.6, 2539.6
   * - Worst of 1st, 2nd, 4th harmonic rejection (dBc)
     - macro
     - 20
     - 24.9
     - 24.8
     - 24.1
   * - The same, reference at +3 dBm (dBc)
     - macro
     - 20 at ff_hot
     - 
     - 
     - 24.8
   * - LO amplitude, peak differential (mV)
     - macro
     - 500
     - 826
     - 846
     - 748
   * - Supply current, normal mode (mA)
     - macro
     - 8.5 at tt
     - 7.32
     - 6.96
     - 7.65
   * - The same, reference at +3 dBm (mA)
     - macro
     - 8.5 at tt
     - 7.34
     - 
     - 
   * - Lock time (ns)
     - macro
     - 
     - 18.75
     - 18.75
     - 18.75
   * - Bank code chosen, and its free-running LO (MHz)
     - macro
     - 
     - 6, 2417.5
     - 2, 2427.8
     - 11, 2405.6
   * - Pull, free run less range centre (MHz)
     - macro
     - 
     - -26
     - -33
     - -19
   * - Bias start-up from fast and slow ramps
     - bias schematic, pair stand-in
     - 1
     - 1
     - 1
     - 1
   * - Bias reference loop phase margin (deg)
     - bias schematic
     - 45
     - 91.7
     - 113.0
     - 65.4
   * - Bias reference loop gain margin (dB)
     - bias schematic
     - 
     - 13.9
     - 11.5
     - 11.8
   * - Pair current loop phase margin (deg)
     - bias schematic, extracted core
     - 45
     - 60.1
     - 57.5
     - 62.9
   * - Pair current loop gain margin (dB)
     - bias schematic, extracted core
     - 
     - 13.3
     - 12.4
     - 14.6
   * - Bank span of the core alone, code 0 to 15 (MHz)
     - extracted core
     - 250
     - 524.9
     - 518.4
     - 528.0
   * - Phase noise at 1 MHz, worse band edge, estimate from .noise (dBc/Hz)
     - model
     - -128 at ss_cold
     - -130.41
     - -130.42
     - -130.40
   * - Locking range (MHz)
     - model
     - 
     - 231.3
     - 246.4
     - 212.9
   * - Model's range against the transistors' at tt (%)
     - model and macro
     - 20
     - -6.7
     - 
     - 

The bank span of the core alone comes from the core's own configuration
(signoff/epilot_core.toml) in the same CI run, which also passed its DRC,
LVS and planted layout fault. The model's figures at ff_hot come from
`make power_png` on commit a103264 (its model run at 0 dBm), since no row
runs the model there.

5.1 Port figures
----------------

The figures below describe the macro's pins for the blocks around it. They
come from `make ports` on commit fdb1bd6, which runs benches/ports.sp
(`signoff sim benches/ports.toml ports`) at each corner with the extracted
core. The deck picks its bank code by interpolation in 1/f² between codes 0
and 15, as the tester predicts it, and applies the loads of section 4. The LO
figures are taken locked at 2442 MHz in normal mode, the supply current in
test mode is the mean over 64 reference periods of a locked transient, and
the resistances and capacitances are small-signal figures at 10 MHz about
the operating point.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Bank code chosen
     - 6
     - 2
     - 11
   * - LO common mode on lop and lon (V)
     - 1.333
     - 1.135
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
     - 11.8 + j136.1
     - 11.7 + j135.4
     - 11.9 + j136.8
   * - Current into each bit pin when high (uA)
     - 11.3
     - 9.3
     - 13.7
   * - Capacitance of b0, low and high (fF)
     - 75.5, 90.3
     - 75.7, 90.2
     - 75.5, 90.3
   * - Capacitance of b1, low and high (fF)
     - 96.1, 125.6
     - 95.9, 125.1
     - 96.3, 126.1
   * - Capacitance of b2, low and high (fF)
     - 133.8, 192.8
     - 133.1, 191.3
     - 134.7, 194.3
   * - Capacitance of b3, low and high (fF)
     - 212.1, 328.6
     - 210.2, 324.7
     - 214.1, 332.3
   * - Capacitance of div_en, low and high (fF)
     - 48.6, 24.7
     - 48.3, 24.7
     - 48.9, 25.8
   * - Supply current, test mode, locked at 2442 MHz (mA)
     - 7.84
     - 7.44
     - 8.21
   * - Supply current, normal mode, same conditions (mA)
     - 7.33
     - 6.96
     - 7.65

The reference input is inductive, about 12 ohm in series with 27 nH, which
is mostly the transformer's primary. Every bit pin draws the same current
within 0.01 uA through its gate divider, so the bits should be driven low
whenever the LO is not needed. The bit pins carry the drawn gate lines of the
bank, and a high bit turns its bank switches on, which adds their gate
capacitance. div_en drives the prescaler's off-state
hold devices, which are wide so that no 1.8 V device passes 1.98 V while the
prescaler is off (Design failures, section 27). Test mode adds 0.48 to
0.56 mA for the prescaler. The figures must be taken again with `make ports`
after any change to the bias block, the buffer or the core.

6. Results at the crossings
===========================

`make crossings` runs the lock, startup and stability benches at five
crossings of the corner ranges, and the lock bench at the three corners with
the reference at -3, -2, +2 and +3 dBm. It is not part of CI. Every figure in
this section is on the extracted core and comes from `make crossings` on
commit 0f39055 unless another run is named. The results at the crossings are
given below, with the phase margins of the bias reference's loop and of the
pair current loop from the stability bench, and the start-up from both
ramps.

.. list-table::
   :header-rows: 1
   :widths: 24 6 10 9 10 8 9 14 10

   * - Point
     - Code
     - Locked 2400, 2484
     - vout (mV)
     - hrr_worst (dBc)
     - idd (mA)
     - Lock time (ns)
     - Phase margin, bias and pair loops (deg)
     - Started
   * - ss, 1.62 V, 70 C
     - 6
     - 1, 1
     - 773
     - 23.3
     - 7.19
     - 21.25
     - 77.3, 62.5
     - 1
   * - ff, 1.98 V, 0 C
     - 6
     - 1, 1
     - 862
     - 25.5
     - 7.17
     - 17.5
     - 101.1, 58.8
     - 1
   * - ff, 1.62 V, 70 C
     - 7
     - 1, 1
     - 638
     - 23.9
     - 6.19
     - 22.5
     - 73.9, 66.5
     - 1
   * - ss, low R and C, 1.62 V, 0 C
     - 9
     - 1, 1
     - 870
     - 20.3
     - 9.31
     - 27.5
     - 92.7, 50.6
     - 1
   * - ff, high R and C, 1.98 V, 70 C
     - 3
     - 1, 1
     - 668
     - 25.8
     - 5.56
     - 35
     - 79.7, 68.8
     - 1

Every crossing locks at both band edges and starts from both ramps. With ss
transistors and low resistors and capacitors every current of the bias block
rises with 1/R, so the macro draws 9.31 mA and hrr_worst falls to 20.3 dBc,
the least of any point. The pair current loop has its least phase margin
there too, 50.6 degrees. The gain margins are 13.6 to 14.4 dB for the bias
reference's loop and 10.6 to 16.6 dB for the pair current loop.

The lock bench's results with the reference from -3 to +3 dBm at the three
corners are given below. The points at 0 dBm come from the lock bench on
commit 9e50560 (`signoff sim signoff/epilot.toml lock --corner
tt,ss_cold,ff_hot --samples 0 --at ref_dbm=-3,0,3`), which differs from
commit 0f39055 only in the tester's pull (-28 MHz against -26 MHz). No lock
time was recorded for them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 14 12 14 12 14

   * - Corner
     - Reference (dBm)
     - Code
     - Locked 2400, 2484
     - vout (mV)
     - hrr_worst (dBc)
     - idd (mA)
     - Lock time (ns)
   * - tt
     - -3
     - 6
     - 1, 1
     - 770
     - 24.3
     - 7.30
     - 20
   * - tt
     - -2
     - 6
     - 1, 1
     - 791
     - 24.5
     - 7.31
     - 18.75
   * - tt
     - 0
     - 6
     - 1, 1
     - 826
     - 24.9
     - 7.32
     - 
   * - tt
     - +2
     - 6
     - 1, 1
     - 853
     - 25.6
     - 7.33
     - 18.75
   * - tt
     - +3
     - 6
     - 1, 1
     - 865
     - 26.1
     - 7.34
     - 20
   * - ss_cold
     - -3
     - 2
     - 1, 1
     - 786
     - 23.8
     - 6.93
     - 18.75
   * - ss_cold
     - -2
     - 2
     - 1, 1
     - 809
     - 24.0
     - 6.94
     - 18.75
   * - ss_cold
     - 0
     - 2
     - 1, 1
     - 846
     - 24.8
     - 6.96
     - 
   * - ss_cold
     - +2
     - 2
     - 1, 1
     - 875
     - 25.6
     - 6.98
     - 20
   * - ss_cold
     - +3
     - 2
     - 1, 1
     - 886
     - 25.9
     - 7.00
     - 21.25
   * - ff_hot
     - -3
     - 11
     - 1, 1
     - 644
     - 23.3
     - 7.64
     - 21.25
   * - ff_hot
     - -2
     - 11
     - 1, 1
     - 686
     - 23.7
     - 7.64
     - 20
   * - ff_hot
     - 0
     - 11
     - 1, 1
     - 748
     - 24.1
     - 7.65
     - 
   * - ff_hot
     - +2
     - 11
     - 1, 1
     - 796
     - 24.5
     - 7.65
     - 18.75
   * - ff_hot
     - +3
     - 11
     - 1, 1
     - 817
     - 24.8
     - 7.66
     - 18.75

Every corner locks at both band edges over the whole window. hrr_worst stays
at 23.3 dBc or more and vout at 644 mV or more, and the supply current moves
by no more than 0.07 mA at any corner. At the points with a 1.98 V supply
vstress_v read 1.9805 to 1.9813 V. Commit 0f39055 lacks the prescaler
changes of section 4.1, which bring the figure to 1.98 V as printed at
ff_hot and 0 dBm. vstress5_v reached 2.95 V at most (ff_hot, +3 dBm),
against the 5.5 V rating.

`make crossings` also records the held code. The lock bench's code at each
process at 1.8 V and 27 C is held, and the lock bench is run with that code
at 1.62 and 1.98 V and at 0 and 70 C. The table below comes from its run on
commit fdb1bd6 (`python3 -m epilot.held_code`). Each cell gives lock at both
band edges, the free-running frequency and hrr_worst.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Process, code
     - 0 C, 1.62 V
     - 0 C, 1.98 V
     - 70 C, 1.62 V
     - 70 C, 1.98 V
   * - tt, 6
     - yes, 2408.5 MHz, 23.9 dBc
     - yes, 2412.1 MHz, 25.1 dBc
     - yes, 2424.3 MHz, 24.4 dBc
     - yes, 2427.6 MHz, 25.4 dBc
   * - ss, 3
     - yes, 2389.2 MHz, 23.9 dBc
     - yes, 2393.1 MHz, 25.3 dBc
     - yes, 2403.8 MHz, 23.7 dBc
     - yes, 2407.4 MHz, 24.9 dBc
   * - ff, 10
     - yes, 2411.4 MHz, 22.6 dBc
     - yes, 2414.4 MHz, 23.4 dBc
     - yes, 2429.9 MHz, 23.7 dBc
     - yes, 2432.5 MHz, 24.7 dBc

The part keeps its code over supply and temperature. Its free run moves by
-9.8 to +11.3 MHz from the value at 1.8 V and 27 C, since the free run is
read with the pair in class A at the loop's current.

7. Mismatch
===========

The lock bench ran ten fixed mismatch seeds at ss_cold with the extracted
core in the CI run of commit a103264. Every seed chose code 2 or 3 and locked
at both band edges. The 2nd-harmonic rejection lay between 64.6 and 79.7 dBc
(limit 20 dBc), the worst rejection of any harmonic between 22.9 and
25.4 dBc, and vout between 798 and 871 mV. Each seed also draws the pair
current loop's offset, so its pair current differs from the nominal one.

The model ran 200 fixed seeds at ss_cold in the same run (the stretch row
lock_yield). Every seed chose code 2 or 3 and locked at both band edges, a
yield of 200 of 200. The table below gives the spread of the model's figures
over the seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, 200 seeds)
     - Least
     - Greatest
     - Mean
   * - Locking range (MHz)
     - 166.5
     - 352.1
     - 248.0
   * - Lower lock edge (MHz)
     - 2277.6
     - 2362.5
     - 2325.1
   * - Upper lock edge (MHz)
     - 2529.0
     - 2644.5
     - 2573.1
   * - Injection ratio rho
     - 0.411
     - 0.656
     - 0.533
   * - Pull (MHz)
     - -44.1
     - -25.6
     - -36.8

The narrowest margin is 37.5 MHz below 2400 MHz and 45.0 MHz above 2484 MHz.

8. Model
========

The model (epilot/model.py) holds the locking-range and phase-noise
equations of Chen and Wu, Design and Analysis of CMOS Subharmonic
Injection-Locked Frequency Triplers, Section II and its appendices. Its
bench (epilot/model_bench.py) runs one ngspice process a sample on the same
netlists as the macro's benches, with the extracted core, and alters one
instance of each block between runs, so a sample keeps one mismatch draw.
Because the pair current loop sets vcm, the bench first runs the core for
60 ns with the reference on and the tank forced at 0.4 V, reads the vcm that
the loop settles to and holds it for every run that follows. It picks its
code from the tanks with the reference off, where the loop holds the pair in
class A, and takes Q, H0 and the range from the tanks at the locked bias.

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
corner (model bench on commit a103264: tt and ss_cold in its CI run, ff_hot
from `make power_png`). The model first runs the core with the reference on
for 60 ns and holds vcm where the pair current loop settles. It reads the
free run and picks the code with the reference off, where the loop holds the
pair in class A, and takes Q, H0 and the range from the tank at the locked
gate bias.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code, free-running LO with the reference off (MHz)
     - 6, 2425.4
     - 3, 2400.2
     - 11, 2411.9
   * - Q, H0 (ohm), reference off, locked gate bias
     - 8.57, 681
     - 8.67, 684
     - 8.26, 652
   * - Q, H0 (ohm), locked
     - 6.22, 495
     - 6.31, 499
     - 6.08, 480
   * - Tank swing free, locked (V peak differential)
     - 0.598, 0.406
     - 0.579, 0.395
     - 0.589, 0.400
   * - Gate drive V_i (V peak differential)
     - 1.261
     - 1.257
     - 1.266
   * - vcm locked, reference off (V)
     - 0.471, 0.890
     - 0.556, 0.977
     - 0.373, 0.785
   * - I3 in circuit, isolated (uA)
     - 411, 415
     - 422, 422
     - 388, 393
   * - rho
     - 0.501
     - 0.533
     - 0.465
   * - Pull (MHz)
     - -32.8
     - -37.5
     - -30.1
   * - Locking range (MHz)
     - 231.3
     - 246.4
     - 212.9
   * - Corner of (10) (MHz)
     - 66.7
     - 68.0
     - 64.4
   * - Free-running phase noise at 1 MHz (dBc/Hz)
     - -115.2
     - -115.4
     - -114.7
   * - Pre-generator's own phase noise (dBc/Hz)
     - -156.8
     - -157.1
     - -156.0
   * - Close-in penalty over the reference (dB)
     - 9.58
     - 9.58
     - 9.59
   * - Phase noise at 1 MHz, 2400 and 2484 MHz (dBc/Hz)
     - -130.41, -130.41
     - -130.42, -130.41
     - -130.40, -130.40

The model picks the transistors' codes at tt and ff_hot (6 and 11), and
code 3 at ss_cold against their 2, where the two codes' free runs lie about
as far from the target. Its pull is 4.5 to 11.1 MHz more negative than
theirs, and
its range at 0 dBm is 1.4 to 7.4 % short of theirs (section 9 compares them
from -3 to +3 dBm). At 1 MHz the phase noise is within 0.05 dB of the floor
of -140 + 9.54 dB, because the corner of (10) lies more than 60 MHz out.

9. Curves
=========

Each curve below is made by its own make target from runs outside CI. The
bank, spectrum and phase-noise curves come from runs on commit fdb1bd6, and
the lock range against reference power from runs on commit a103264.

.. figure:: conduction_angle.png

   Normalised third-harmonic drain current of the pair against conduction
   angle, tt (`make conduction`, pair of commit 9a6773b). The peak of 0.136
   lies at 98 degrees.

.. figure:: bank_code.png

   Free-running LO against bank code at each corner, extracted core
   (`make bank_png`).

.. figure:: lock_range_power.png

   Lock edges against reference power at tt, ss_cold and ff_hot, extracted
   core, by bisection of static runs at -3, -1.5, 0, +1.5 and +3 dBm, with
   the model's range at -3, 0 and +3 dBm (`make power_png`).

The range bench's edges from -3 to +3 dBm, and the model's range at -3, 0
and +3 dBm, are given below (`make power_png` on commit a103264, extracted
core).

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 14 14 8

   * - Corner
     - Reference (dBm)
     - Lower edge (MHz)
     - Upper edge (MHz)
     - Range (MHz)
     - Model (MHz)
     - Pull (MHz)
   * - tt
     - -3.0
     - 2347.5
     - 2531.5
     - 184
     - 157.6
     - -22
   * - tt
     - -1.5
     - 2331.5
     - 2549.5
     - 218
     - 
     - -23
   * - tt
     - +0.0
     - 2319.5
     - 2567.5
     - 248
     - 231.3
     - -26
   * - tt
     - +1.5
     - 2307.5
     - 2581.5
     - 274
     - 
     - -27
   * - tt
     - +3.0
     - 2297.5
     - 2595.5
     - 298
     - 286.2
     - -29
   * - ss_cold
     - -3.0
     - 2359.8
     - 2551.8
     - 192
     - 169.5
     - -28
   * - ss_cold
     - -1.5
     - 2345.8
     - 2569.8
     - 224
     - 
     - -30
   * - ss_cold
     - +0.0
     - 2335.8
     - 2585.8
     - 250
     - 246.4
     - -33
   * - ss_cold
     - +1.5
     - 2329.8
     - 2599.8
     - 270
     - 
     - -37
   * - ss_cold
     - +3.0
     - 2321.8
     - 2611.8
     - 290
     - 305.2
     - -39
   * - ff_hot
     - -3.0
     - 2343.6
     - 2503.6
     - 160
     - 141.7
     - -18
   * - ff_hot
     - -1.5
     - 2325.6
     - 2521.6
     - 196
     - 
     - -18
   * - ff_hot
     - +0.0
     - 2309.6
     - 2539.6
     - 230
     - 212.9
     - -19
   * - ff_hot
     - +1.5
     - 2297.6
     - 2553.6
     - 256
     - 
     - -20
   * - ff_hot
     - +3.0
     - 2287.6
     - 2567.6
     - 280
     - 266.1
     - -22

From -3 to +3 dBm the range grows from 184 to 298 MHz at tt, from 192 to
290 MHz at ss_cold and from 160 to 280 MHz at ff_hot, against 64 to 624 MHz
at tt from -3 to +2 dBm with a fixed gate bias (`make power_png` on commit
c9892a6). At -3 dBm every corner spans
the band with at least 19 MHz to spare at each edge. The model's range is
11.4 to 14.3 % short of the transistors' at -3 dBm, 1.4 to 7.4 % short at
0 dBm, and between 5.0 % short and 5.2 % long at +3 dBm.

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
signoff/epilot_core.toml and on signoff/epilot.toml.

The stability bench takes the loop gain of both loops of the bias block by
Tian's method with the DC loops closed. The bias reference's loop is broken
at the gate stopper of xn_amp, and the pair current loop at the gate stopper
of xp_sense, closed through the drawn core, the coil and the transformer
with the reference off. Each loop's phase margin must be 45 degrees or more.
The startup bench ramps the bias block slowly and quickly, each time with a
DC stand-in of the pair and R1 on vcm and cs. After the slow ramp the
reference must carry more than 1 uA and hold more than 5 mV on R1, and the
fast ramp must come within 10 % of the slow one in both.

Four faults are planted, each a patch applied to a copy, and each must fail
its row:

- bias_startup ties the start-up device's gate to the wrong node (startup);
- model_target_length writes the pair current loop's target resistor
  xr_target with a length of 4.33 um for 43.3 um, which holds the pair at a
  tenth of its current (the model's phase noise);
- counter_stale_count clears the count on a divout edge (counter bench);
- layout_bank_gate wires the gates of the bit-1 bank switches to the bit-2
  gate line in the layout script (LVS, in the core's configuration).

With model_target_length in place the model read -115.27 dBc/Hz at 1 MHz at
ss_cold against the -128 dBc/Hz limit, and the fault was caught (CI run of
commit a103264). It replaces model_vcm_source, a slip in the vcm replica that the
loop removed.

In the CI run of commit a103264, in a clean clone on an otherwise idle
machine, both configurations ended SIGNOFF PASS with every planted fault
caught, and `make check` took 1172 s on 8 cores. The CPU time of each
command bench, summed from the cpu_s figure of its runs in that CI run, is
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench
     - Runs
     - CPU-minutes
   * - lock
     - 3 corners, 10 seeds, -3 dBm at ss_cold, +3 dBm at tt and ff_hot
     - 45.7
   * - range
     - 3 corners
     - 33.4
   * - whole
     - 3 corners
     - 15.8
   * - model
     - 2 corners and 200 seeds
     - 31.6
   * - flow
     - once
     - 3.6
   * - counter
     - once
     - under 0.1

That is 130.1 CPU-minutes of command benches. The whole run, with the
builds, the plain decks, the core's configuration and the faults, took
136.3 CPU-minutes of user and system time. Two later clean-clone runs of the
same design took 148.7 and 156.2 CPU-minutes and 1303 and 1352 s, so the
150 CPU-minutes set for this work are met only within the spread between
runs, and the CPU budget stays an open item. A model seed took 6.8 to
12.5 CPU-seconds, 9.4 on average. It runs a 60 ns settle run of the core
and reads the tank with the reference both off and at the locked bias.
