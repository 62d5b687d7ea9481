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
core's port cs, to one unit current of the bias block driven into a target
chain in the core (port target). The third harmonic, the fundamental and the
supply current therefore follow the reference power far less than at a fixed
gate bias. A 4-bit MIM bank centres the free-running frequency once per part.
A resistor-loaded NMOS buffer drives the mixer, and in test mode a
divide-by-16 prescaler and an on-chip counter let the production tester read
the LO.

The core (pre-generator, cross-coupled pair, tail, bank, and the array that
holds R1 and the target chain) is drawn. The bias block, buffer and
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
   * - pd
     - input
     - power-down, active high (section 3.4)
   * - divout
     - output
     - f_LO/16 in test mode, low otherwise and in power-down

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
     - a rising edge, sampled on tclk, starts a window; ignored while one
       runs; start must be low at the first tclk edge after rst_n rises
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
4.1). The bank code on b3..b0 is the one that the tester chose for the part,
and it stays fixed over supply and temperature.

The bias block's reference core is a loop that forces the Vgs of one finger
of the pair across a resistor, which sets a unit current u. Every current of
the block therefore follows the strength of the pair over process and
temperature, and the oscillator, buffer and divider tails are mirrored from
this unit. The pair's gate bias vcm is set by a second loop, a two-stage
Miller amplifier with a PMOS input pair that drives vcm directly. It compares
V(cs), filtered by 1.5 kohm and 0.52 pF to strip the pulses at twice f_ref,
with V(target), the drop of one unit (xp_target) on the core's target chain.

R1 and the target chain are drawn from one unit strip of generic poly (w
2 um, l 8 um) in one array in the core. R1 is 20 strips in parallel and the
target 7 in series, with a dummy strip at each end. Because the loop holds
the drop on R1 to u times the target, the pair's average current is 140 u
whatever the poly's sheet, its width bias and its licon resistance. With its
contacts R1 is 12.34, 14.70 and 9.82 ohm at tt, ss_cold and ff_hot, so the
drops on R1 of section 5 put 1.01, 1.00 and 1.04 mA in the pair. The target follows the reference core, like the
oscillator tail, so the injection ratio holds over the corners. As the
reference grows the loop lowers vcm, which narrows the pair's conduction
angle and holds its third harmonic and its current.

The loop's response while locked is given below. The step bench locks the
macro at 2442 MHz with the reference at 0 dBm, steps the reference up by
1 dB at 150 ns and back down at 300 ns, and reads vcm averaged over each
reference period (`make crossings` on commit f1783cb, whose netlists are
those of the CI run of commit ac2c181).

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 12 18 22 14

   * - Corner
     - Code
     - vcm at 0 dBm (V)
     - vcm step (mV)
     - Overshoot up, down (% of the step)
     - Settling to 1 % of the step, up, down (ns)
     - Locked
   * - tt
     - 6
     - 0.457
     - -60.7
     - 0.003, 0.002
     - 38.1, 44.2
     - 1
   * - ss_cold
     - 2
     - 0.536
     - -61.5
     - 0.005, 0.004
     - 34.4, 43.0
     - 1
   * - ff_hot
     - 11
     - 0.362
     - -60.1
     - 0.002, 0.002
     - 51.6, 56.5
     - 1

The loop settles within 57 ns with an overshoot under 0.01 % of the step,
and the LO stays locked through both steps at every corner. Its phase margin
with the reference off is given in section 5.

With the reference off the loop still holds the pair's average current, so
the pair sits in class A at a vcm of about 0.8 to 1 V. Its capacitance then
puts the free-running frequency below the centre of the lock range, which
sets the sign of the tester's pull (section 3.3).

The LO locks to three times the reference at either band edge once the
reference appears. The lock bench prints the lock time as lock_time_ns,
taken at the slower band edge as the time from the reference's start after
which the LO's phase stays within 5 degrees of its mean over the lock
window. In the CI run of commit 4f29bb2 it read 18.75 to 26.25 ns at the
three corners (section 5) and 16.25 to 23.75 ns over the ten mismatch seeds
(section 7). Over the crossings of section 6.1 it read 15 to 45 ns, the
longest at ff with high R and C (`make crossings` on commit 2aacb89).

3.2 Test mode and counter
-------------------------

With div_en high, divout carries f_LO/16. A rising edge of start, sampled
on tclk, clears the count and lowers done in the same cycle. The gate opens
on the next tclk edge for window[15:0] cycles. It reaches the divout domain
through two flip-flops, and done rises 4 tclk cycles after the gate closes,
in the tclk domain, so a dead divout still ends its window, with a count of
zero. done thus rises W + 5 cycles after the edge that takes start, for a
window of W cycles. The count over a window of T seconds is f_LO·T/16 within
one.

3.3 Code choice and lock test
-----------------------------

The tester reads the free-running count with the reference off at codes 0
and 15 and checks that the bank spans at least 250 MHz. It then picks the
code whose free-running frequency is nearest 2442 MHz plus the pull, and
confirms lock at 800 and 828 MHz by a count within one of 3·f_ref·T/16 with
T of 50 us.

The pull is the free-running frequency less the centre of the lock range. It
is -19 MHz, so the tester aims the free run at 2423 MHz, and the range then
lies about 2442 MHz once the reference is on. The pull is negative because
the pair runs in class A while the reference is off (section 3.1). It was
read once at typical by the range bench on the extracted core with its poly
contacts, with both edges bisected to 2 MHz (`signoff sim` on commit
85cb4ea, with the earlier 24 um cross-coupled pair), which gave -19 MHz and
a range of 226 MHz. The range bench predicts its edges from half that
range, 113 MHz. On the present core it reads pulls of -11, -19 and -7 MHz
at tt, ss_cold and ff_hot, each to within 4 MHz (section 5), so the fixed
pull lies up to 12 MHz from a corner's own. The step between the two codes
nearest the aim is 31.8, 37.0 and 26.7 MHz at tt, ss_cold and ff_hot (lock
bench, CI run of commit 4f29bb2), and the chosen code's free run lies
within half a step of the aim. The bank is sized so that the code keeps two
steps from either end with and without the MIM overlap excess of the
extraction (Design failures, section 25). Every code starts with the
reference off at the corners, on the ten mismatch seeds at ss_cold and at
the hot crossings (sections 5 and 6.1), so a good part never counts zero at
code 0 or 15. The procedure, its counts and its test time are in Epilot
production test.

