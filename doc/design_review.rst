.. ----------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the plan review
==============================

The plan was reviewed by hand calculation before any circuit existed. Each
finding below gives the failing case, its severity, the fix and the test or
run that covers it. Where the part is not yet built, the fix is stated and the
part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Pre-generator drains at vdd plus the tank swing while the gates go below
       ground, 2.3 to 3.0 V across 1.8 V devices. Off bank switches held at vdd
       see about 2.2 V.
     - serious
     - M1/M2 are nfet_g5v0d10v5. Off bank switches are biased at vdd/2
       through 65 kohm poly resistors.
     - vstress_v and vstress5_v of the lock bench, every corner.
   * - 2
     - A constant-gm tail rises by 1.3 to 1.6 at ff_hot while the pair's third
       harmonic falls, so K and the range collapse. At ss_cold the buffer
       starves.
     - serious
     - The oscillator tail follows a replica of the pair device. The buffer
       current is a fixed voltage over a poly resistor matched to its load.
     - range rows at every corner; vout at ss_cold. The model's rho is not
       built yet.
   * - 3
     - R1 of 55 to 90 ohm degenerates the third harmonic by a third to a half.
     - moderate
     - R1 is 14 ohm of res_generic_po. The conduction-angle sweep runs with R1
       in place.
     - ``make conduction``; mc_hrr2.
   * - 4
     - Zero crossings move with a -20 dBc 1st harmonic, so a locked part reads
       unlocked. A dead tank shows a forced tone that reads locked.
     - serious
     - Phase is the 3·f_ref DFT over each whole reference period. Lock also
       needs the same code to oscillate with the reference off. An edge search
       whose edge lands on its bracket fails.
     - Known-answer tests of the lock rule and of the edge search.
   * - 5
     - At 814 MHz a count alone passes an unlocked part, and the whole bench
       needed a counter that did not exist.
     - moderate
     - test_ok also needs the LO to pass the lock rule. The counter itself
       counts divout in the whole bench, inside the ngspice run through
       d_cosim with Icarus.
     - main_typ, main; dead-injection, unlocked and wrong-count cases of the
       whole-bench verdict tests.
   * - 6
     - cap_mim_m3_1 moves by 13 to 17 %, so a 12 % bank can miss the target
       at ss_cold and ff_hot.
     - moderate
     - The bank spans about 15 % of frequency at typical with 20 to 26 MHz
       steps. The code search refuses a bank whose span is under 250 MHz.
     - code and f_free_mhz of the lock bench, pull_mhz of the range bench,
       every corner.
   * - 7
     - The benches alone came to 145 CPU-minutes against a cap of 150.
     - serious
     - Runs times corners times samples are budgeted. The range bench starts
       its edge search from Adler's prediction.
     - The CI time recorded in the README.
   * - 8
     - A dead divout returns the previous window's count, and a long window
       wraps the count.
     - moderate
     - start clears the count from the tclk side, and the count saturates.
     - The counter bench's dead-divout (low and high) and saturation checks,
       counter_bench; the planted fault counter_stale_count.
   * - 9
     - K = 0.5 with Q = 10 gives 141 MHz by the locking-range relation, not
       150 MHz.
     - moderate
     - K of 0.5 to 0.65 at every corner, range target 140 MHz.
     - range rows; the model's rho at every corner.

2. Cases from the second review
===============================

