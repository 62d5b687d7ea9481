.. ----------------------------------------------------------------------------
.. cpu_levers_draft.rst    CPU time of the sign-off benches, draft
.. ----------------------------------------------------------------------------

================================
CPU time of the sign-off benches
================================

1. Simulation time
==================

CI must run within 150 CPU-minutes with room for later rows. The macro's
command benches took 130.1 CPU-minutes in the CI run of commit a103264, and
three clean-clone runs of that design took 136.3 to 156.2 CPU-minutes in
all. Four changes were measured on the design of commit 627a012 with
`signoff sim`, one bench and one corner at a time, with at most three runs
side by side. Three were adopted, and the time step and ngspice's tolerance
were kept. The table below gives each change with its CPU time before and
after and its figures.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 26 10

   * - Change
     - CPU before
     - CPU after
     - Figures before and after
     - Decision
   * - Model seeds skipped in CI
     - 31.6 CPU-min in CI for 2 corners and 200 seeds (a103264), 10.8 to
       12.1 CPU-s a seed here
     - 1.8 CPU-min for ss_cold with 200 skipped seeds (`signoff run`), about
       2 CPU-min with tt
     - phase_noise -130.415 dBc/Hz, unchanged. lock_yield is noted as not
       measured, and `make yield` still runs the seeds
     - adopted
   * - Mismatch seeds hold the corner's code
     - 32.4 CPU-min for 10 seeds at ss_cold, 84,104 timepoints a seed
     - 24.2 CPU-min, 66,038 timepoints a seed
     - every seed locks at both edges in both cases, least hrr2 64.59 and
       62.16 dBc (limit 20)
     - adopted
   * - Range edges bisected to 8 MHz
     - 38.2 CPU-min for 3 corners, 1,002,512 timepoints
     - 25.9 CPU-min, 642,416 timepoints
     - range 248, 250, 230 MHz before and 248, 248, 224 MHz after (tt,
       ss_cold, ff_hot, rows 120 and 110)
     - adopted
   * - Time step of 6.25 or 7.5 ps
     - lock at tt 187.6 CPU-s, 84,104 timepoints
     - 173.7 and 143.2 CPU-s, 67,308 and 56,112 timepoints
     - locked phase 0.6 and 1.3 degrees off, upper range edge one probe lower
     - kept at 5 ps
   * - reltol of 2e-3
     - lock at tt, 89,998 iterations a locked run
     - 89,965 iterations
     - unchanged to five digits
     - not adopted

The CPU time of one run varies by about 10 % with the load on the machine (the
same lock run at tt took 179.5 and 187.6 CPU-s), so the number of transient
timepoints that ngspice reports is given beside it. Every run takes close to
three Newton iterations a timepoint, and the 5 ps step sets the timepoints of
every run (6,022 for a 30 ns free run, 30,008 for a 150 ns locked run).

When the lock and range benches' times in the CI run of commit a103264 are
scaled by these timepoint ratios, and the model is taken as measured, the
command benches should take about 82 CPU-minutes with the three changes
(lock 39.6, range 21.4, whole 15.8, model 2.0, flow 3.6). That puts a whole
CI run near 89 to 109 CPU-minutes. This is an estimate, and no CI run has
been made with the changes.

1.1 Model seeds
---------------

The model bench takes `--seeds run` or `--seeds skip` from the entry
model_seeds of [vars] in signoff/epilot.toml, which is skip by default. A
mismatch seed with skip prints one comment line and no figure, and the
stretch row lock_yield is then noted as not measured. A nominal run
(SIGNOFF_SEED empty) is never skipped. `make yield` passes `-D
model_seeds=run`. Note that `signoff sim` on the model bench with samples and
the default setting ends with exit code 1, since it counts each skipped seed
as a failed run because the seed never reads its netlist. `signoff run`
passed the spec check in the same case (a configuration holding the model
bench and the rows phase_noise and lock_yield), and every make target except
`make yield` runs the model with `--samples 0`.

1.2 Corner codes
----------------