3.4 Power-down mode
-------------------

pd high turns the macro off whatever div_en and the reference do. The bias
block's PMOS mirrors are switched off at their common gate, and every node
that they leave open is held at a rail: the reference's drain and start-up
node, the pair current loop's first stage and output stage, vcm and the tail
gate lines are pulled to vss. The pair's sources are cut from R1 by xsw, a
switch of 400 um that sits in the pair's source path with cs taken below it,
so the pair draws nothing on the reference's peaks and its on-resistance
(1.92 ohm at tt) stays out of the drop that the pair current loop holds. The
vmid divider of the bank and the buffer's gate divider are opened at their
top. The oscillator and buffer tails are off, so tankp, tankn, lop and lon
rest at vdd through the coil and the buffer's loads. The prescaler's enable
en is div_en and not pd, formed in the bias block. It drives the divider
tail's clamp, and every TSPC stage's hold and the converter's hold through
en_late, which falls with en within a few ns and rises through a 90 ns time
constant. divout is therefore low in power-down with div_en high or low,
each TSPC stage's first, second and state nodes are held at a rail, and the
holds let go only once the divider's tail runs again after a wake-up. The
node between the two series NMOS of each stage's second node (second_mid)
is not held: the stopped clock leaves it at -0.13 to -0.29 V (schematic
core), which is open in signoff/pending.

When pd falls, the reference's start-up branch fires again as it does on a
supply ramp, since its start node is held low in power-down. The reference
settles within about 20 ns, vcm and the tails follow from 0 V, and the tank
starts and locks to the reference.

pd is a CMOS input of the vdd domain with no internal pull, and it must be
driven. Its logic levels are given below. It switches two inverters, in the
bias block and in the core, whose switching points lie between 0.725 and
0.970 V, 0.45 to 0.49 of vdd, over the three corners, and it loads its
driver with 146 fF (section 5.1, `make ports` on commit 2f86fe7).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Level
     - Min
     - Typ
     - Max
   * - pd low (V)
     - 0
     - 
     - 0.3·vdd
   * - pd high (V)
     - 0.7·vdd
     - 
     - vdd

The supply current in power-down is the mean of i(vdd) over 39.5 ns of a
transient that starts in power-down, never an operating point, and the
wake-up time runs from pd falling to the LO passing the lock rule at 2442 MHz
with the corner's code: the LO's phase stays within 5 degrees of its final
mean for 100 ns. Both come from one transient with the reference on, from a
settled power-down state. The rows below are the project's own. The figures
at 0 dBm come from the CI run of commit 12d5ef3, where the powerdown bench
runs its wake-up at ss_cold only, and the others from `make crossings` on
commit 6a62149, whose circuit differs only in the prescaler's hold release.

.. list-table::
   :header-rows: 1
   :widths: 22 46 16 16

   * - Row
     - Figure
     - Limit
     - Corner
   * - idd_pd
     - supply current in power-down, reference off (uA)
     - 1 max
     - tt
   * - idd_pd_ref
     - supply current in power-down, reference on at 0 dBm (uA)
     - 10 max
     - every
   * - wake
     - time from pd falling to lock at 2442 MHz (ns)
     - 1000 max
     - ss_cold

The measured figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 20 20 20

   * - Corner
     - Reference (dBm)
     - Code
     - Reference off (uA)
     - Reference on (uA)
     - Wake-up (ns)
   * - tt
     - 0
     - 6
     - 0.0067
     - 0.85
     - 94.6
   * - tt
     - -3, +3
     - 6
     - 0.0067
     - 0.089, 2.78
     - 108.1, 84.8
   * - ss_cold
     - 0
     - 2
     - 0.0002
     - 0.17
     - 138.8
   * - ss_cold
     - -3, +3
     - 2
     - 0.0002
     - 0.0086, 1.97
     - 146.2, 136.4
   * - ff_hot
     - 0
     - 10
     - 0.85
     - 3.00
     - 67.6
   * - ff_hot
     - -3, +3
     - 10
     - 0.85
     - 1.57, 4.58
     - 77.4, 41.8

With the reference off the current is leakage. With it on, the pair charges
its open source node on the reference's peaks against the keeper, so the
current grows with the reference. The bank bit pins are not in these
figures: each gate divider draws about 11 uA from its pin while the pin is
high (22.5 uA at tt with code 6), so the bits should be driven low in
power-down.

.. image:: wake_up.png
   :width: 460

The plot shows one wake-up at ss_cold (`make wake_png` on commit 2f86fe7):
pd, the LO's envelope and its phase error against time. The bias starts
within about 20 ns, the tank about 50 ns after pd falls, and the phase then
settles with the pair current loop, which drives vcm high while the tank is
still off.

In test mode the counter's next reading after a wake-up is f_LO/16 within
one, whichever phase of divout pd met (section 6.4). The tester should
open the counter's window no sooner than 200 ns after pd falls.

4. Ratings and operating conditions
===================================

The macro is specified over the conditions below. The ratings of its devices
are those of the SKY130 PDK: 1.8 V devices are held to 1.98 V between gate,
drain and source, and the thick-oxide pre-generator pair to 5.5 V. The
junctions to the bulk are not held to it: the cross-coupled pair's drains
swing well above their bulk.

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

The reference power window holds at every corner without mismatch. At
ss_cold and -3 dBm a part on its own tester code can fail to lock at
2484 MHz: one of ten mismatch seeds did so with the earlier 24 um pair, and
on the present pair the seeds have run at -3 dBm on the corner's code only
(section 7). The sign-off rows below
hold each end of it at the corner where the figure is worst, and the device
ratings at every corner at 0 dBm. `make crossings` runs the three corners
from -6 to +6 dBm (section 4.2).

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

