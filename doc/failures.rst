.. ----------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===============
Design failures
===============

Each note gives what failed, where it was seen, the cause and the fix. The
scratch runs named here are single-corner runs of the core at typical with
an ideal gate bias and tail reference standing in for the bias block.

1. Core did not lock at the band edges
======================================

The first core (pair of 100 um, oscillator tail of 1.5 mA, gate bias 0.5 V)
locked at 2442 MHz but not at 2400 or 2484 MHz with the code nearest the band
centre. The pair's third-harmonic drain current was 0.23 mA per device, against
about 0.95 mA of fundamental from the cross-coupled pair, so the injection
ratio was near 0.24. The pair was widened to 200 um and the tail was cut to
1.25 mA.

2. First-harmonic rejection at 21 dBc
=====================================

With a 160 um pair biased at 0.62 V (a conduction angle near 135 degrees) the
lock bench read hrr1 of 20.9 dBc at 2484 MHz, against a limit of 20 dBc. The
pair's fundamental drain current was 3.3 times its third harmonic and flows
into the tank's 29 ohm at the reference frequency. The gate bias was lowered to
0.50 V (110 degrees) with the pair widened to 200 um, which cut the fundamental
to 2.5 times the third harmonic and gave 22.7 dBc with a stand-in buffer. With
the final buffer and 0.476 V of bias (note 6) the worst is 26.4 dBc.

3. Lock range far wider on the low side
========================================

At a gate bias of 0.5 V with a 1.0 mA tail the locked band ran from 2270 to
about 2500 MHz with the free-running frequency at 2492 MHz. The injection ratio
was close to one, where the range grows steeply with the bias and the pull is
large. A change of 50 mV in the gate bias moved the lower edge by more than
60 MHz. In the scratch runs a 1.25 mA tail with 0.45 V of gate bias gave about
160 MHz of range with 48 MHz of pull. The integrated macro keeps the 1.5 mA
tail of the bias block and sets the gate bias by the length of xr_offset in
epilot_bias (note 6).

4. Range bench ran off its bracket
==================================

Adler's relation fitted to the phases of the runs at 2400, 2442 and 2484 MHz
put the lower edge at 2382 MHz, while the part still locked at 2294 MHz. Under
strong injection the phase no longer follows the relation near the edges, so a
fixed bracket of 8 MHz either side failed. The bracket is now checked first and
stepped outward or inward, with a step that doubles each time, before the
bisection starts.

5. Bank missed the slow corner
==============================

With the bias and buffer blocks in place, the lock bench at ss_cold found code
0 free-running at 2417 MHz, below the 2492 MHz that the code search aims at, so
the part locked at 2400 MHz but slipped at 2484 MHz and the whole bench failed.
The high capacitor corner and the slow transistors add about 6 % to the tank
capacitance. The fixed tank capacitor was cut from 0.65 to 0.58 pF and every
bank bit was enlarged by 14 %, which put code 0 at 2528 MHz at ss_cold and code
15 at 2395 MHz at ff_hot. The average step at ff_hot is now 29 MHz, over the
26 MHz budget, which the lock range absorbs.

6. Lower lock edge marginal at the slow corner
==============================================

With 0.45 V of gate bias at typical (0.505 V at ss_cold) the range bench at
ss_cold found the lower edge at 2393.5 MHz with the tester's code, 6.5 MHz
from the band edge. The injection ratio at the slow corner was too low for the
pull and the bank step together. xr_offset was shortened from 1115 to 975 um,
which raises the gate bias to 0.476 V at typical, 0.537 V at ss_cold and
0.378 V at ff_hot.

7. Benches over their CPU budget
================================

In the whole sign-off of commit 41a862d on 8 busy cores, the lock bench took
about 5.2 minutes a corner (budget 2.5), the range bench 22.5 minutes (budget
12) and the whole bench 5 minutes (budget 4), about 153 CPU-minutes in all
against 132 planned. Each run loads the models again (about 8 s), a 250 ns
locked run of the whole macro at a 5 ps step takes about 70 s, and the range
bench needs 23 runs because the edges lie 20 to 60 MHz outside Adler's
prediction. A 10 ps step halved the time but moved the free-running frequency
by 8.6 MHz, so it was not taken. The fix is described in note 8.