The specification fixes the bank code once per corner. A mismatch seed of
the lock bench now reads one free run at its corner's code from
CORNER_CODES in epilot/benches.py (tt 6, ss_cold 2, ff_hot 11) in place of
the tester's search of four free runs. A nominal run at a tabled corner and
its own supply and temperature fails when its search picks another code,
and the nominal runs picked exactly the tabled codes at all three corners.
Without the table three of the ten seeds (1, 3 and 8) chose code 3. Held at
code 2 they still lock at both edges, and seed 3's hrr2 falls from 64.59 to
62.16 dBc. The seeds that chose code 2 give the same figures either way.

1.3 Range resolution
--------------------

Each edge is bisected to 8 MHz in place of 2 MHz, one probe in its 16 MHz
bracket in place of three. The locked end is reported, so the range reads at
most 16 MHz short and never long. The rows need 120 MHz at tt and 110 MHz
elsewhere. Note that at this resolution a small change in a probe near an
edge can move that edge by a whole step (section 2).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 2 MHz: range, pull (MHz), runs, CPU-s
     - 8 MHz: range, pull (MHz), runs, CPU-s
     - Timepoints, 2 MHz and 8 MHz
   * - tt
     - 248, -26, 14, 768.6
     - 248, -26, 10, 465.2
     - 324,168 and 204,136
   * - ss_cold
     - 250, -33, 14, 719.5
     - 248, -34, 10, 517.2
     - 324,168 and 204,136
   * - ff_hot
     - 230, -19, 15, 806.4
     - 224, -22, 11, 574.5
     - 354,176 and 234,144

Note that the pull that the tester uses (PULL_MHZ) came from this bench at
2 MHz. At 8 MHz the pull is known only to within 4 MHz, so it should be taken
again at 2 MHz (EDGE_RESOLUTION_MHZ in epilot/benches.py) when it is next
measured.

2. Time step kept at 5 ps
=========================

A 10 ps step had run 2.2 times faster on one locked run but put the locked
phase 3.1 degrees off. The lock and range benches were run at tt at 5, 6.25
and 7.5 ps. A step is adopted only if the code is the same, the locked phase
moves by 0.5 degrees or less, the amplitude by 1 % or less, every harmonic
rejection by 0.3 dB or less, and each range edge by one bisection step
(8 MHz) or less. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - 5 ps
     - 6.25 ps
     - 7.5 ps
   * - code, locked at 2400 and 2484 MHz
     - 6, 1, 1
     - 6, 1, 1
     - 6, 1, 1
   * - f_free_mhz
     - 2417.46
     - 2416.82
     - 2416.04
   * - Locked phase at 2400 and 2484 MHz (deg)
     - 27.97, -50.51
     - 27.39, -51.12
     - 26.69, -51.86
   * - vout_mv
     - 825.8
     - 826.6
     - 827.6
   * - hrr1, hrr2, hrr4 (dBc)
     - 24.92, 86.99, 84.64
     - 24.90, 87.02, 84.67
     - 24.89, 87.07, 84.71
   * - idd_ma, vstress_v, vstress5_v
     - 7.323, 1.80008, 2.1850
     - 7.323, 1.80008, 2.1845
     - 7.323, 1.80008, 2.1835
   * - f_low_mhz, f_high_mhz (8 MHz resolution)
     - 2319.46, 2567.46
     - 2318.82, 2558.82
     - 2318.04, 2558.04
   * - lock_range_mhz, pull_mhz
     - 248, -26
     - 240, -22
     - 240, -22
   * - CPU-s, lock and range
     - 187.6, 465.2
     - 173.7, 335.0
     - 143.2, 267.5

The locked phase moves by 0.58 to 0.61 degrees at 6.25 ps and by 1.28 to 1.35
degrees at 7.5 ps, about in proportion to the square of the step, as the
trapezoidal rule's frequency error is. The free run falls by 0.64 and
1.42 MHz for the same reason. The range bench's probe near 2567 MHz read a
drift of 4.94 degrees at 5 ps and of 5.23 and 5.56 degrees at the larger
steps, just outside the lock rule, so the upper edge read 8.64 and 9.42 MHz
lower. Neither step qualifies, so the step stays at 5 ps.
The amplitude, harmonic rejections, current and code moved far less than
their limits. A reltol of 2e-3 in place of the default 1e-3 does not help
either, because the step and not the Newton tolerance sets the number of
timepoints, and the iterations of a locked run fell by 0.04 %.