The lock bench prints the highest voltage between gate, drain and source of
every device in the macro over both band-edge runs, as vstress_v for the 1.8 V
devices and vstress5_v for the 5 V devices. The figures below come from the
CI run of commit ac2c181 at 0 dBm, where the rows vstress (1.98 V) and
vstress5 (5.5 V) hold them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices
     - tt
     - ss_cold
     - ff_hot
   * - 1.8 V devices (V)
     - 1.80008
     - 1.62008
     - 1.98
   * - 5 V devices (V)
     - 2.194
     - 1.981
     - 2.452

At ff_hot the supply is itself 1.98 V, so a 1.8 V device that spans the
rails reads the limit, and any LO ripple on one of its terminals takes it
over. The nodes of the prescaler that are held at a rail while div_en is low
(clock_bias of the CML divider, nb_div, convert_out and div_off) are
therefore kept off the rails or held hard while the prescaler is off:

- clock_bias rests 31 to 35 mV below vdd through a pull-down of about 4 uA;
- the gates of the CML tails are fed from nb_div through 10 kohm with their
  own 0.5 pF, which keeps their coupling off nb_div;
- nb_div carries 0.5 pF and a 4 um clamp;
- the device that holds convert_out is 24 um wide, and the PMOS of the
  enable inverter 3 um.

With these, `signoff sim` of the lock bench at ff_hot and 0 dBm found the
worst device on convert_out, 4.6 uV over, on the design of commit fdb1bd6
before the unit array (Design failures, section 27). That is below the
printed resolution at the corners, and a larger reference shows it
(section 4.2). At 0 C and 1.98 V, a crossing of the corner ranges, it reads
30 to 120 uV over on the design of commit ac2c181, on xp_switch, the divider
tail's switch in the bias block, whose source div_src the mirror pulls
towards vdd while the prescaler is off (sections 6.1 and 6.3, Design
failures, section 35). The on bank switches are kept below the limit by
gate dividers at 0.968 of their bit pins.

4.2 Reference power
-------------------

Read strictly to the printed figure, the reference's absolute maximum is
0 dBm, the highest power run at which every device stays within 1.98 V at
every corner. From +2 to +4 dBm the worst device at ff_hot reads 1.98001 V.
Nodes held at a rail (nb_div under xn_clamp, and the prescaler's
convert_out) carry 5 to 10 uV of LO ripple past the rail while the supply is
itself 1.98 V. The CI run of commit ac2c181 printed the same 1.98001 V at
ff_hot and +3 dBm. This excess is recorded rather than mended (Design
failures, sections 27 and 35), so above 0 dBm the window holds the 1.98 V rating
only to within 10 uV at ff_hot. At +5 dBm the pair current loop runs out of range at
ff_hot and xp_load, whose drain is vcm, passes 1.98 V by 4.4 mV
(1.98439 V). At +6 dBm it reads 1.99905 V.

The lock bench ran at the three corners at -6, -3, -2, +2, +3, +4, +5 and
+6 dBm (`make crossings` on commit f1783cb), and the 0 dBm points come from
the CI run of commit ac2c181. `python3 -m epilot.ref_rating` reads the worst
device voltages of those runs. Each cell below gives lock at both band
edges, hrr_worst (dBc), idd (mA) and the highest voltage on a 1.8 V device
(V).

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - dBm
     - tt
     - ss_cold
     - ff_hot
   * - -6
     - yes, 24.2, 7.18, 1.80004
     - 2400 lost, 19.8, 6.76, 1.62005
     - 2484 lost, 17.6, 7.54, 1.98
   * - -3
     - yes, 25.2, 7.19, 1.80005
     - yes, 24.9, 6.79, 1.62006
     - yes, 24.0, 7.55, 1.98
   * - -2
     - yes, 25.4, 7.20, 1.80006
     - yes, 25.2, 6.80, 1.62007
     - yes, 24.3, 7.55, 1.98
   * - 0
     - yes, 25.8, 7.21, 1.80008
     - yes, 25.9, 6.82, 1.62008
     - yes, 24.7, 7.56, 1.98
   * - +2
     - yes, 26.5, 7.22, 1.8001
     - yes, 26.4, 6.85, 1.62009
     - yes, 25.0, 7.57, 1.98001
   * - +3
     - yes, 26.9, 7.23, 1.80011
     - yes, 26.6, 6.86, 1.6201
     - yes, 25.2, 7.58, 1.98001
   * - +4
     - yes, 27.5, 7.24, 1.80013
     - yes, 26.8, 6.87, 1.62012
     - yes, 25.2, 7.66, 1.98001
   * - +5
     - yes, 27.8, 7.31, 1.80015
     - yes, 27.0, 6.89, 1.62014
     - yes, 23.0, 8.18, 1.98439
   * - +6
     - yes, 24.6, 8.03, 1.81323
     - yes, 26.9, 7.10, 1.64219
     - yes, 19.3, 9.24, 1.99905

Every corner locks at both band edges from -3 to +3 dBm with hrr_worst of
24.0 dBc or more, and the 5 V devices reach 2.96 V at most (ff_hot, +3 dBm,
CI run of commit ac2c181). The loop holds the drop on R1 within 1.6 % from
-6 to +3 dBm at every corner (10.14 to 10.30 mV at ff_hot), and within 1 %
up to +5 dBm at ss_cold. Above the window every corner still locks at both
edges. At +4 dBm hrr_worst is 25.2 dBc or more, and the drop on R1 has begun
to rise at ff_hot (11.00 mV). At +5 dBm the drop rises at tt too
(13.46 mV), and at ff_hot vcm reaches ground, so the drop reaches 15.7 mV,
the current 8.18 mA and hrr_worst falls to 23.0 dBc. At +6 dBm hrr1 at
ff_hot is 19.3 dBc, under the 20 dBc limit, and the macro draws 9.24 mA.
Below the window, ss_cold loses 2400 MHz and ff_hot 2484 MHz at -6 dBm.

