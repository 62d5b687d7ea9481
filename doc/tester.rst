.. ----------------------------------------------------------------------------
.. tester.rst    Production test of the tripler macro
.. ----------------------------------------------------------------------------

==========================
Epilot production test
==========================

The tester measures the LO through the counter. In test mode the prescaler
divides the LO by 16 to divout, and the counter counts divout edges over a
window of tester-clock cycles. A count N over a window of T seconds means an
LO of 16·N/T. The tester uses the count three ways: to read the bank's
free-running frequencies with the reference off, to choose the bank code, and
to confirm lock at both band edges.

Each number below says where it comes from. "Arithmetic" means it follows
from the window and the frequencies. "Whole bench" means the test-mode run of
the macro with the extracted core and the counter in the loop (`make
whole`), which reads the free run from divout as the tester does, and "lock
bench" and "range bench" the runs that read it at lop and lon. Their figures
come from the CI run of commit 4f29bb2. "Freerun bench" means the test-mode
read of codes 0 and 15 from 150 to 200 ns after a kick, once any ring-down
has died, in the same CI run and in `make crossings`. "Bank bench" means the free-running
frequencies of the whole macro read at lop and lon with div_en low at all 16
codes by `make bank_png` (benches/plots.toml), on commit fdb1bd6, before the
unit array. "Counter bench" means the self-checking Icarus bench of the
counter (`make counter`).

1. Set-up
=========

The conditions below hold for every step.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Setting
     - Source
   * - Supply
     - 1.62 to 1.98 V
     - specification
   * - Temperature
     - 0 to 70 C
     - the range over which the code choice was run: at 0, 27 and 70 C at
       the corners in CI, and at 0 and 70 C at the crossings, the
       production test's choice itself at 70 C (datasheet, section 6.1)
   * - Test mode
     - div_en high for the whole test
     - prescaler on, so divout runs
   * - Power-down
     - pd low for the whole test but the power-down current step
     - datasheet, section 3.4
   * - Tester clock tclk
     - 10 MHz
     - tester choice
   * - Window
     - 500 tclk cycles, T = 50 us
     - arithmetic: a 1 MHz LO offset then moves the count by 3.1
   * - Counter reset
     - rst_n low for at least one tclk cycle after power-up; start is
       raised no sooner than the second tclk edge after rst_n rises
     - counter bench (reset test); the counter ignores a start already
       high at the first edge
   * - Reference off
     - refp and refn undriven (source idle at 100 ohm); the pair stays biased
     - whole bench

A window runs as follows. A rising edge of start is sampled on tclk, done
falls in that cycle and the count is cleared. The gate opens on the next
cycle for window[15:0] cycles, and done rises 4 cycles after it closes. With
a window of 500 cycles, done therefore rises 505 cycles, 50.5 us, after the
edge that takes start. The count is read
once done is high. A dead divout still ends its window, with a count of zero
(counter bench).

2. Free-running counts
======================

With the reference off, the LO runs at the tank's free-running frequency for
the code on b3..b0. The tester reads code 0 and code 15 first, and then the
codes that an interpolation in 1/f² predicts next to the target. The
whole bench's code search reads divout in the same order and needs four
windows in all.

The free-running counts expected at the end codes and at the chosen code,
for T = 50 us, are given below (whole bench; counts by arithmetic,
N = f·T/16).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0 (MHz, count)
     - Code 15 (MHz, count)
     - Span (MHz, counts)
     - Chosen code (MHz, count)
   * - tt
     - 2650.5, 8283
     - 2164.6, 6764
     - 485.9, 1519
     - 6: 2427.0, 7584
   * - ss_cold
     - 2520.4, 7876
     - 2044.3, 6388
     - 476.1, 1488
     - 3: 2405.9, 7518
   * - ff_hot
     - 2792.7, 8727
     - 2298.0, 7181
     - 494.7, 1546
     - 10: 2432.5, 7602

These reads lie 4.6 to 7.2 MHz below the lock bench's reads of the same
codes at lop and lon with div_en low. The whole bench reads divout from 25
to 60 ns after the kick, which gives the same frequency as a settled read
only because every code starts: the freerun bench finds codes 0 and 15
oscillating at 456 to 605 mV at the corners and 418 to 628 mV over the
ten seeds at ss_cold, and at the hot crossings of the datasheet, section
6.1.

3. Bank-span check
==================

