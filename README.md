# Epilot

Epilot is a 2.4 GHz local-oscillator tripler hard macro for the SKY130 wearable
patch radio. It takes an 800 to 828 MHz reference and delivers a locked
differential LO of 2400 to 2484 MHz into the mixer. It is a subharmonic
injection-locked frequency tripler: a class-C thick-oxide pair, biased below
threshold, turns the reference into current pulses rich in the third harmonic,
and its drains sit on the tank of a cross-coupled NMOS LC oscillator that
locks to that harmonic. A 4-bit MIM bank centres the free-running frequency
once per part, and a divide-by-16 prescaler gives the production tester a
count of the LO in test mode.

## 1. Block diagram

```
 refp ──┐ 1:2  ┌── gp ──┐                    vdd
        │ XFMR │        │ M1/M2 class-C, 5 V  │ coil 5 nH, Q 12, centre tap
 refn ──┘      └── gn ──┤ (pre-generator)  ┌──┴──┐
           centre tap   │                tankp  tankn ── b3..b0 (MIM bank)
           vcm ◄─ bias  └─ R1 ─ vss        │ M3/M4 │
                │                          │ xcp   │── buffer ── lop/lon (200 fF each)
                ├─ nb_osc ──────── tail ───┘       │      └─(AC)─ CML ÷2 ─ TSPC ÷2 ×3 ── divout
                ├─ nb_buf
                └─ nb_div (div_en)
```

Each block is one hand-written subcircuit under spice/. The coil and the
input transformer are lumped models and are never drawn. The core
(epilot_core) is drawn by layout/epilot_core.py, and every other block is
simulated from its schematic with estimated wire loads.

| Cell | Contents |
|---|---|
| epilot_bias | thick-oxide Vgs/R reference with start-up, pair replica setting vcm, tail references |
| epilot_core | M1/M2 pre-generator, R1, M3/M4 cross-coupled pair, tail, 4-bit bank |
| epilot_buffer | AC-coupled resistor-loaded NMOS pair |
| epilot_cmldiv | AC-coupled CML divide-by-2 with CMOS output |
| epilot_tspc | TSPC divide-by-2 |
| epilot_prescaler | one cmldiv and three tspc (level above) |
| epilot | top level with coil, transformer and the capacitance of the undrawn routes |

## 2. Ports

The macro's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| refp, refn | input | reference, 800 to 828 MHz, 0 dBm from 100 ohm differential |
| lop, lon | output | LO, 2400 to 2484 MHz, into 200 fF per side |
| b3..b0 | input | bank code, 0 is the highest frequency |
| div_en | input | test mode: prescaler on |
| divout | output | f_LO/16 in test mode, low otherwise |

## 3. Results

The figures below come from the CI run of commit 9ac9395 in a clean clone
(`bash .ci/run`, which runs `make check`, so `signoff run` on
signoff/epilot_core.toml and signoff/epilot.toml). It ended SIGNOFF OPEN with
every transistor row met. The Source column gives the netlist of each
figure. In the macro's rows the core is its extracted layout, and the bias
block, buffer and prescaler are schematics with estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C,
high resistors and capacitors) and ff_hot (1.98 V, 70 C, low resistors and
capacitors).

| Figure | Source | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Whole macro locked at 2442 MHz, divout f_LO/16 (test_ok) | macro, extracted core | 1 | 1 | 1 | 1 |
| divout count over 6 tclk periods of 40 ns | macro, extracted core | 36.6 within one | 37 | 37 | 37 |
| Locks at 2400 MHz | macro, extracted core | 1 | 1 | 1 | 1 |
| Locks at 2484 MHz | macro, extracted core | 1 | 1 | 1 | 1 |
| Locking range (MHz) | macro, extracted core | 120 tt, 110 | 296 | 272 | 276 |
| Lower and upper lock edge (MHz) | macro, extracted core | | 2300.7, 2596.7 | 2300.1, 2572.1 | 2312.1, 2588.1 |
| Pull, free run minus range centre (MHz) | macro, extracted core | | 28 | 26 | 28 |
| Bank code chosen by the tester's search | macro, extracted core | 2 to 13 (plan) | 7 | 3 | 12 |
| Free-running frequency at that code (MHz) | macro, extracted core | | 2476.7 | 2462.1 | 2478.1 |
| Headroom to code 0 and to code 15 (MHz) | macro, extracted core | | 217.4, 196.0 | 89.4, 321.0 | 363.9, 59.3 |
| Worst of 1st, 2nd, 4th harmonic rejection (dBc) | macro, extracted core | 20 | 23.8 | 23.6 | 23.5 |
| LO amplitude, peak differential (mV) | macro, extracted core | 500 | 820 | 801 | 760 |
| Supply current, normal mode (mA) | macro, extracted core | 8.5 at tt | 7.43 | 6.89 | 7.75 |
| Peak voltage on a 1.8 V device (V) | macro, extracted core | 1.98 (plan) | 1.801 | 1.621 | 1.980 |
| Peak voltage on a 5 V device (V) | macro, extracted core | 5.5 (plan) | 2.15 | 1.98 | 2.42 |
| Bias start-up, fast and slow ramps | bias schematic | 1 | 1 | 1 | 1 |
| Bias loop phase margin (deg) | bias schematic | 45 | 91.3 | 112.4 | 65.1 |
| Bias loop gain margin (dB) | bias schematic | 10 (plan) | 14.2 | 11.9 | 11.8 |
| Bias loop unity-gain frequency (MHz) | bias schematic | | 9.45 | 10.52 | 9.78 |
| Bank span, code 0 to code 15 (MHz) | extracted core alone | 250 | 453.7 | 448.0 | 455.2 |