5. Results at the corners
=========================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and
capacitors) and ff_hot (1.98 V, 70 C, low resistors and capacitors). Every
figure below comes from the CI run of commit 4f29bb2 (`bash .ci/run` in a
clean clone, which ends with `signoff run signoff/epilot.toml`, SIGNOFF PASS
with every row met) unless the text names another run. "Macro" means the
whole macro in ngspice with the extracted core, its poly contacts added, and
the bias block, buffer and prescaler as schematics. "Model" means the Python
model on block runs of the same netlists at the same corner. The range bench
bisects each edge to 8 MHz and reports the locked end, so its range reads up
to 16 MHz short and never long, and its pull is good to 4 MHz.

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
     - macro with the counter
     - 1
     - 1
     - 1
     - 1
   * - Counter's count over 12 tclk cycles of 20 ns (36.63 expected)
     - macro with the counter
     - within one
     - 37
     - 36
     - 37
   * - Bank code chosen from divout, and its free-running LO (MHz)
     - macro with the counter
     - 
     - 6, 2427.0
     - 3, 2405.9
     - 10, 2432.5
   * - Codes 0 and 15 start in test mode with the reference off, divout f_LO/16 (free_start)
     - macro
     - 1
     - 1
     - 1
     - 1
   * - LO at code 0 and at code 15, free running, read from 150 to 200 ns (mV)
     - macro
     - 
     - 605, 471
     - 601, 457
     - 591, 456
   * - Free-running LO at code 0 and at code 15, 10 ps step (MHz)
     - macro
     - 
     - 2646.6, 2161.9
     - 2516.9, 2042.5
     - 2787.7, 2294.9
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
   * - Bank code chosen from lop and lon, and its free-running LO (MHz)
     - macro
     - 
     - 6, 2433.5
     - 3, 2413.1
     - 11, 2410.4
   * - Locking range (MHz)
     - macro
     - 120 tt, 110
     - 226
     - 226
     - 202
   * - Lower and upper lock edge (MHz)
     - macro
     - 
     - 2331.5, 2557.5
     - 2319.1, 2545.1
     - 2316.4, 2518.4
   * - Pull, free run less range centre (MHz)
     - macro
     - 
     - -11
     - -19
     - -7
   * - Worst of 1st, 2nd, 4th harmonic rejection (dBc)
     - macro
     - 20
     - 25.2
     - 24.6
     - 24.1
   * - The same, reference at +3 dBm (dBc)
     - macro
     - 20 at ff_hot, target 23
     - 
     - 
     - 24.8
   * - LO amplitude, peak differential (mV)
     - macro
     - 500
     - 767
     - 824
     - 739
   * - Supply current, normal mode (mA)
     - macro
     - 8.5 at tt
     - 7.00
     - 6.61
     - 7.34
   * - The same, reference at +3 dBm (mA)
     - macro
     - 8.5 at tt
     - 7.02
     - 
     - 
   * - Drop on R1 held by the pair current loop (mV)
     - macro
     - 
     - 12.46
     - 14.67
     - 10.19
   * - Lock time (ns)
     - macro
     - 
     - 23.75
     - 18.75
     - 26.25
   * - Bias start-up from fast and slow ramps
     - bias schematic, pair stand-in
     - 1
     - 1
     - 1
     - 1
   * - Bias reference loop phase margin (deg)
     - bias schematic
     - 45
     - 92.1
     - 113.5
     - 65.8
   * - Bias reference loop gain margin (dB)
     - bias schematic
     - 
     - 13.5
     - 11.1
     - 11.7
   * - Pair current loop phase margin (deg)
     - bias schematic, extracted core
     - 45
     - 64.1
     - 60.6
     - 68.9
   * - Pair current loop gain margin (dB)
     - bias schematic, extracted core
     - 
     - 14.8
     - 13.5
     - 17.0
   * - Bank span of the core alone, code 0 to 15 (MHz)
     - extracted core
     - 250
     - 502.8
     - 493.8
     - 506.5
   * - Phase noise at 1 MHz, worse band edge, estimate from .noise (dBc/Hz)
     - model
     - -128 at ss_cold
     - -130.40
     - -130.39
     - 
   * - Locking range (MHz)
     - model
     - 
     - 238.3
     - 244.9
     - 
   * - Model's range against the transistors' at tt (%)
     - model and macro
     - 20
     - +5.4
     - 
     - 

The whole bench reads the free run from divout in test mode, as the tester
does, and the lock and range benches from lop and lon with div_en low. The
divout reads lie 6.5 to 7.2 MHz below those at lop and lon for the same
code at tt and ss_cold, which is why the whole bench picks code 10 at
ff_hot, where codes 10 and 11 read at lop and lon lie 14.1 and 12.6 MHz
from the aim.

The freerun bench kicks the tank with a 0.3 ns reference pulse in test mode
and reads lop - lon and divout from 150 to 200 ns, after the kick has rung
down. A code has started only if the LO keeps its amplitude within 3 %
over both halves of that window and sixteen divout periods match the LO's
period. It steps at 10 ps, which reads the frequency about 0.2 % low, so
its frequencies are not those that the tester's choice uses. Every code
starts at the corners, on the ten mismatch seeds at ss_cold (section 7) and
at the crossings of section 6.1. The pair current loop's unity-gain
frequency is 16.6, 18.5 and 13.4 MHz at tt, ss_cold and ff_hot.

The bank span of the core alone comes from the core's own configuration
(signoff/epilot_core.toml) in the same CI run, which also passed its DRC,
LVS and planted layout fault. It simulates Magic's extraction without the
poly contacts, with an ideal tail reference and a fixed bias on the pair's
centre tap. No row runs the model at ff_hot. The model picks code 7 at tt
against the transistors' 6, and code 3 at ss_cold as they do.

5.1 Port figures
----------------