A part is accepted only if neither end code counts zero and the
free-running count falls by at least 782 from code 0 to code 15, which is
250 MHz at T = 50 us (arithmetic). A zero count at either end is a dead
tank, which no good part shows at the corners and crossings run (freerun
bench), so it fails the part rather than entering the span. The span check
catches a dead tank that still counts: with no LO the AC-coupled CML
divider can self-oscillate near 3.3 GHz, and divout then shows a believable
count that does not move with the code. A good part spans at least 1488 counts at every corner (table
above), so the check leaves a margin of about 700 counts.

The datasheet's bank span, 493.8 to 506.5 MHz over the corners from the
core's own configuration in the same CI run, is larger because it is read
from the extracted core alone, with an ideal tail reference and centre-tap
bias and no buffer or top-level route on the tank. In the macro the buffer's
input and the 25 fF route load each tank node and the bias block sets the
tail, which narrows the span by 11.8 to 17.7 MHz. The counts above are those
of the macro, which is what the tester reads.

4. Code choice
==============

The code is the one whose free-running count is nearest the count of
2442 MHz plus the pull, 2423 MHz, which is 7572 counts (arithmetic). The pull
of -19 MHz is the free-running frequency less the centre of the lock range,
measured once at typical by the range bench on the extracted core with its
poly contacts, with both edges bisected to 2 MHz (`signoff sim` on commit
85cb4ea, with the earlier 24 um cross-coupled pair), which read -19 MHz and
a range of 226 MHz. It is negative because with the reference off the bias
block's pair current loop holds the pair in class A, which lowers the
free-running frequency below the locked centre. On the present core the
range bench, bisecting to 8 MHz, read -11, -19 and -7 MHz at tt, ss_cold
and ff_hot, each to within about 4 MHz, so the fixed pull lies up to 12 MHz
from a corner's own. The code step near the aim is 26.7 to 37.0 MHz, 83 to
116 counts (lock bench), and 22.5 to 50.2 MHz over the whole bank on
commit fdb1bd6 (bank bench). A tie goes to the lower code. The chosen code
stays on b3..b0 for the lock checks and in the application.

The whole bench chose codes 6, 3 and 10 at tt, ss_cold and ff_hot, and each
locked at 2442 MHz. The lock bench, which reads lop and lon, chose 11 at
ff_hot and locked at both band edges on it. Read there, codes 10 and 11 lie
14.1 and 12.6 MHz from the aim, and the lower divout read tips the choice
to 10. The held-code record runs code 10 on the ff part at both band edges
at 0 and 70 C and 1.62 and 1.98 V, where it locks (datasheet, section 6.3,
`make crossings` on commit 2aacb89).

5. Lock confirmation
====================

The reference is turned on at 800.0 MHz, a window is read, and the step is
repeated at 828.0 MHz. The part passes only if both counts lie within one of
3·f_ref·T/16, shown below (arithmetic).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Reference
     - LO
     - Expected count
     - Accepted counts
   * - 800.0 MHz
     - 2400 MHz
     - 7500.0
     - 7499 to 7501
   * - 828.0 MHz
     - 2484 MHz
     - 7762.5
     - 7762 and 7763

A count that has merely moved away from the free run is never taken as lock.
An unlocked LO beating 1 MHz away moves the count by 3.1, outside the
accepted counts, while the count of a locked LO is exact to the counter's
quantisation of one. The lock bench's lock time at the slower band edge is
21.25 to 26.25 ns at the three corners, and 17.5 to 35 ns over the crossings
recorded on commit 0f39055 (datasheet, section 6.1), so the window can start
as soon as the tester's reference has settled.

6. Power-down current and wake-up
=================================

With the reference off, b3..b0 low and pd high, the supply current is read
after it has settled. The powerdown bench reads 0.0067 uA at tt and 0.85 uA
at ff_hot in simulation (datasheet, section 3.4), so a limit of 1 uA at room
temperature leaves the simulated leakage a wide margin while a switch left
on draws 9 to 15 uA or more. The bit pins must be low, since each high bit
draws about 11 uA through its gate divider. pd is then taken low with the
reference on at 814 MHz, and a window opened 200 ns or more after pd falls
must read 3·f_ref·T/16 within one, which confirms that the part wakes and
locks on its code.

7. Test time
============

A part needs seven windows: four free-running reads, two lock reads and
the read after the wake-up. At 50.5 us a window, the counting takes 0.35 ms
(arithmetic), and the power-down current's settling comes on top. The tester's own
time to switch codes and to settle its reference comes on top and is not
counted here.