The ten fixed mismatch seeds at ss_cold, with the extracted core, all chose
code 3 and locked at both band edges, with 2nd-harmonic rejection between 60.2
and 70.8 dBc (limit 20 dBc). The headroom is the distance from the search's
target to the free-running frequency of code 0 and of code 15, so the bank
can move that far down or up before an end code misses the target.

The start-up and loop-gain figures come from the bias block alone, which is
not drawn. The core's own configuration holds the bank span on the extracted
core alone, with the lumped coil and transformer and a bench bias.

The pre-generator's normalised third-harmonic drain current peaks at
Id3/Idmax = 0.136 at a conduction angle of 98 degrees (gate bias 0.45 V), from
`make conduction` at tt on the pair of commit 9a6773b. Chen and Wu find their
peak at 100 degrees (Design and Analysis of CMOS Subharmonic Injection-Locked
Frequency Triplers, Section III). The pair now runs a little past that peak,
with a gate bias of 0.50 V at tt (operating point of the stability deck of
commit b4a33ed, run by hand), where its third harmonic depends less steeply on
the reference power.

![Id3/Idmax against conduction angle](doc/conduction_angle.png)

Rows that are not met yet, and parts not yet built, are listed with their
reasons in signoff/pending: the Python model and its rows, the counter with
its bench and flow, the tester procedure, the datasheet, two of the four
planted faults, and the CPU budget.

### 3.1 Device voltages

The highest voltage across a 1.8 V device is the supply itself plus under
1 mV of ripple, on devices that sit across the rails. The bank switches' gates
are fed from their bit pins through a divider at 0.968 of the pin, because
an on switch's drain dips up to 27 mV below ground with the tank current, and
with its gate at the pin it reached 2.007 V (doc/failures.rst, note 14).

## 4. Layout

The core is drawn by layout/epilot_core.py, one gdstk script that places
devices from Magic's sky130 generators and wires them. M1/M2 are
interdigitated by finger about the axis with dummy fingers at both ends, M3/M4
are common-centroid in two rows with dummies, and the tail and R1 sit on the
axis. The bank is one half-cell placed twice, mirrored about the axis, with
each switch beside its capacitor. Tap rings surround the pair and the
cross-coupled pair, and the tank nodes leave at the top on 3 um straps of
metal 4 and metal 5. The fixed tank capacitor is two antiparallel halves, so
each tank node carries one top plate and one bottom plate. The gate dividers
of the bank switches sit in a row under the bit buses, the p side mirrored to
the n side, and each bit pin is a labelled stub on the bottom edge.

![Core layout](doc/epilot_core_layout.png)

The layout measures 18,392 um2 and passes Magic's and KLayout's DRC with no
error and netgen's LVS. Its extraction adds the following capacitance to
each tank node, summed over every other net (`signoff extract` of commits
b4a33ed and 9ac9395, which agree).

| Node | Extracted (fF) | Plan (fF) |
|---|---|---|
| tankp | 124.0 | 40 |
| tankn | 123.4 | 40 |

That is three times the planned 40 fF. From a reading of Magic's sky130A
technology file, its overlap rule for metal 4 over metal 3 also applies under
each MIM top plate, which the plate shields, and would account for about half
of it. No layout change was made to confirm that. The bank was re-centred for
this extraction (doc/failures.rst, note 10), and the tester's code stays 3 or
more steps from either end of the bank at every corner and crossing. Magic
extracts a device per finger, so layout/merge_fingers.py merges the fingers
of each device before the macro's benches simulate it, keeping every
extracted capacitor (note 9). The sign-off checks that this netlist matches
the schematic and keeps Magic's capacitance.

