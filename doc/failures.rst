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
by 8.6 MHz, so it was not taken. The fix is not made yet and the item stands on
the pending list.