The figures below describe the macro's pins for the blocks around it. They
come from `make ports` on commit 2f86fe7, which runs benches/ports.sp
(`signoff sim benches/ports.toml ports`) at each corner with the extracted
core and its poly contacts. The deck picks its bank code by interpolation in
1/f² between codes 0 and 15, as the tester predicts it, and applies the
loads of section 4. The LO figures are taken locked at 2442 MHz in normal
mode, the supply current in test mode is the mean over 64 reference periods
of a locked transient, and the resistances and capacitances are small-signal
figures at 10 MHz about the operating point. pd's switching points come
from a DC sweep of pd.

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
     - 10
   * - LO common mode on lop and lon (V)
     - 1.333
     - 1.135
     - 1.545
   * - LO output resistance, each side (ohm)
     - 186.4
     - 209.2
     - 161.7
   * - LO output resistance, differential (ohm)
     - 337.1
     - 388.0
     - 285.8
   * - Input impedance of refp to refn at 814 MHz, locked (ohm)
     - 11.9 + j136.8
     - 11.8 + j136.1
     - 12.0 + j137.6
   * - Current into each bit pin when high (uA)
     - 11.3
     - 9.3
     - 13.7
   * - Capacitance of b0, low and high (fF)
     - 76.5, 91.2
     - 76.6, 91.2
     - 76.4, 91.2
   * - Capacitance of b1, low and high (fF)
     - 96.9, 126.5
     - 96.8, 126.0
     - 97.2, 127.0
   * - Capacitance of b2, low and high (fF)
     - 134.7, 193.7
     - 134.0, 192.2
     - 135.6, 195.2
   * - Capacitance of b3, low and high (fF)
     - 213.0, 329.5
     - 211.2, 325.7
     - 215.1, 333.2
   * - Capacitance of div_en, low and high (fF)
     - 5.8, 5.1
     - 5.8, 5.0
     - 5.9, 5.5
   * - Capacitance of pd, low (fF)
     - 145.9
     - 145.8
     - 146.4
   * - pd's switching point, bias block and core (V)
     - 0.870, 0.823
     - 0.767, 0.725
     - 0.970, 0.910
   * - Supply current, test mode, locked at 2442 MHz (mA)
     - 7.73
     - 7.29
     - 8.12
   * - Supply current, normal mode, same conditions (mA)
     - 7.21
     - 6.82
     - 7.56

The reference input is inductive, about 12 ohm in series with 27 nH, which
is mostly the transformer's primary. Every bit pin draws the same current
within 0.01 uA through its gate divider, in power-down too, so the bits
should be driven low whenever the LO is not needed. The bit pins carry the
drawn gate lines of the bank, and a high bit turns its bank switches on,
which adds their gate capacitance. div_en now drives only the bias block's
enable gate, which forms en (div_en and not pd) for the prescaler's holds,
so its load fell from about 49 fF. pd drives the gates of the core's
thick-oxide inverter, the bias block's inverter and pull-downs, and the
divider switches' PMOS, 146 fF in all. Test mode adds 0.47 to 0.56 mA for
the prescaler.

6. Records outside CI
=====================

`make crossings` runs, once and outside CI, the lock, startup and stability
benches at six crossings of the corner ranges, the freerun bench and the
production test's code choice at the three hot crossings, the lock bench at the three
corners from -6 to +6 dBm (section 4.2), the lock and range benches with and
without the poly contacts, the pair current loop's step response (section
3.1), the lock bench's ten mismatch seeds at ss_cold at -3 dBm (section 7)
and the held code. Every figure in this section is on the extracted core.
Since the cross-coupled pair became 64 um on a 1.29 mA tail (commit
4f29bb2), the crossings, the seeds at -3 dBm and the held code have been run
again on commit 2aacb89. The poly contacts, the loop's step, the reference
power window and power-down in test mode (sections 3.1, 4.2, 6.2 and 6.4)
were not, and their figures are those of the earlier 24 um pair on the
commits that they name.

6.1 Crossings
-------------

The results at the crossings come from `make crossings` on commit 2aacb89,
whose circuits are those of the CI run of section 5 (commit 4f29bb2). They
give the lock bench's figures, the phase margins of the bias reference's
loop and of the pair current loop from the stability bench, and the
start-up from both ramps. At the three hot crossings the freerun bench reads
codes 0 and 15 with the reference off, and the tester bench then runs the
production test's code choice from divout reads of codes that have
started, and both band edges on the code that it returns.

.. list-table::
   :header-rows: 1
   :widths: 20 6 9 8 9 7 8 12 7 14

   * - Point
     - Code
     - Locked 2400, 2484
     - vout (mV)
     - hrr_worst (dBc)
     - idd (mA)
     - Lock time (ns)
     - Phase margin, bias and pair loops (deg)
     - Started
     - LO at code 15 (mV); tester's code, band edges
   * - ss, 1.62 V, 70 C
     - 6
     - 1, 1
     - 711
     - 23.7
     - 6.85
     - 30
     - 77.6, 66.5
     - 1
     - 427; 6, locked
   * - ss, high R and C, 1.62 V, 70 C
     - 3
     - 1, 1
     - 701
     - 24.8
     - 5.99
     - 31.25
     - 84.8, 67.6
     - 1
     - 344; 3, locked
   * - ff, 1.98 V, 0 C
     - 6
     - 1, 1
     - 818
     - 25.8
     - 6.89
     - 21.25
     - 101.6, 62.6
     - 1
     - 
   * - ff, 1.62 V, 70 C
     - 7
     - 1, 1
     - 642
     - 24.3
     - 5.94
     - 28.75
     - 74.2, 69.8
     - 1
     - 
   * - ss, low R and C, 1.62 V, 0 C
     - 10
     - 1, 1
     - 877
     - 19.7
     - 8.81
     - 15
     - 93.2, 58.7
     - 1
     - 
   * - ff, high R and C, 1.98 V, 70 C
     - 3
     - 1, 1
     - 610
     - 26.4
     - 5.34
     - 45
     - 80.1, 70.8
     - 1
     - 277; 3, locked

Every crossing locked at both band edges and started from both ramps, and
at each hot crossing codes 0 and 15 started (LO at code 0 of 571, 525 and
490 mV) and the tester's code locked at both band edges, with the lock
bench's figures, since it chose the same code. With ss transistors and low
resistors and capacitors every current of the bias block rises with 1/R, so
the macro drew 8.81 mA and hrr_worst fell to 19.7 dBc (hrr1), under the
20 dBc that the specification sets at the corners. That point is listed in
signoff/pending: the lower oscillator tail that keeps the lock range with
the wider pair (Design failures, section 39) costs about 1.5 dB of hrr1
there, where it read 21.2 dBc with the earlier pair. The pair current loop
had its least phase margin there too, 58.7 degrees. The gain margins were
12.8 to 14.0 dB for the bias reference's loop and 13.0 to 17.6 dB for the
pair current loop. At ff, 1.98 V and 0 C the worst 1.8 V device read
1.9801 V, 0.1 mV over its rating, on the divider tail's switch xp_switch
(section 4.1), and 1.98 V at ff with high R and C.