Three more cases were raised against the test procedure and the counter. Each
held for the plan as written, which had no guard against them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - A weak part beating 20 MHz away averages a count 34 MHz from its free
       run and passes a 30 MHz rule. A good part with a 15 MHz pull moves only
       14 MHz and is rejected.
     - serious
     - Lock is confirmed by a count within one of 3·f_ref·T/16 at both band
       edges, with T of about 50 us so that a 1 MHz beat shows as three counts.
     - The tester procedure (doc/tester.rst, section 5) states the rule and
       its accepted counts. No bench runs a 50 us window.
   * - 11
     - A dead LO leaves the AC-coupled CML divider self-oscillating, so divout
       shows a believable count and the forced tank passes the locked counts.
     - serious
     - A code is accepted only after the free-running reading falls from code 0
       to code 15 by at least 250 MHz. In the built prescaler the undriven
       divider self-oscillates near 3.33 GHz at every corner, and at typical
       the TSPC chain does not follow it, so divout stays low (scratch
       prescaler runs by hand, not part of CI).
     - The short-span case of the code-search tests; the same rule in every
       bench's code search and in the tester procedure (doc/tester.rst,
       section 3).
   * - 12
     - With a dead divout the gate never reaches the divout domain and done
       never rises. A done left high from the last window lets the tester read
       a cleared count.
     - moderate
     - done is made in the tclk domain a fixed number of tclk cycles after the
       gate falls, longer than the synchroniser delay, and is cleared in the
       cycle of start.
     - The counter bench's dead-divout, start-while-done and back-to-back
       checks; the reset test; counter_bench.

3. Findings on the first circuit
================================

The first circuit was read as netlists, logs and waveforms and run at five
crossings, at 0 dBm plus and minus 3 dB, with its bias loop broken, and with
added tank capacitance. The revised plan was read once more for the model and
the tester. The table below gives each finding with its fix and cover. Figures
named in it come from the runs given in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - The bias reference closes a Miller-compensated loop with no stability
       bench. Inside it, xn_amp, pgate and xp_drain form a positive loop of
       about +28 dB.
     - serious
     - A gate stopper xr_amp gives the loop a break point. The stability bench
       takes the loop gain there by Tian's method with the DC loop closed and
       the block loaded as in the macro. The positive loop is outweighed 7.8
       to 11.2 times by the path through ref, as the block's comments state.
     - bias_stability at every corner; the crossings run.
   * - 14
     - The schematic benches took 153 CPU-minutes, leaving no room for the
       extracted core, and CI may have 2 cores.
     - serious
     - Every run is budgeted in simulated time (doc/failures.rst, note 8).
       The extracted core is simulated with its fingers merged (note 9).
     - The CI time and each bench's CPU time in the README; cpu_budget on the
       pending list until it holds.
   * - 15
     - At ss_cold the tester's code was 1 of 15, and layout parasitics lower
       the bank.
     - serious
     - The fixed tank capacitor is resized for the extracted core (note 10).
       The lock, range and whole benches print the code with its headroom in
       MHz at both ends of the bank.
     - code, headroom_high_mhz and headroom_low_mhz at every corner and
       crossing.
   * - 16
     - vout is 512 mV at ff, 1.98 V, 70 C with high resistors and capacitors,
       and at typical it falls from 757 mV at 2400 MHz to 620 mV at 2484 MHz.
     - moderate
     - The buffer's loads are 206 ohm with the pole near 3.9 GHz, its tail
       4.7 mA and its pair 40 um, so it limits. The old buffer passed on the
       tank's own swing, which is smallest at high poly resistance (note 12).
     - vout at every corner and crossing.
   * - 17
     - The CML divider's bias mirror reaches 2.003 V and the on bank switches
       2.00 V, over the 1.98 V budget of 1.8 V devices.
     - moderate
     - A 1 pF capacitor holds the divider's clock_bias, so its mirror reads
       1.981 V at ff, 1.98 V, 0 C (note 13). Each bit's switch gates sit at
       0.968 of the pin through a resistive divider in the core (note 14).
     - vstress_v at every corner and crossing.
   * - 18
     - At -3 dBm the typical lock range shrinks to 43 MHz and neither band
       edge locks.
     - serious for the product
     - vcm is raised 22 mV, past the peak of Id3/Idmax, where the third
       harmonic falls 2.8 to 3.1 dB per dB of drive rather than 3.2 to 3.6
       (note 15).
     - The crossings run at -1 and +1 dBm at every corner.
   * - 19
     - A chirped reference reads the range 26 to 34 MHz too wide, because the
       locked state self-modulates near the edges.
     - method
     - The range stays a bisection of static runs.
     - The range bench.
   * - 20
     - Hand runs without the sign-off's .spiceinit read the LO 3 to 8 MHz
       low.
     - minor
     - The benches run only through ``signoff sim`` (note 11).
     - The bench scripts refuse to run without the sign-off's environment.
   * - 21
     - ``make conduction`` imports matplotlib, which a fresh machine lacks.
     - minor
     - requirements.txt lists every package that a make target imports.
       ``make setup`` installs them and CI runs it.
     - CI on a clean clone.
   * - 22
     - The tester counts codes 0 and 15 through divout, about 2.1 to 2.8 GHz,
       while the benches drove the prescaler only at 2442 MHz.
     - moderate
     - The whole bench's code search reads divout in test mode, codes 0 and 15
       first, from the period between its edges.
     - main and main_typ at every corner.
   * - 23
     - Magic extracts a device per finger, so the macro's runs slow down
       several times.
     - moderate
     - One extracted corner was timed before the budget was set, and the
       fingers are merged before simulation (note 9).
     - The CI time in the README.
   * - 24
     - The model would centre its range on the free-running frequency, 45 to
       53 MHz above the transistors' centre, where sin(phi) exceeds one at
       ss_cold. 200 model seeds that repeat transients are unaffordable.
       In-circuit injection can't be probed in the extracted core. Taking
       x = I3·H0 understates K fourfold.
     - serious
     - Rules for the model: centre less a computed pull, seeds with no
       transient of the macro and no transient code search, I3 read at the
       core's ports, x = 4·I3·H0.
     - phase_noise and model_agreement_pct; the known-answer tests of (6)
       with the mapping and of the pull; lock_yield with its CPU time.
       A seed runs six short forced transients of the core, which the plan
       did not foresee (doc/failures.rst, notes 17 and 18).

