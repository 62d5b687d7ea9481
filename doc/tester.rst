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
from the window and the frequencies. "Bank bench" means the free-running
frequencies of the whole macro with the extracted core, read at lop and lon
with div_en low at all 16 codes by `make bank_png` (benches/plots.toml, run
on the circuits of commit fdb1bd6). "Counter
bench" means the self-checking Icarus bench of the counter (`make counter`),
and "whole bench" the test-mode run of the macro with the counter in the loop
(`make whole`).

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
   * - Test mode
     - div_en high for the whole test
     - prescaler on, so divout runs
   * - Tester clock tclk
     - 10 MHz
     - tester choice
   * - Window
     - 500 tclk cycles, T = 50 us
     - arithmetic: a 1 MHz LO offset then moves the count by 3.1
   * - Counter reset
     - rst_n low for at least one tclk cycle after power-up
     - counter bench (reset test)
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

The free-running counts expected at the end codes, for T = 50 us, are given
below (bank bench, `make bank_png` on commit fdb1bd6, extracted core; counts
by arithmetic, N = f·T/16).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0 (MHz, count)
     - Code 15 (MHz, count)
     - Span (MHz, counts)
     - Chosen code (MHz, count)
   * - tt
     - 2652.3, 8288
     - 2156.2, 6738
     - 496.0, 1550
     - 6: 2417.5, 7555
   * - ss_cold
     - 2518.8, 7871
     - 2030.5, 6345
     - 488.3, 1526
     - 2: 2427.8, 7587
   * - ff_hot
     - 2799.4, 8748
     - 2297.9, 7181
     - 501.5, 1567
     - 11: 2405.6, 7517

3. Bank-span check
==================

A part is accepted only if the free-running count falls by at least 782 from
code 0 to code 15, which is 250 MHz at T = 50 us (arithmetic). The check
catches a dead tank. With no LO the AC-coupled CML divider can self-oscillate
near 3.3 GHz, and divout then shows a believable count that does not move
with the code. A good part spans more than 1520 counts at every corner (table
above), so the check leaves a margin of about 740 counts.

The datasheet's bank span, 518.4 to 528.0 MHz over the corners from the
core's own configuration (`signoff run` on the bank of commit b6236ab), is
larger because it is read from the extracted core alone, with an ideal tail
reference and centre-tap bias and no buffer or top-level route on the tank.
In the macro the buffer's input and the 25 fF route add about 100 fF to each
tank node, which narrows the span by about 30 MHz (30.1 MHz at ss_cold). The
counts above are those of the macro, which is what the tester reads.

4. Code choice
==============

The code is the one whose free-running count is nearest the count of
2442 MHz plus the pull, 2416 MHz, which is 7550 counts (arithmetic). The pull
of -26 MHz is the free-running frequency less the centre of the lock range,
measured once at typical by the range bench on the extracted core (`signoff
sim` on commit 9e50560). It is negative because with the reference off the
bias block's pair current loop holds the pair in class A, which lowers the
free-running frequency below the locked centre. On that commit the range
bench read -26, -33 and -19 MHz at tt, ss_cold and ff_hot, so one fixed pull
leaves each part within 7 MHz of its own. The code step is 22.5 to 50.2 MHz,
70 to 157 counts (bank bench). A tie goes to the lower code. The chosen code stays on b3..b0
for the lock checks and in the application.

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
quantisation of one. The tank locks within 15 ns of the reference at either
edge (lock bench), so the window can start as soon as the tester's reference
has settled.

6. Test time
============

A part needs six windows: four free-running reads and two lock reads. At
50.5 us a window, the counting takes 0.30 ms (arithmetic). The tester's own
time to switch codes and to settle its reference comes on top and is not
counted here.