## 5. Crossings

`make crossings` runs the lock, startup and stability benches once at five
crossings of the corner ranges (benches/crossings.toml), and the lock bench at
the three corners with the reference at -1 and +1 dBm. It is not part of CI.
The tables below come from `make crossings` on commit 59420d2, after the
repairs of doc/failures.rst, notes 12 to 15, once with the extracted core and
once with `--schematic`. The bias block is not drawn, so its startup and
stability figures are the same for both cores. The results at the crossings
are listed first.

| Point | Core | code | locked 2400, 2484 | vout (mV) | hrr_worst (dBc) | vstress_v (V) | phase margin (deg) | started |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | schematic | 11 | 1, 1 | 601 | 24.6 | 1.643 | 76.9 | 1 |
| ss, 1.62 V, 70 C | extracted | 7 | 1, 1 | 753 | 25.3 | 1.645 | 76.9 | 1 |
| ff, 1.98 V, 0 C | schematic | 11 | 1, 1 | 793 | 22.6 | 1.994 | 100.7 | 1 |
| ff, 1.98 V, 0 C | extracted | 7 | 1, 1 | 859 | 21.5 | 1.995 | 100.7 | 1 |
| ff, 1.62 V, 70 C | schematic | 11 | 1, 1 | 598 | 24.0 | 1.640 | 73.6 | 1 |
| ff, 1.62 V, 70 C | extracted | 7 | 1, 1 | 679 | 23.7 | 1.641 | 73.6 | 1 |
| ss, low R and C, 1.62 V, 0 C | schematic | 15 | 1, 1 | 892 | 22.8 | 1.642 | 92.1 | 1 |
| ss, low R and C, 1.62 V, 0 C | extracted | 12 | 1, 1 | 912 | 21.9 | 1.645 | 92.1 | 1 |
| ff, high R and C, 1.98 V, 70 C | schematic | 6 | 1, 1 | 629 | 24.4 | 2.000 | 79.5 | 1 |
| ff, high R and C, 1.98 V, 70 C | extracted | 3 | 1, 1 | 661 | 23.2 | 2.005 | 79.5 | 1 |

The results with the reference 1 dB below and above 0 dBm follow.

| Point | Core | code | locked 2400, 2484 | vout (mV) | hrr_worst (dBc) | vstress_v (V) |
|---|---|---|---|---|---|---|
| tt, -1 dBm | schematic | 11 | 1, 1 | 637 | 25.6 | 1.818 |
| tt, -1 dBm | extracted | 7 | 1, 1 | 801 | 26.6 | 1.819 |
| tt, +1 dBm | schematic | 11 | 1, 1 | 752 | 22.0 | 1.820 |
| tt, +1 dBm | extracted | 7 | 1, 1 | 835 | 21.3 | 1.822 |
| ss_cold, -1 dBm | schematic | 6 | 1, 1 | 707 | 27.9 | 1.643 |
| ss_cold, -1 dBm | extracted | 3 | 1, 1 | 759 | 25.9 | 1.647 |
| ss_cold, +1 dBm | schematic | 6 | 1, 1 | 791 | 23.2 | 1.647 |
| ss_cold, +1 dBm | extracted | 3 | 1, 1 | 826 | 21.2 | 1.651 |
| ff_hot, -1 dBm | schematic | 15 | 1, 1 | 575 | 25.0 | 1.998 |
| ff_hot, -1 dBm | extracted | 12 | 1, 1 | 741 | 26.3 | 1.998 |
| ff_hot, +1 dBm | schematic | 15 | 1, 1 | 778 | 23.1 | 2.001 |
| ff_hot, +1 dBm | extracted | 12 | 1, 1 | 777 | 21.0 | 2.002 |

Every point locks at both band edges with both cores. The extracted core,
which is the product, keeps vout at 661 mV or more, hrr_worst at 21.0 dBc or
more and its code between 3 and 12. The bank is centred for the extracted
core's wiring, so the schematic core runs 4 to 5 codes higher. Its code 15 at
ss with low resistors and capacitors and at ff_hot cannot reach the target,
and its vout falls to 575 to 598 mV at ff, 1.62 V, 70 C and at ff_hot with
-1 dBm. The gain margin of the bias loop is 14.0 to 14.8 dB at the five
crossings. vstress_v above 1.98 V in these tables comes from the bank
switches before their gate dividers were drawn. With the dividers the lock
bench read 1.9803 V at ff with high resistors and capacitors and 1.9807 V at
ff, 1.98 V, 0 C (runs by hand on commit 9ac9395, extracted core).

