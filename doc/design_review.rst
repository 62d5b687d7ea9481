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
     - test_ok also needs the LO to pass the lock rule. The bench counts divout
       over a tester-clock window until the counter exists.
     - main_typ, main; dead-injection and unlocked cases of the whole-bench
       verdict tests.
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
     - Not built yet: the counter stands on the pending list.
   * - 9
     - K = 0.5 with Q = 10 gives 141 MHz by the locking-range relation, not
       150 MHz.
     - moderate
     - K of 0.5 to 0.65 at every corner, range target 140 MHz.
     - range rows; the model's rho is not built yet.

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
     - Not built yet: the tester procedure stands on the pending list with
       this rule.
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
       bench's code search.
   * - 12
     - With a dead divout the gate never reaches the divout domain and done
       never rises. A done left high from the last window lets the tester read
       a cleared count.
     - moderate
     - done is made in the tclk domain a fixed number of tclk cycles after the
       gate falls, longer than the synchroniser delay, and is cleared in the
       cycle of start.
     - Not built yet: the counter stands on the pending list with this rule.