4. Findings on the work beyond the specification
================================================

The plan for a wider reference window, a power-down mode and more drawn
blocks was reviewed by hand calculation. The landed design was then read
as netlists, layout script, extraction, logs and documents, and run outside
the project: a fresh clone as a new user would use it, the extraction with
one structure removed at a time, and the lock bench from -3 to +3 dBm at
each corner. The table below gives each finding with its fix and cover.
Figures named in it come from the runs given in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 25
     - The pair runs near 100 degrees of conduction, where its third
       harmonic grows about five times for 3 dB of drive. No corner locks
       at -3 dBm, hrr1 falls to 16.6 dBc at +3 dBm and the current follows
       the drive.
     - serious
     - A loop in the bias block holds the pair's average current, read on
       R1, and sets vcm (doc/failures.rst, notes 21 and 22).
     - lock_2400_weak and lock_2484_weak at ss_cold, hrr_strong at ff_hot,
       idd_strong at tt; ``make crossings`` at -3, -2, +2 and +3 dBm.
   * - 26
     - A wider conduction angle gives hrr1 near 16 dBc and 9 mA at equal
       third harmonic.
     - serious
     - Not adopted. The loop narrows the angle as the drive grows, which
       holds the fundamental and the current.
     - hrr_strong and idd_strong.
   * - 27
     - An injection ratio of 0.5 can't lock at -3 dBm, even with an ideal
       loop on the pair's current.
     - serious
     - The ratio at 0 dBm was kept. The target current follows the
       reference core, like the oscillator tail.
     - lock_2400_weak and lock_2484_weak.
   * - 28
     - Grounding vcm in power-down makes the wake-up about 4 us (review
       finding 26), and the pair still conducts on the reference's peaks
       (review finding 27).
     - serious
     - vcm is driven by the loop's second stage, so it is pulled to vss in
       power-down and recharges in tens of ns. A wide switch in the pair's
       source path, with cs taken below it, opens in power-down.
     - The rows wake at ss_cold and idd_pd_ref at every corner (powerdown
       bench, CI run of commit 12d5ef3), and the wake-up at tt, ff_hot and
       at -3 and +3 dBm in ``make crossings`` (README, section 5.8).
   * - 29
     - The rows above cost about 173 CPU-minutes against 150 if run at
       every corner.
     - serious
     - -3 dBm at ss_cold only, +3 dBm at ff_hot and tt only, the rest in
       ``make crossings``. The held code is a record there.
     - The CPU time that CI prints; cpu_budget in signoff/pending.
   * - 30
     - The pair's buses ran cs, tankn, tankp, so gp faced tankp (10.15 fF)
       while gn faced cs, and every p and n coupling differed, by up to
       34 %.
     - serious
     - The buses run tankn, cs, tankp and tankn, tail, tankp, with both
       gate bars over every active finger.
     - ``make coupling`` within 5 % (2.3 % worst); hrr1 before and after in
       the README.
   * - 31
     - The bank's p and n switches met only through a 0.8 um metal 2 bus,
       about 24 ohm. The pair's tap ring reached vss by two narrow stubs.
     - moderate
     - Wide switch ground lines, a metal 4 strap between the halves and
       ground bands on the ring, about 2 ohm between the bit 3 switches.
     - LVS, and the extracted lock runs.
   * - 32
     - Magic counts each MIM capacitor's metal 4 plate as overlapping metal 3,
       about 51 fF per tank node, so silicon runs 1.5 to 2 codes higher than
       the extraction. The tester's code could not keep two steps for both.
     - moderate
     - The bank step was widened by a fifth and the fixed capacitor trimmed
       (note 25).
     - ``make headroom``, on Magic's extraction and without the excess.
   * - 33
     - No row judged the device voltages that the lock bench prints.
     - moderate
     - Rows vstress (1.98 V) and vstress5 (5.5 V) at every corner.
     - vstress and vstress5.
   * - 34
     - The datasheet gave no LO common mode or output resistance, no
       reference input impedance, no pin capacitance or bit current, no
       divout load, no test-mode current, no lock time, no held code and no
       reference window.
     - moderate
     - Added with the runs that gave them. The lock bench prints
       lock_time_ns.
     - ``make ports``, the lock bench and ``make crossings``.
   * - 35
     - A sentence split across two datasheet sections, stale statements of
       the open items, divout low or held, three figures for the model's
       pull, two bank spans, and an old description of the range bench.
     - minor
     - Each corrected, and the two bank spans explained.
     - A reading of the documents.
   * - 36
     - ``make cosim`` printed no verdict, the stability figures had no
       units, and ``make startup`` and ``make stability`` rebuilt the core.
     - minor
     - A pass line with the expected count, and units in the names. ``make
       startup`` no longer builds the core. ``make stability`` does, since
       it now closes the pair current loop through the drawn core.
     - The make targets.