Before the repairs, runs of the lock bench at the same five crossings on the
first circuit locked everywhere, with vout of 512 to 744 mV and hrr_worst of
24.5 to 27.1 dBc. At -1 dBm the slow corner then lost 2400 MHz with the
extracted core.

## 6. Tools

The project needs the machine's ngspice 45, Magic and netgen, the SKY130 PDK
under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE (for the layout
picture only), and `signoff`, the project's sign-off command. Python packages
are listed in requirements.txt and installed by `make setup`, which CI runs
first. Only a run whose last line is SIGNOFF PASS is signed off. Until every
row is met, `signoff run` ends SIGNOFF OPEN and lists what is open in
signoff/pending.

## 7. Use

`make setup` installs the Python packages. `make` runs the lock bench at
typical through `signoff sim`. `make check` runs the unit tests of the
measurement code, builds the core's GDS and its extraction, and then runs the
whole sign-off of the core and of the macro, which is what CI runs through
`.ci/run`. Other targets are `make range`, `make whole`, `make startup`,
`make stability` (one bench at typical), `make gds`, `make extracted`,
`make layout_png`, `make crossings`, `make gmid` (the gm/ID tables in
build/gmid) and `make conduction` (the pre-generator sweep and its plot).
Benches run only through `signoff sim` or `signoff run`, which supply the
models, the corner and ngspice's settings.

## 8. Verification

Every bench runs the whole macro in ngspice with every analog block as
transistors. The lock, range and whole benches are Python commands
(`python3 -m epilot.benches NAME`) that pick the bank code as the tester
does. The reference is turned off, codes 0 and 15 are read first and must lie
at least 250 MHz apart, and the code whose free-running frequency is nearest
2442 MHz plus a pull of 29 MHz is found by interpolation in 1/f^2. The pull,
and the half range of 147 MHz from which the range bench predicts its edges,
come from a run of the range bench by hand at typical on the extracted core
(`signoff sim` on commit 59420d2), which read a pull of 29 MHz and a range of
294 MHz. The CI run of commit 9ac9395 read 28 MHz and 296 MHz. The whole
bench reads these frequencies from divout in test mode, as the tester
does, and the others from lop and lon. Each bench prints the code with its
headroom, the distance from the target to the free-running frequency of code
0 (headroom_high_mhz) and of code 15 (headroom_low_mhz).

A run counts as locked when that code oscillates with the reference off and
the phase of the LO against three times the reference, taken once per whole
reference period, drifts by less than 5 degrees over 100 ns from 50 ns on.
The range bench predicts each edge from the free-running frequency, the pull
and the half range, checks the bracket, and bisects it to 2 MHz with
static runs. The startup and stability benches are plain decks. The
stability bench breaks the bias loop at the gate stopper of xn_amp and takes
the loop gain by Tian's method with the DC loop closed.

Two planted faults are in place. tests/faults/bias_startup.patch ties the
start-up device's gate to the wrong node and must fail the startup row.
tests/faults/layout_bank_gate.patch wires the gates of the bit-1 bank switches
to the bit-2 gate line in the layout script and must fail LVS.

The design review of the plan, of the test procedure and of the first
circuit is kept in doc/design_review.rst, and each design failure met so far
in doc/failures.rst.

### 8.1 Simulation time

Every run is budgeted in simulated time at a 5 ps step: 30 ns for a
free-running read (60 ns from divout), 150 ns for a locked run and 320 ns for
the whole bench. The CPU time of each bench in the CI run of commit 9ac9395,
summed over its runs, is given below.

| Bench | Runs | CPU-minutes |
|---|---|---|
| lock | 3 corners and 10 seeds | 41.6 |
| range | 3 corners, 14 to 16 runs each | 37.0 |
| whole | 3 corners | 13.2 |

`make check` took 1041 s on 8 cores. The CPU-minutes above are the sum of
the cpu_s figure that each command bench prints, the CPU time of its ngspice
runs. A locked run of the macro with the extracted core costs about 60
CPU-seconds. The startup and stability decks and the core's own configuration
were not timed in CI. Hand runs of them took seconds a deck, and about 3
CPU-minutes for `signoff run signoff/epilot_core.toml`. That makes about 95
CPU-minutes in all, against the 70 planned for these benches. The range bench
takes 12.3 CPU-minutes a corner against 6 planned, so cpu_budget stays on the
pending list.