6.2 Poly contacts
-----------------

The contacts case runs the lock and range benches on the core's netlist with
the licons of every generic poly strip, as CI simulates it, and without
them. The results below come from `make crossings` on commit f1783cb, whose
netlists are those of the CI run of commit ac2c181, with the range bench's
edges bisected to 2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - With contacts
     - Without contacts
   * - tt, 0 dBm: locked at 2400 and 2484 MHz
     - 1, 1
     - 1, 1
   * - tt, 0 dBm: hrr_worst (dBc)
     - 25.8
     - 25.8
   * - tt, 0 dBm: idd (mA)
     - 7.21
     - 7.21
   * - tt, 0 dBm: drop on R1 (mV)
     - 12.46
     - 9.63
   * - tt: range (MHz)
     - 226
     - 246
   * - tt: lock edges (MHz)
     - 2329.9, 2555.9
     - 2319.9, 2565.9
   * - tt: pull (MHz)
     - -19
     - -19
   * - ss_cold, -3 dBm: locked at 2400 and 2484 MHz
     - 1, 1
     - 1, 1
   * - ss_cold, -3 dBm: hrr_worst (dBc)
     - 24.9
     - 24.9
   * - ss_cold, -3 dBm: drop on R1 (mV)
     - 14.66
     - 10.68

The drops of 12.46 and 9.63 mV at typical are on R1 of 12.34 and 9.38 ohm,
so the pair carries 1.010 and 1.027 mA and its current holds within 2 %
with and without the contacts. The range still narrows by 20 MHz with them,
because R1's own value, 12.3 against 9.4 ohm, degenerates the third harmonic
more.

With the power-down switch in the pair's source path (commit e67bd7c, with
the inverter's two devices set to thick oxide in its extraction as commit
6a62149 then drew them), the four drops read 12.459, 9.637, 14.655 and
10.686 mV, so the pair's current moved by under 0.1 %, since cs is taken
below the switch. Every run locked at both edges.

6.3 Held code
-------------

The held-code record takes the lock bench's code at each process at 1.8 V
and 27 C, and runs the lock bench with that code at 1.62 and 1.98 V and at
0 and 70 C. The table below comes from its run on commit 2aacb89
(`python3 -m epilot.held_code`), whose codes were 6 at tt, 3 at ss and 10
at ff. Each cell gives lock at both band edges, the free-running frequency,
hrr_worst and the highest voltage on a 1.8 V device.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Process, code
     - 0 C, 1.62 V
     - 0 C, 1.98 V
     - 70 C, 1.62 V
     - 70 C, 1.98 V
   * - tt, 6
     - yes, 2425.3 MHz, 24.1 dBc, 1.6201 V
     - yes, 2430.3 MHz, 25.3 dBc, 1.98009 V
     - yes, 2436.6 MHz, 24.7 dBc, 1.62005 V
     - yes, 2441.5 MHz, 25.8 dBc, 1.98003 V
   * - ss, 3
     - yes, 2413.1 MHz, 24.6 dBc, 1.62008 V
     - yes, 2418.4 MHz, 26.0 dBc, 1.98008 V
     - yes, 2424.0 MHz, 24.8 dBc, 1.62006 V
     - yes, 2429.3 MHz, 26.0 dBc, 1.98005 V
   * - ff, 10
     - yes, 2421.0 MHz, 22.4 dBc, 1.62014 V
     - yes, 2425.2 MHz, 23.3 dBc, 1.98013 V
     - yes, 2432.9 MHz, 23.7 dBc, 1.62003 V
     - yes, 2437.1 MHz, 24.8 dBc, 1.98 V

The part kept its code over supply and temperature. Its free run moved by
-8.2 to +8.2 MHz from the value at 1.8 V and 27 C (2433.5, 2421.1 and
2429.0 MHz), since the free run is read with the pair in class A at the
loop's current. The ff part's code 10 is the one that the tester's read of
divout picks at ff_hot, so this record also covers that code at the band
edges. hrr_worst is least at ff, 0 C and 1.62 V, 22.4 dBc. At 1.98 V the
worst 1.8 V device read 30 to 130 uV over 1.98 V at all but one extreme,
the microvolt excess of section 4.2.

6.4 Power-down in test mode
---------------------------

The pdtest bench locks the macro at 2442 MHz in test mode on the corner's
code, raises pd for 60 ns once while divout is high and once while it is
low, and lets it fall. At the end of power-down it reads every TSPC stage's
dynamic nodes, div2, convert_out and divout, and after pd falls the counter
counts divout over 12 tester-clock cycles, opened at least 150 ns after the
fall (`make crossings` on commit 2f86fe7). The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 22 30

   * - Corner
     - Code
     - divout low, nodes at their rails (hi, lo)
     - Count, hi and lo (36.63 expected)
     - LO locked again after pd falls (ns)
   * - tt
     - 6
     - 1, 1
     - 36, 37
     - 40.5
   * - ss_cold
     - 2
     - 1, 1
     - 37, 37
     - 66.3
   * - ff_hot
     - 10
     - 1, 1
     - 37, 36
     - 31.9

Every TSPC stage ends power-down with its first node at vss and its second
and state nodes at vdd, whichever phase pd met, so the count after a wake-up
is f_LO/16 within one. After a longer power-down the LO takes longer to lock
again (98 ns at tt and 140 ns at ss_cold after 250 ns of power-down, on the
schematic core), so the tester should open its window 200 ns or more after
pd falls. The prescaler's holds let go through en_late 55 to 77 ns after pd
falls. In steady test mode the TSPC stages' dynamic nodes pass the rails, and
their series devices see up to 2.07, 1.86 and 2.26 V at tt, ss_cold and
ff_hot, and in power-down each stage's second_mid rests below vss, up to
2.12 V across xsecond_eval at ff_hot. No sign-off row covers test mode's
device voltages yet, and both findings stay open (Design failures, section
38).

7. Mismatch
===========