5. Findings on the landed reference window and the plan for the rest
====================================================================

The design with the pair current loop was read as netlists, layout, logs
and documents, and run outside the project: the whole CI in a clean clone,
the lock bench at -6 and +6 dBm at the three corners, and the lock and range
benches with the kit's poly contact resistance added. The plan for the
power-down mode, the drawn blocks and the top level was then read by hand
against the kit's model cards. The table below gives each finding with its
fix and cover, or the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - 37
     - R1 (0.29 square of generic poly) gained 4.2 to 14.8 ohm of licons
       that the kit's model and the extraction leave out, while the target
       gained 2 to 7 %. With them, the typical range fell from 248 to
       110 MHz and 2484 MHz was lost at 0 dBm.
     - serious
     - R1 and the target drawn from one unit strip in one array, 20 strips
       in parallel and 7 in series, so the pair carries u x 140. The
       netlist that CI simulates carries each strip's licons.
     - tests/test_unit_array.py, the ratio printed after each extraction,
       and the contacts case of ``make crossings``.
   * - 38
     - The pair current loop was shown stable only with the reference off,
       where the pair sits in class A.
     - moderate
     - A transient locked at 2442 MHz with the reference stepped 1 dB up
       and down.
     - The step bench in ``make crossings`` at the three corners.
   * - 39
     - No absolute maximum reference power was stated. At +6 dBm at
       ff_hot hrr1 fell to 19.7 dBc and a 1.8 V device reached 1.9983 V.
     - moderate
     - The datasheet states the highest power within every rating, found
       by the lock bench from -6 to +6 dBm.
     - ``make crossings`` and epilot/ref_rating.py.
   * - 40
     - CI took 156 CPU-minutes with only the core extracted, and the drawn
       blocks would take it to about 275.
     - serious
     - Levers measured one at a time against a reference run, recorded in
       the README.
     - The CPU time of the CI run, on 8 cores.
   * - 41
     - The loop's input offset is about 1.71 mV per sigma against a 15 mV
       target, 11.4 % of the pair's current, and its single-unit target
       current adds 5.9 %.
     - moderate
     - A first stage sized for about 0.4 mV and a target current of eight
       or more units, with the bias block's layout.
     - The mismatch seeds at -3 dBm at ss_cold with the drop on R1 printed,
       in ``make crossings``; the sizing with the drawn bias block.
   * - 42
     - A strip's contact share is 2.08/L at typical whatever its width, so
       widening R1 could not hide its contacts.
     - moderate
     - The unit strip is 8 um long, and every simulated netlist carries
       the contacts.
     - epilot/contacts.py with its tests, on the core's netlist in CI.
   * - 43
     - R1's parallel strips share buses carrying the whole pair current,
       and the target's port carries u and is sensed, so metal enters the
       ratio.
     - moderate
     - Separate sense lines for cs and target, the target tied to R1's
       ground plate at one point, wide plates, and the remaining metal
       added to the netlist (0.06 ohm in R1's path, 11 ohm in the
       target's).
     - The contacts case of ``make crossings``.
   * - 44
     - With pd and div_en both high, the TSPC stages' state nodes would be
       held by nothing in power-down (review finding 36).
     - serious
     - One enable, div_en and not pd, formed in the bias block, for every
       TSPC hold, the converter's hold and the divider's clamp.
     - The pdtest bench at both phases of divout in ``make crossings``
       (README, section 5.9).
   * - 45
     - The planned top level had two pin lists, one with the coil and
       transformer inside and one without.
     - moderate
     - The drawn cell is the macro alone, and the benches place it with
       the lumped parts.
     - The top-level work, by its LVS and LEF.
   * - 46
     - The kit's MOS subcircuits leave diffusion-length stress off, so a
       lone mirror diode in silicon would sit about 26 mV above its card.
     - serious
     - Every mirror's diode an interior finger of its output's row, with
       dummies, and currents passed between blocks.
     - The drawn-blocks work, with a record run with sa and sb written.
   * - 47
     - The kit has no well-proximity model.
     - serious
     - Matched channels at least 3 um from any n-well edge, at equal
       distances within a set.
     - The drawn bias block's layout.
   * - 48
     - The lumped coil has no self-capacitance or metal temperature
       coefficient, and 100 fF across the tank would move it 4 to 5 bank
       steps.
     - serious
     - The datasheet states the coil's allowed spread and self-capacitance
       from the bank's headroom.
     - The top-level work, with a record of the lock and range benches on
       such a coil.
   * - 49
     - The cards carry no gate resistance, and a buffer pair of long
       fingers contacted at one end would load the tank with about 300 ohm.
     - moderate
     - Short fingers contacted at both ends, and the gate resistance of
       wide RF devices added to the simulated netlists.
     - The drawn buffer.
   * - 50
     - Hot, code 15 did not oscillate; short reads saw its ring-down.
     - serious
     - Cross-coupled pair 64 um on a 1.29 mA tail, keeping the lock range;
       fixed capacitor trimmed.
     - freerun rows free_start and mc_free_start; hot crossings in
       ``make crossings``.
   * - 51
     - Documents overstated the -3 dBm window with mismatch, the device
       ratings, the counter's start after reset, and gave no test temperature.
     - moderate
     - Each statement narrowed to what was run.
     - The datasheet and the production test.