8. Benches shortened in simulated time
======================================

The fix for note 7 budgets every run in simulated nanoseconds. Runs of the
macro at typical showed that the tank starts within 5 ns of its kick and
holds its frequency to 0.1 MHz from 12 ns on, and that a locked run at either
band edge settles its phase within 15 ns. A free-running read is therefore 30
ns long (100 ns before), a locked run 150 ns with its 100 ns lock window from
50 ns (250 ns before), and the whole bench 320 ns (440 ns before). The code
search interpolates in 1/f^2 between the codes it has read, as a tank's
frequency follows, and needs four reads where bisection needed six. The range
bench no longer fits Adler's relation to three band runs, whose edges lay 20
to 60 MHz off. It predicts each edge from the free-running frequency, the
pull and a typical half range, and checks and bisects the bracket as before.
At typical on the schematic the range bench read 186 MHz against 190.3 MHz
with the longer runs, because the upper edge probe at 2525.4 MHz drifted 5.2
degrees in its window.

9. Extracted core six times slower
==================================

Magic extracts a device per gate finger, so the core grew from 13 transistors
to 178. A 30 ns free-running read of the macro took 58 CPU-seconds with that
netlist, against 8 with the schematic core. Fingers that share model, length,
gate, bulk and channel nets are now merged into one instance by
layout/merge_fingers.py, with widths, junction areas and perimeters summed,
and every extracted capacitor is kept. The same read then took 9 CPU-seconds
and the free-running frequencies agreed within 0.7 MHz at eight corners and
crossings.

10. Extracted tank capacitance three times its budget
=====================================================

The first drawn core added 119.8 fF to tankp and 126.4 fF to tankn, against a
budget of 40 fF per node. About 59 fF per node is Magic's metal4 to metal3
overlap rule applied under the MIM top plates, where the plate shields it,
and the rest is finger coupling in the two pairs and the tank trunks. With it
code 0 of the macro fell to 2421 MHz at ss_cold, below the 2487 MHz that the
code search aims at. The fixed tank capacitor was cut from 0.58 to 0.49 pF
and split into two antiparallel halves, which also evens out 7 fF of bottom
plate capacitance between the tank nodes. The code search's interpolated
choice then falls at 2.4 (ss_cold), 2.9 (ff with high resistors and
capacitors), 6.7 (tt), 12.1 (ss with low resistors and capacitors) and 12.2
(ff_hot), from free-running reads of codes 0 and 15 of the macro with the
extracted core.

11. Hand runs read the LO low
=============================

A bench run by hand through ``python3 -m epilot.benches NAME --corner`` wrote
no .spiceinit with ngbehavior=hsa, and its LO read 3 to 8 MHz below the
sign-off's. The hand-run path is removed. The bench scripts now refuse to run
outside ``signoff sim``, which supplies the models, the corner and the
.spiceinit.

12. LO amplitude short at high poly resistance
==============================================

The lock bench read 512 mV at ff, 1.98 V, 70 C with high resistors and
capacitors on the schematic, 553 mV there with the extracted core and 568 mV
at ff, 1.62 V, 70 C. The buffer did not limit, so its output followed the
tank, whose swing is smallest at high poly resistance where every bias
current is low. Its 267 ohm loads with about 250 fF on each output also put
the pole at 3.0 GHz. The loads are now 206 ohm (pole at 3.9 GHz), the tail
4.7 mA and the pair 40 um. The lowest of nine corners and crossings then read
680 mV (runs of the lock bench by hand with the extracted core).

13. Divider bias mirror over its rating
=======================================

With the divider off, xbias_mirror in epilot_cmldiv reached 2.003 V at ff,
1.98 V, 0 C. Its drain (clock_bias) rests at vdd and its gate at vss, and the
LO's common mode reached clock_bias through the 20 kohm clock bias resistors.
A 1 pF capacitor from clock_bias to vss brings it to 1.981 V.