The lock bench ran ten fixed mismatch seeds at ss_cold at 0 dBm in the CI
run of commit 4f29bb2, and the same seeds at -3 dBm in `make crossings` on
commit 2aacb89, each seed on the corner's code 3: the -3 dBm seeds ran on
code 3 only, not on the code that each seed's own counts give. Every seed
locked at both band edges at both powers. The spread over the seeds is given below, with
the figure of the same corner without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 0 dBm, ten seeds
     - 0 dBm, no mismatch
     - -3 dBm, ten seeds
   * - 2nd-harmonic rejection, limit 20 (dBc)
     - 60.4 to 74.5
     - 77.5
     - 61.4 to 77.2
   * - hrr_worst (dBc)
     - 23.3 to 26.2
     - 24.6
     - 22.4 to 25.5
   * - Drop on R1, range and mean (mV)
     - 11.73 to 17.15, 14.29
     - 14.67
     - 11.72 to 17.13, 14.28
   * - LO amplitude (mV)
     - 755 to 860
     - 824
     - 713 to 803
   * - Supply current (mA)
     - 6.04 to 6.89
     - 6.61
     - 6.02 to 6.85
   * - Lock time (ns)
     - 16.25 to 23.75
     - 18.75
     - 17.5 to 23.75
   * - LO at code 15, free running, reference off (mV)
     - 418 to 475
     - 457
     - 

The last row comes from the freerun bench in the same CI run, on which
every seed started at codes 0 and 15 (row mc_free_start), with 558 to
628 mV of LO at code 0. The drop on R1 spreads by 13.2 % per sigma at
both powers. R1's twenty strips vary far less than that, so the pair's current
spreads by about the same, which is the pair current loop's input offset
(Epilot architecture, section 11.4). The ten seeds at ff_hot, run once by
hand with `signoff sim` on a copy of commit 4f29bb2 at 0 dBm on that
corner's code 11, also locked at both band edges, with hrr_worst of 22.6
to 26.3 dBc.

The model's 200 fixed seeds at ss_cold (the stretch row lock_yield) print no
figure in CI, and `make yield` runs them. The table below comes from its run
on commit 2aacb89, in which every seed chose code 3 or 4 and locked at both
band edges, a yield of 200 of 200.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model, 200 seeds)
     - Least
     - Greatest
     - Mean
   * - Locking range (MHz)
     - 172.2
     - 350.4
     - 247.1
   * - Lower lock edge (MHz)
     - 2279.3
     - 2375.7
     - 2336.7
   * - Upper lock edge (MHz)
     - 2518.4
     - 2629.7
     - 2583.9
   * - Injection ratio rho
     - 0.426
     - 0.654
     - 0.540
   * - Pull (MHz)
     - -43.1
     - -23.1
     - -30.9

The narrowest margin in that run was 24.3 MHz below 2400 MHz and 34.4 MHz
above 2484 MHz.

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
The block runs are listed below.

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
no periodic noise analysis. The model's figures at tt and ss_cold from the
CI run of commit 4f29bb2 are given below.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt
     - ss_cold
   * - Code, free-running LO with the reference off (MHz)
     - 7, 2414.3
     - 3, 2431.7
   * - Q, H0 (ohm), reference off, locked gate bias
     - 8.47, 666
     - 8.72, 691
   * - Q, H0 (ohm), locked
     - 6.31, 496
     - 6.51, 516
   * - Tank swing free, locked (V peak differential)
     - 0.515, 0.372
     - 0.517, 0.376
   * - Gate drive V_i (V peak differential)
     - 1.266
     - 1.261
   * - vcm locked, reference off (V)
     - 0.453, 0.880
     - 0.537, 0.967
   * - I3 in circuit, isolated (uA)
     - 390, 391
     - 393, 388
   * - rho
     - 0.520
     - 0.539
   * - Pull (MHz)
     - -29.3
     - -30.7
   * - Locking range (MHz)
     - 238.3
     - 244.9
   * - Corner of (10) (MHz)
     - 66.9
     - 67.0
   * - Free-running phase noise at 1 MHz (dBc/Hz)
     - -113.9
     - -114.1
   * - Pre-generator's own phase noise (dBc/Hz)
     - -156.6
     - -156.7
   * - Close-in penalty over the reference (dB)
     - 9.60
     - 9.59
   * - Phase noise at 1 MHz, 2400 and 2484 MHz (dBc/Hz)
     - -130.40, -130.40
     - -130.39, -130.41

The model picks code 7 at tt against the transistors' 6, and code 3 at
ss_cold like them. Its pull is 18.3 and 11.7 MHz more negative than the
range bench's -11 and -19 MHz. Its range is 5.4 % wider than the
transistors' at tt, and at ss_cold 8.4 % wider than the range bench's
226 MHz, which reads up to 16 MHz short. With the 64 um pair on its
1.29 mA tail the model's tank swing is lower than with the earlier pair
(0.372 against 0.413 V locked at tt), so rho rises from 0.474 to 0.520.
At 1 MHz the phase noise is within 0.07 dB of the floor of
-140 + 9.54 dB, because the corner of (10) lies more than 60 MHz out.

9. Curves
=========

Each curve below is made by its own make target from runs outside CI. None
has been drawn again on the present design. The bank, spectrum and phase-noise
curves come from runs on commit fdb1bd6 and the lock range against reference
power from runs on commit a103264, both before the unit array and with the
earlier 24 um cross-coupled pair on its 1.5 mA tail.

.. figure:: conduction_angle.png

   Normalised third-harmonic drain current of the pair against conduction
   angle, tt (`make conduction`, pair of commit 9a6773b). The peak of 0.136
   lies at 98 degrees.

.. figure:: bank_code.png

   Free-running LO against bank code at each corner, extracted core
   (`make bank_png` on commit fdb1bd6).

.. figure:: lock_range_power.png

   Lock edges against reference power at tt, ss_cold and ff_hot, extracted
   core, by bisection of static runs at -3, -1.5, 0, +1.5 and +3 dBm, with
   the model's range at -3, 0 and +3 dBm (`make power_png` on commit
   a103264).

The range bench's edges from -3 to +3 dBm, and the model's range at -3, 0
and +3 dBm, are given below (`make power_png` on commit a103264, before the
unit array, extracted core without its poly contacts).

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

