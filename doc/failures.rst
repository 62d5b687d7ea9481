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
0.45 V (98 degrees, the peak of Id3/Idmax) with the pair widened to 200 um,
which cuts the fundamental to 2.3 times the third harmonic.

3. Lock range far wider on the low side
========================================

At a gate bias of 0.5 V with a 1.0 mA tail the locked band ran from 2270 to
about 2500 MHz with the free-running frequency at 2492 MHz. The injection ratio
was close to one, where the range grows steeply with the bias and the pull is
large. A change of 50 mV in the gate bias moved the lower edge by more than
60 MHz. The tail was raised to 1.25 mA and the gate bias lowered to 0.45 V,
which gave about 160 MHz of range with 48 MHz of pull.

4. Range bench ran off its bracket
==================================

Adler's relation fitted to the phases of the runs at 2400, 2442 and 2484 MHz
put the lower edge at 2382 MHz, while the part still locked at 2294 MHz. Under
strong injection the phase no longer follows the relation near the edges, so a
fixed bracket of 8 MHz either side failed. The bracket is now checked first and
stepped outward or inward, with a step that doubles each time, before the
bisection starts.