14. Bank switch gates at the supply
===================================

An on bank switch reached 1.997 to 2.007 V at ff, 1.98 V. Its gate was the
bit pin at vdd, while its drain swings about 15 mV below ground as it carries
the bank's share of the tank current. Each bit's gates are now fed from the
pin through a divider of 4.9 kohm and 150 kohm, at 0.968 of the pin, drawn in
the core below the bit buses. On the schematic at ff_hot this gave 1.935 V on
the switches with no change of code, amplitude or rejection at ss_cold.

15. Lock lost with 1 dB less reference
======================================

At -1 dBm the slow corner lost 2400 MHz with the extracted core, and on the
schematic typical also lost 2484 MHz. The pair's third harmonic fell 3.2 to
3.6 dB for each dB of drive, and the slow corner's code left its free run
15 MHz above the aim. vcm was raised 22 mV (xr_offset of 850 um), which gives
2.8 to 3.1 dB per dB. Every corner then locked at both band edges at -1 and
+1 dBm in runs of the lock bench by hand. The third harmonic still varies 1.5
times from ss_cold to ff at 0 C because vcm falls 1.4 mV/K, and ff at 1.98 V
and 0 C keeps the least first-harmonic rejection (20.9 dBc).

16. Benches still over their CPU budget
=======================================

In the CI run of commit b4a33ed the command benches took 86 CPU-minutes with
the extracted core (lock 38.0, range 35.9, whole 12.1), against about 70
planned for all benches of the macro. A locked run of 150 ns costs about 60
CPU-seconds with the extracted core, against 35 with the schematic core, and
the range bench needs 10 to 12 of them a corner for its two brackets and
bisections to 2 MHz. `make check` took 993 s on 8 cores, inside its 30-minute
aim. The item stays on the pending list.

17. Model's locking range half the transistors'
===============================================