From -3 to +3 dBm the range grew from 184 to 298 MHz at tt, from 192 to
290 MHz at ss_cold and from 160 to 280 MHz at ff_hot. At -3 dBm every corner
spanned the band with at least 19 MHz to spare at each edge. The model's
range was 11.4 to 14.3 % short of the transistors' at -3 dBm, 1.4 to 7.4 %
short at 0 dBm, and between 5.0 % short and 5.2 % long at +3 dBm.

.. figure:: spectrum_2400.png

   Spectrum of lop - lon locked at 2400 MHz, tt, extracted core, over 100 ns
   with a Hann window (`make spectrum_png` on commit fdb1bd6).

.. figure:: phase_noise.png

   The model's phase noise against offset at both band edges, ss_cold,
   estimate from .noise (`make phase_noise_png` on commit fdb1bd6).

.. figure:: epilot_core_layout.png

   The drawn core with the resistor array under the pair (`make
   layout_png` on commit ac2c181's layout). It measures 20,531 um² by the
   sign-off's figure in the CI run of that commit.

10. Counter logic
=================

The counter's own testbench (rtl/tb) runs 19 checks against a behavioural
model: windows at 130, 152.6 and 180 MHz, a zero window, divout dead low and
dead high after a window that counted, saturation, back-to-back windows, a
start while done is high and starts during a window. A reset test runs 6
more checks and fails on any X or Z at count or done. In the CI run of
commit ac2c181 all 25 checks passed. The stock OpenROAD flow for sky130hd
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

The core's netlist that every macro bench simulates is Magic's extraction
with the fingers of each device merged and the licons of every generic poly
strip added by epilot/contacts.py, as the model's series parameter r. Magic's
generator draws 5 licons at each end of the 2 um strip, so each strip gains
2 rcp1/5, 58.1 ohm at typical. The same script adds the metal between the
sense points and the strips, 0.06 ohm in R1's path and 11 ohm in the
target's. After every extraction `python3 -m epilot.netlist` reads the ratio
of the pair's current to the unit back as 140. The core's own configuration
simulates Magic's extraction without the contacts.

The lock, range and whole benches pick the bank code as the tester does.
The range bench predicts each edge from the chosen code's free run, the pull
and the half range of 113 MHz, checks the bracket and bisects each edge to
8 MHz with static runs, reporting the locked end. The lock bench's mismatch
seeds hold their corner's code (tt 6, ss_cold 3, ff_hot 11) in place of the
search, and a nominal run at one of these corners fails if its own search
picks another code.

The stability bench takes the loop gain of both loops of the bias block by
Tian's method with the DC loops closed. The bias reference's loop is broken
at the gate stopper of xn_amp, and the pair current loop at the gate stopper
of xp_sense, closed through the drawn core, the coil and the transformer
with the reference off. Each loop's phase margin must be 45 degrees or more.
The startup bench ramps the bias block slowly and quickly, each time with a
DC stand-in of the pair, R1 and the target chain, and a third instance
slowly with pd high, then lets pd fall at 112 us. After the slow ramp the
bias block must draw more than 1 uA and hold more than 5 mV on R1, and the
fast ramp and the pd instance must come within 10 % of the slow one in both.
On the slow ramp the drop on R1 reached 12.33, 14.56 and 10.03 mV against
target drops of 12.27, 14.49 and 9.95 mV at tt, ss_cold and ff_hot, and the
pd instance drew 1.8, 0.09 and 278 nA while pd was high (CI run of commit
12d5ef3).

Five faults are planted, each a patch applied to a copy, and each must fail
its row:

- bias_startup ties the start-up device's gate to the wrong node (startup);
- model_target_mirror writes xp_target, the mirror device that feeds the
  core's target chain, with a length of 5 um for 0.5 um, which holds the
  pair at about a tenth of its current (the model's phase noise);
- counter_stale_count clears the count on a divout edge (counter bench);
- layout_bank_gate wires the gates of the bit-1 bank switches to the bit-2
  gate line in the layout script (LVS, in the core's configuration);
- buffer_divider_on ties the gate of the buffer's divider switch to vss in
  place of pd, which leaves its 15 uA on in power-down (the row idd_pd at
  tt). In the CI run of commit 12d5ef3 it read 15.2 uA against the 1 uA
  limit and was caught, with the other three of the macro's configuration.

With model_target_mirror in place the model read -115.29 dBc/Hz at 1 MHz at
ss_cold against the -128 dBc/Hz limit, and the fault was caught (CI run of
commit ac2c181). In the CI run of commit 4f29bb2 the faults were caught 4
of 4 in the macro's configuration and 1 of 1 in the core's.

The model's 200 mismatch seeds print no figure in CI (the entry model_seeds
of signoff/epilot.toml), so the stretch row lock_yield is noted as not
measured there, and `make yield` runs them. The powerdown bench runs its
wake-up only at the corners in wake_corners, ss_cold in CI. In the CI run
of commit 4f29bb2, in a clean clone on an otherwise idle machine with 8
cores, both configurations ended SIGNOFF PASS with every planted fault
caught. The CPU time of each command bench, summed from the cpu_s figure of
its runs, is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Bench
     - Runs
     - CPU-minutes
   * - lock
     - 3 corners, 10 seeds on the corner's code, -3 dBm at ss_cold, +3 dBm
       at tt and ff_hot
     - 54.3
   * - range
     - 3 corners, edges bisected to 8 MHz
     - 28.1
   * - whole
     - 3 corners
     - 19.9
   * - freerun
     - 3 corners and 10 seeds at ss_cold, reads to 230 ns
     - 27.0
   * - powerdown
     - 3 corners, the wake-up at ss_cold
     - 5.0
   * - model
     - 2 corners, 200 seeds that print no figure
     - 0.4
   * - flow
     - once
     - 4.0
   * - counter
     - once
     - under 0.1

That is 138.7 CPU-minutes of command benches. The whole run, with the
builds, the plain decks, the core's configuration and the faults, took
147.5 CPU-minutes of user and system time (8,734 and 114 s) and 1,315 s of
wall time, within the 150 CPU-minutes set for CI but by 2.5 only, so
commit 2aacb89 reads the start-up over 150 to 200 ns in place of 150 to
230 ns, 13 % less simulated time in the freerun bench with the same figures
to four digits at tt and ss_cold. The cpu_s sums leave out the model's
own process and the sign-off's own work, which the user and system time
include.