The first cut of the model took Q and H0 from the tank with the reference
off and read I3 with the tank forced at its free-running swing. At typical it
gave 152 MHz against the 296 MHz of the range bench, 49 % short of the
transistors. The admittance that the driven pair adds to the tank has a real
part of 0.59 mS, against 1.47 mS of the tank itself, so the locked tank has a
lower H0 and Q and a smaller swing. With the pair's load in the tank (H0 from
682 to 492 ohm, Q from 8.6 to 6.2), the range was 229 MHz, 23 % short. The
pair was then forced at the locked swing of 0.40 V instead of the free run's
0.60 V, which raises I3 from 411 to 426 uA, and the range became 242 MHz,
18 % short and inside the 20 % of the agreement goal. The rest is the
amplitude's fall towards the lock edges, which (6) with a fixed V_o does not
hold (model runs at typical by `signoff sim ... model --corner tt`, before
this note's commit).

18. Model's pull moved with the tank's phase
============================================

With the tank forced at one phase against the reference, the pull read from
the added susceptance was 49 MHz. Forced 90 degrees later it was 10 MHz. The
driven pair carries a parametric term at twice the LO, so the susceptance
that it adds depends on the tank's phase. The model now averages two phases
90 degrees apart, which cancels that term, and reads 31.8 MHz at typical
against the 28 MHz of the range bench. A window of one reference period
also moved the pull by 10 MHz, because the transformer's ringing leaks into
it, so the forced runs are read over two periods after two periods of
settling.

19. DC sweeps 30 times slower under the sign-off's ngspice mode
===============================================================

In the HSPICE-compatible mode that the sign-off sets, each point of a DC
sweep of the model's circuit needed dynamic gmin stepping, about 36 ms a
point against about 1 ms without it. The self-biased bias block is the
cause, since a sweep with its outputs held from sources needed none. The
model bench now holds vcm, nb_osc and nb_buf at their operating point for
the DC sweeps, the AC runs and .noise, with the block's supply opened, and
releases them for the forced transients.

20. Counter opened a window on reset
====================================

The first counter held its clear register high in reset, and the cycle after
release then opened a window with no start. A start in that window was
ignored, and done rose on its own. The counter bench's first_window and the
reset test's released_running and released_dead checks failed. A separate
register now opens the window, and reset clears it.

21. Lock and rejection followed the reference power
===================================================

With a fixed gate bias the pair conducted near 100 degrees, where its peak
current and its third harmonic grow about five times for 3 dB of drive. On
the extracted core at typical the lock range was 64 MHz at -3 dBm and no
band edge locked there at any corner, while hrr1 fell to 16.6 dBc at +3 dBm
and the supply current rose to 9.53 mA. V(cs), the drop on R1, read 5, 15
and 40 mV at -3, 0 and +3 dBm (schematic core, typical). A loop in the bias
block now holds V(cs) to a target drawn from the reference core, so the
pair's average current is held and vcm falls as the reference grows. The
loop was first tried as an ideal integrator in a scratch copy of the bias
block on the schematic core. Over -3 to +3 dBm at the three corners it held
V(cs) within 6 mV and the supply current between 6.8 and 7.7 mA. It
settled too slowly for the 2400 MHz runs to pass the lock rule, which note
22 takes up for the transistor loop.

22. The first pair current loop settled too slowly
==================================================

The first transistor loop had a unity-gain frequency of 7.5 to 9 MHz with
60 to 64 degrees of phase margin. vcm starts from its value with the
reference off, about 0.4 V above its locked value, and at typical it was
still 33 mV away at 41 ns. The phase of the 2400 MHz run then moved 12
degrees over the lock window, which the lock rule reads as unlocked,
although the phase settled by 90 ns. The input pair was widened to 40 um
(gm/ID 17), the second stage given 50 uA and a short driver, and the
Miller capacitor cut to 0.12 pF with a 3 kohm nulling resistor. The loop
now crosses unity at 18 to 21 MHz with 56 to 62 degrees, and vcm settles
within the first 40 ns.

23. The tester's pull changed sign
==================================

With the reference off the loop still holds the pair's average current, so
the pair sits in class A at a vcm of 0.8 to 1 V. Its capacitance then lowers
the free-running frequency by about 60 MHz against the pair at its locked
bias. With the old pull of +29 MHz the tester picked codes 4, 0 and 10 at
tt, ss_cold and ff_hot, ss_cold at the end of the bank, and 2400 MHz fell
outside the range. The model, which read the free-running frequency with the
pair at its locked bias, showed the same shift once it read the tanks with
the reference off: a pull of -28 to -35 MHz. The tester's pull is now
-32 MHz, and the model picks its code from the tanks with the reference off
and takes Q, H0 and the range from the tanks at the locked bias.

24. The model's forced runs started from the wrong gate bias
============================================================

Every forced run of the model starts from an operating point with the
reference off, where the loop holds vcm near 0.9 V. Four reference periods
are far too short for the loop to settle, so the pair would have been
driven from its class A bias. The model bench now runs the core with the
reference on and the tank forced for 60 ns, reads vcm over the last two
periods and holds it there for every run that follows.

25. The bank could not keep two steps for both extraction cases
===============================================================

Magic counts each MIM capacitor's metal 4 plate as overlapping metal 3, so
the core's extraction holds about 51 fF per tank node that silicon should
not have. The tester's code then lay between 2.3 (ss_cold) and 12.2
(ff_hot) on Magic's extraction and between 3.5 and 14.6 with that excess
removed (`make headroom`, continuous codes from the code search's end
readings). That spread of 12.3 codes can't be held within codes 2 to 13 by
centring alone. Each bit's capacitor and switch were made 1.2 times larger,
and the fixed capacitor was trimmed from 0.244 to 0.233 pF a half to
centre the bank on the two cases.

26. hrr1 short of its target at -3 dBm at ff_hot
================================================

With the loop's target at 1.16 mA every corner locked at both band edges
from -3 to +3 dBm, but hrr_worst at ff_hot and -3 dBm read 22.8 dBc against
the 23 dBc target (lock bench on the extracted core, -3, 0 and +3 dBm at the
three corners). At -3 dBm the pair conducts over a wider angle, so its
fundamental is a larger share of its current. The model's range at -3 dBm
was 148 to 177 MHz, at least 32 MHz beyond either band edge, so the target
was cut by 7 % to 1.08 mA, for about 0.6 dB more hrr1 at every power.

27. Thin-oxide devices a fraction of a mV over 1.98 V
=====================================================

The row vstress holds every 1.8 V device to 1.98 V at ff_hot, where the
supply is 1.98 V. The lock bench read 1.98085 V. Every device over 1.98 V
spanned the rails with one terminal on a node held at a rail while the
prescaler is off, and that node carried ripple coupled from the LO:
clock_bias of the CML divider, 0.85 mV above vdd through its 8 kohm, nb_div,
0.5 mV below vss through a 1 um clamp, convert_out, 0.21 mV, and div_off,
0.03 mV. Three attempts followed (lock bench at ff_hot and 0 dBm):

- clock_bias rests 31 to 35 mV below vdd through a 4 uA pull-down while the
  divider is off, nb_div gets 0.5 pF and a 4 um clamp, the convert_out hold
  device is 4 um wide and the enable inverter 3 um: 1.98008 V;
- the nb_div clamp 16 um with 2 pF and the convert_out hold 24 um wide:
  1.98002 V, with nb_div 20 uV below vss;
- the CML tails' gates fed from nb_div through 10 kohm with their own
  0.5 pF, which keeps their coupling off nb_div, and the nb_div clamp and
  capacitor back to 4 um and 0.5 pF: 1.98 V as printed, the worst device
  4.6 uV over, on convert_out.

The third stands. Its margin is below the printed resolution of the
figure, so a larger LO at ff_hot could show it again. The held-code run of
`make crossings` on commit fdb1bd6 read 1.98011 V at ff, 0 C and 1.98 V, a
crossing and not a row. The device is xp_switch, the divider tail's switch
in the bias block, between nb_div and its source div_src, which the mirror
pulls towards vdd while the prescaler is off. It was found and left, since
the row holds at its corners.

28. Model seeds three times slower with the loop
================================================

With the pair current loop in the bias block, a model seed took 21 to 30
CPU-seconds against 6.4, and the 200 seeds 73.9 CPU-minutes in the CI run
of commit fdb1bd6. Timing each step of one seed under the sign-off's
start-up file put 10 to 19 s in the DC sweeps, against 0.2 s without it. The
bias block is turned off for those sweeps with its outputs held, and with its
supply left open the loop's nodes floated, which brought back the gmin
stepping of note 19. Grounding the block's supply while it is held cut the
sweeps to 1 s and a seed to 7.8 s. The settle run was also cut from 80 to
60 ns at a 20 ps step. The model's range and pull moved by less than 0.5 %
(model at tt and ss_cold, before and after).

29. Records stopped on a missed row, and stale fault patches
============================================================

`make crossings` stopped after its power points, because `signoff sim`
exits 1 when a row misses (vstress at 1.98 V on commit 0f39055), so the
held-code step never ran. The record's sims now carry on through a miss.
The held-code procedure then refused its own search, which held two lock
runs at a corner, since rows with a reference-power condition add runs. It
now pins the search and the extremes to 0 dBm, and it takes exit code 1 as
a missed row, reported in its figures, while any other failure or a missing
figure still stops it. The planted bias faults' patches kept context lines
that the pair current loop had changed (the old "Pair gate bias" heading),
so they applied only with fuzz. Both were regenerated for the same slips and
now apply exactly.

30. R1's contacts set the pair's current in silicon
===================================================

The pair current loop holds the pair's average current at u times the
target resistor over R1. Both were generic poly, whose kit model is a bare
sheet resistance, while the kit's resistance of one licon on poly (rcp1) is
61, 145 and 214 ohm at the low, typical and high resistor corners. R1 was
0.29 square (w 10, l 2.9) with 29 licons at each end, so its contacts added
4.2 to 14.8 ohm to a body of 12.7 to 15.5 ohm, while the 43-square target
gained 2 to 7 %. Neither the simulation nor Magic's capacitance-only
extraction saw it. Run with the contacts added as resistors on commit
627a012, the typical range fell from 248 to 110 MHz and 2484 MHz was lost at
0 dBm (Epilot architecture, section 11.5). R1 and the target are now drawn
from one strip (w 2, l 8) in one array in the core, R1 as 20 strips in
parallel and the target as 7 in series with a dummy at each end, so the
pair carries u x 140 whatever the sheet, the width bias and the contacts do.
The strip is 8 um long because a strip's contact share is 2.08/L at
typical whatever its width. epilot/contacts.py adds each strip's licons to
the netlist that CI simulates, with the metal between the sense points and
the strips, and R1 with its contacts is 14.7 ohm at the high resistor
corner.

31. The first array failed DRC
==============================

The first draw of the array put its dummies as plain poly strips beside the
resistors, which breaks the 0.48 um spacing of a poly resistor to other poly
(poly.9), and it stacked the cs sense line's vias onto the pair riser's,
which merged two via 2 arrays (via2.1a, via2.2). The cs plate also came
within 0.2 um of the pair ring's ground band, under the 0.28 um that wide
metal 2 needs. The dummies are now resistor strips with both ends on vss,
listed in the schematic, the sense line's vias stop below the riser's, and
the plate ends 0.4 um from the band.

32. The pull and the codes moved with the array
===============================================

With the array in the core, the range bench at typical read 226 MHz (2329.9
to 2555.9 MHz) against 248 MHz before, and a pull of -19 MHz against the
-26 MHz that the tester aimed with, so the lock range sat 72 MHz above
2484 MHz and 70 MHz below 2400 MHz. The startup bench holds the drop on R1
to 12.33 mV against a target of 12.27 mV at typical, so the loop's offset
is 0.07 mV and the pair carries 1.00 mA. What narrowed the range was not
isolated. The tester's pull and the range bench's half range were set again
from that run (-19 and 113 MHz), which moves the code at ss_cold from 3 to
2.

33. CI over its CPU budget, and the levers tried
================================================

Three clean-clone CI runs of commit a103264's design took 136.3 to 156.2
CPU-minutes, against the 150 that a 2-core machine allows within CI's 120
minutes. Each lever was measured with `signoff sim` on the design of commit
627a012 before it was adopted. The model's 200 mismatch seeds, which serve
only the stretch row lock_yield, now print no figure in CI and run in
`make yield` (31.6 CPU-minutes in CI before, about 2 after). The lock
bench's mismatch seeds hold their corner's code in place of the tester's
search (32.4 to 24.2 CPU-minutes for ten seeds). The range bench bisects
each edge to 8 MHz in place of 2 MHz (38.2 to 25.9 CPU-minutes for three
corners). A time step of 6.25 or 7.5 ps in place of 5 ps was tried and
dropped: the locked phase moved by 0.6 and 1.3 degrees against the 0.5
allowed, and the range bench's upper edge at tt fell by one whole
bisection step, because a probe that read a drift of 4.94 degrees at 5 ps
read 5.23 and 5.56 degrees. A reltol of 2e-3 changed the Newton iterations
of a locked run by 0.04 %, since the step and not the tolerance sets the
timepoints, and was not adopted. KLU had been measured before and was no
faster. The two clean-clone CI runs that followed took 94.1 and 109.3
CPU-minutes (README, section 8.1).

34. The core's configuration named a netlist before it was built
================================================================

The core's own sign-off was pointed at the netlist with the poly contacts,
which `make extracted` writes after `signoff extract` has extracted the core
through that same configuration. It passed in the work tree, where the file
was left from an earlier build, and the clean-clone CI run of commit
7325a49 stopped at the extraction, since signoff refuses a configuration
that names a file that does not exist. The core's configuration again
simulates Magic's extraction as it is, and the README says that its bank
span row runs without the contacts.

35. A few microvolts over 1.98 V above +2 dBm at ff_hot
=======================================================

The lock bench from -6 to +6 dBm (README, section 5.3) read 1.98001 V on
the worst 1.8 V device at ff_hot at +2, +3 and +4 dBm, where the supply is
itself 1.98 V. The devices are those whose gate sits at one rail while a
node held at the other rail by a switch (nb_div under xn_clamp, the
prescaler's convert_out) carries 5 to 10 uV of LO ripple past it. The
repairs of note 27 keep it below the printed resolution at 0 dBm, where the
row vstress is judged, and this excess was recorded rather than mended. At
+5 dBm the pair current loop runs out of range at ff_hot and xp_load passes
1.98 V by 4.4 mV, which bounds the reference at +4 dBm for any part run at
ff_hot.

36. The power-down keeper had no model at the slow corner
=========================================================

The first keeper of the pair's source node, an nfet_01v8 of 0.42 by 20 um,
stopped the power-down run at ss_cold before its first time step: the kit's
bin for that size gives a negative pclm at the ss corner, which BSIM4
rejects. It ran at tt and ff_hot. The keeper is now 0.42 by 8 um, whose bin
is valid at every corner, and at +3 dBm it still holds the node within
0.26 V of cs.

37. Prescaler nodes lifted over vdd when pd fell in test mode
=============================================================

The test-mode power-down bench on the schematic core found convert_out at
2.045, 1.851 and 2.203 V at tt, ss_cold and ff_hot 0.6 to 0.8 ns after pd
fell with div_en high, and over vdd by more than 10 mV for about 30 ns. en
rose at once while the divider's tail was still off, and the gate charge of
the 24 um hold lifted the floating convert_out until the tail restarted.
The TSPC states rose 28 to 31 mV the same way, to 2.011 V at ff_hot. A
half-width dummy on the inverse of en still left 2.008 V at ff_hot for
about 0.3 ns, and a slower edge of en alone 2.039 V.

The holds of the prescaler now take en_late, which follows en through 160
kohm and 0.5 pF, a time constant of 90 ns, as en rises, so they let go
slowly and after the tail has restarted. As en falls, a diode-connected NMOS
pulls en_late to about 1 V within 3 ns, and every held node is back at its
rail within 10 ns (35 ns at ss_cold). Over the 150 ns after pd falls,
convert_out now peaks at 1.80017, 1.62296 and 1.98007 V (pdtest bench at
codes 9, 5 and 14), and the divider starts 55 to 77 ns after pd falls, in
place of 38 to 65 ns. A slow release still lifts a held node by the hold's
gate current times its on-resistance, which leaves convert_out and the TSPC
states up to 0.2 mV over vdd at ff_hot until the divider's clock reaches
them. As pd falls, the bias block's own edges still take div_off to 2.04 V
and en to -34 mV for a few tens of ps at ff_hot (-27 mV before, when en also
carried the holds' gates), and the TSPC stages' clocking is unchanged.

38. The TSPC stages pass 1.98 V in test mode and float in power-down (open)
===========================================================================

The pdtest bench prints the highest voltage between any two terminals of
every prescaler device in steady test mode, which no sign-off row covers,
since the lock bench runs with div_en low. On commit 2f86fe7 it read 2.263 V
at ff_hot, on the gate and drain of xtspc8's xsecond_eval, and 1.86 V at
ss_cold. The TSPC stages' dynamic first and second nodes are lifted over
vdd, and below vss, by their clock's edges through the series devices'
gate-drain capacitance while they float. The stage predates the power-down
work and was never run with its terminal voltages printed. It stays open
in signoff/pending until the prescaler is redrawn, where a stage whose
dynamic nodes are held within the rails is owed, with a row on the test
mode's device voltages.

The same runs on the schematic core (commit 319f57c) found two more things
that no row judges. Each TSPC stage's second_mid, between the two series
NMOS of its second node, is left by the stopped clock at -0.13 to -0.29 V
in power-down with div_en high, held only by leakage, which puts up to
2.118 V across xsecond_eval at ff_hot for as long as pd is high. The issue
asked that nothing float in power-down, and this node does. And the bias
block's enable logic overshoots for about 0.3 ns when pd falls in 0.1 ns
from the bench's ideal source, with div_off at 2.04 V, en at -34 mV and
2.07 V across xn_en at ff_hot. Tried in scratch decks only, 5 or 10 fF on
each dynamic node brings tt within 1.98 V but not ff_hot. Static
flip-flops for the divide-by-4 and divide-by-8 stages would remove the
floating nodes, second_mid included, and a pull-down on second_mid gated by
the inverse of en would define it in power-down. Neither was built.

39. The oscillator did not start at the high bank codes when hot
================================================================

At code 15 every bank switch is on, the coil's Q is at its lowest near
2.05 GHz, and the pre-generator pair, in class A with the reference off,
loads the tank through its gate-drain capacitance. An AC probe of the
differential conductance across the tank at resonance, in test mode with
the reference off (scratch decks on the extracted core), put that loss at
2.7 to 2.9 mS without the cross-coupled pair. The pair of 24 um on 1.5 mA
left a net gain of only 0.04 mS at ss, 1.62 V, 70 C, and a net loss of
0.21 mS with the ss corner's high R and C there and of 0.13 mS at ff with
high R and C, 1.98 V, 70 C, against a spread of about 0.07 mS per sigma
over the mismatch seeds. The benches' free-running reads, from 12 to 30 ns
at lop and lon and 25 to 60 ns at divout after a 0.3 ns kick, read the
dead tank's ring-down, so neither CI nor the crossings record saw it. The
freerun bench, which reads divout from 150 to 230 ns and asks for a settled
amplitude, failed seed 6 of 10 at ss_cold (its LO at code 15 falling from
95 to 90 mV), and at the two hot crossings with high R and C code 15 gave
0.44 and 0.41 mV.

A wider pair on the same tail current starts, but its fundamental current,
the oscillator's I_osc, rises as it switches more fully at the locked
swing, so the injection ratio and the lock range fall. The attempts, each
on a copy of the core with `signoff sim` of the freerun, lock and range
benches (ranges bisected to 8 MHz, against 218, 210 and 210 MHz at tt,
ss_cold and ff_hot before):

- 48 um (16 fingers of 3 um) on 1.5 mA, gm/ID 11.8. Net gain at code 15:
  1.38 mS at tt, 1.05 at ss, 1.62 V, 70 C, and 0.66 and 0.57 mS at the two
  hot crossings with high R and C (AC probe). Every corner and seed
  started, but the range fell to 170, 178 and 138 MHz, and three of ten
  seeds at ff_hot on code 10 did not lock at 2400 MHz at 0 dBm.
- 40 um on 1.5 mA: the ten seeds at ff with high R and C, 1.98 V, 70 C
  started with 230 to 325 mV of LO at code 15, but the range was 186 MHz at
  tt and ss_cold and 138 MHz at ff_hot.
- 48 um on 1.29 mA (12 units of the bias block's u in place of 14): the
  range came back, 242, 242 and 218 MHz, but one of the ten seeds at ff with
  high R and C did not start at code 15.
- 64 um (16 fingers of 4 um) on 1.29 mA, gm/ID 13.4, so gm about that of
  48 um on 1.5 mA at a lower I_osc: the ten seeds at ff with high R and C
  started with 231 to 303 mV of LO at code 15, and the range read 226 MHz
  at tt and 202 MHz at ff_hot.

The last was adopted, with each fixed half trimmed from 0.233 to 0.210 pF
for the pair's added capacitance. A larger tail alone was not run, as it
raises I_osc and the supply current. In the CI run of commit 4f29bb2 every
corner and the ten seeds at ss_cold start at codes 0 and 15, with 418 to
471 mV of LO at code 15; the range reads 226, 226 and 202 MHz and the ten
seeds at ff_hot, run by hand on a copy of that tree, lock at both edges.
The lock bench's codes moved from 2 to 3 at ss_cold and from 10 to 11 at
ff_hot. The lower tail costs the tank swing: hrr_worst falls by 0.5 to
1.2 dB at the corners, and at the crossing ss with low R and C, 1.62 V,
0 C, it reads 19.7 dBc against 21.2 dBc before, under the 20 dBc that the
hrr row sets at the corners (`make crossings` on commit 2aacb89). That
crossing stays listed in signoff/pending.
