# Epilot

Epilot is a 2.4 GHz local-oscillator tripler hard macro for the SKY130 wearable
patch radio. It takes an 800 to 828 MHz reference and delivers a locked
differential LO of 2400 to 2484 MHz into the mixer. It is a subharmonic
injection-locked frequency tripler: a class-C thick-oxide pair, biased below
threshold, turns the reference into current pulses rich in the third harmonic,
and its drains sit on the tank of a cross-coupled NMOS LC oscillator that
locks to that harmonic. A loop in the bias block holds the pair's average
current by its gate bias, so the injection and the current barely follow the
reference power. A 4-bit MIM bank centres the free-running frequency once per
part, and a divide-by-16 prescaler gives the production tester a count of the
LO in test mode.

## 1. Block diagram

```
 refp ──┐ 1:2  ┌── gp ──┐                    vdd
        │ XFMR │        │ M1/M2 class-C, 5 V  │ coil 5 nH, Q 12, centre tap
 refn ──┘      └── gn ──┤ (pre-generator)  ┌──┴──┐
           centre tap   │                tankp  tankn ── b3..b0 (MIM bank)
           vcm ◄─ bias ◄── cs ─ R1 ─ vss   │ M3/M4 │
                │  └─u─► target ─ 7 units  │ xcp   │── buffer ── lop/lon (200 fF each)
                ├─ nb_osc ──────── tail ───┘       │      └─(AC)─ CML ÷2 ─ TSPC ÷2 ×3 ── divout
                ├─ nb_buf
                └─ nb_div (en = div_en and not pd)
```

Each block is one hand-written subcircuit under spice/. The coil and the
input transformer are lumped models and are never drawn. The core
(epilot_core) is drawn by layout/epilot_core.py, and every other block is
simulated from its schematic with estimated wire loads.

| Cell | Contents |
|---|---|
| epilot_bias | thick-oxide Vgs/R reference with start-up, pair current loop setting vcm, tail references, power-down and the prescaler's enable |
| epilot_core | M1/M2 pre-generator with its power-down switch, R1 (20 unit strips) with its sense port cs, the loop's target (7 unit strips) with its port target, M3/M4 cross-coupled pair, tail, 4-bit bank |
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
| refp, refn | input | reference, 800 to 828 MHz, -3 to +3 dBm from 100 ohm differential at every corner without mismatch; at ss_cold and -3 dBm a part on its own tester code can fail to lock at 2484 MHz (section 5.4) |
| lop, lon | output | LO, 2400 to 2484 MHz, into 200 fF per side |
| b3..b0 | input | bank code, 0 is the highest frequency |
| div_en | input | test mode: prescaler on |
| pd | input | power-down, active high: every current off, lop and lon at vdd |
| divout | output | f_LO/16 in test mode, low otherwise and in power-down |

## 3. Results

The figures below come from a CI run of commit 4f29bb2 in a clean clone
beside a copy of the specification's files, with an empty HOME (`bash
.ci/run`, which runs `make check`, so `signoff run` on
signoff/epilot_core.toml and signoff/epilot.toml). Both ended SIGNOFF PASS,
with every row of the macro met and every planted fault caught. The column
"Before" gives the same figure from the CI run of commit 12d5ef3, with the
earlier 24 um cross-coupled pair on a 1.5 mA tail (doc/failures.rst, note
39). The Source column gives what made each figure. "Macro" is the whole
macro in ngspice with the extracted core, its poly contacts added, and the
bias block, buffer and prescaler as schematics with estimated wire loads,
with pd held low but in the powerdown bench. "Model" is the Python model on
block runs of the same netlists. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, high resistors and capacitors) and ff_hot (1.98 V, 70 C, low
resistors and capacitors). doc/datasheet.rst holds the full tables, the
crossings, the mismatch spread and the curves.

| Figure | Source | Limit | tt | ss_cold | ff_hot | Before (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|---|
| Locked at 2442 MHz in test mode, count f_LO/16 within one (test_ok) | macro with the counter | 1 | 1 | 1 | 1 | 1, 1, 1 |
| Counter's count over 240 ns (36.63 expected) | macro with the counter | within one | 37 | 36 | 37 | 37, 36, 37 |
| Codes 0 and 15 start with the reference off, divout f_LO/16, read from 150 ns (free_start) | macro | 1 | 1 | 1 | 1 | 1, 0 on seed 6, 1 (commit 37253ab) |
| LO at code 15, free running (mV) | macro | | 471 | 457 | 456 | |
| Mismatch, 10 seeds: codes 0 and 15 start, least LO at code 15 (mV) | macro | 1 | | 1, 418 | | |
| Bank code of the lock bench | macro | | 6 | 3 | 11 | 6, 2, 10 |
| Locks at 2400 MHz, at 2484 MHz | macro | 1 | 1, 1 | 1, 1 | 1, 1 | all 1 |
| Locks at 2400 MHz, at 2484 MHz, reference at -3 dBm | macro | 1 at ss_cold | | 1, 1 | | 1, 1 at ss_cold |
| Locking range (MHz), edges bisected to 8 MHz | macro | 120 tt, 110 | 226 | 226 | 202 | 218, 210, 210 |
| Worst of 1st, 2nd, 4th harmonic rejection (dBc) | macro | 20 | 25.2 | 24.6 | 24.1 | 25.7, 25.8, 25.3 |
| The same, reference at +3 dBm (dBc) | macro | 20 at ff_hot, target 23 | | | 24.8 | 26.2 at ff_hot |
| LO amplitude, peak differential (mV) | macro | 500 | 767 | 824 | 739 | 825, 835, 730 |
| Supply current, normal mode (mA) | macro | 8.5 at tt | 7.00 | | | 7.20 |
| The same, reference at +3 dBm (mA) | macro | 8.5 at tt | 7.02 | | | 7.23 |
| Drop on R1 held by the pair current loop (mV) | macro | | 12.46 | 14.67 | 10.19 | 12.46, 14.67, 10.20 |
| Highest voltage on a 1.8 V device (V) | macro | 1.98 | 1.80008 | 1.62008 | 1.98 | 1.80008, 1.62008, 1.98 |
| Highest voltage on a 5 V device (V) | macro | 5.5 | 2.197 | 1.953 | 2.463 | 2.194, 1.977, 2.483 |
| Mismatch, 10 seeds: lock at both edges, least hrr2 (dBc) | macro | 1, 20 | | 1, 60.4 | | 1, 64.4 |
| Supply current in power-down, reference off (uA) | macro | 1 at tt | 0.0067 | | | 0.0067 |
| The same, reference on at 0 dBm (uA) | macro | 10 | 0.85 | 0.17 | 3.00 | 0.85, 0.17, 3.00 |
| Wake-up, pd falling to lock at 2442 MHz (ns) | macro | 1000 at ss_cold | | 89.7 | | 138.8 |
| Bias start-up, fast and slow ramps and on pd falling | bias schematic, pair stand-in | 1 | 1 | 1 | 1 | 1, 1, 1 |
| Bias reference loop phase margin (deg) | bias schematic | 45 | 92.1 | 113.5 | 65.8 | 91.7, 113.0, 65.4 |
| Pair current loop phase margin (deg) | macro's bias, core and buffer | 45 | 64.1 | 60.6 | 68.9 | 64.1, 60.6, 68.9 |
| Bank span of the core alone (MHz) | extracted core | 250 | 502.8 | 493.8 | 506.5 | 520.0, 514.2, 523.2 |
| Phase noise at 1 MHz, worse edge, estimate from .noise (dBc/Hz) | model | -128 at ss_cold | -130.40 | -130.39 | | -130.40, -130.41 |
| Locking range (MHz) | model | | 238.3 | 244.9 | | 206.3, 212.3 |
| Model's range against the transistors' at tt (%) | model, macro | 20 | +5.4 | | | -5.4 |
| Lock yield, 200 seeds (stretch) | model | 1 | | not measured in CI; 1.00 by `make yield` on commit 2aacb89 (section 5.7) | | 1.00 |
| Counter bench and reset test, failed checks | Icarus | 0 | 0 | | | 0 |
| Counter setup, hold slack, 5 % derate (ns) | OpenROAD, sky130hd slow and fast | 0 | 0.731, 0.210 | | | 0.731, 0.210 |
| Counter routing, antenna and unrouted violations | OpenROAD | 0 | 0 | | | 0 |

The drop on R1 is the pair's average current times R1 with its contacts
(12.34, 14.70 and 9.82 ohm), so the pair carries 1.01, 1.00 and 1.04 mA, as
before. The oscillator tail is 12 units of the bias block's u in place of
14, about 1.29 mA at typical, which with the wider pair sets a lower
fundamental current in the tank: the range grows by 8 and 16 MHz at tt and
ss_cold and falls by 8 MHz at ff_hot, the supply current falls by 0.2 mA,
and hrr_worst falls by 0.5 to 1.2 dB, since hrr1 follows the tank's swing.
The range bench stops at 8 MHz, so its figures read up to 16 MHz short. Its
pulls read -11, -19 and -7 MHz at tt, ss_cold and ff_hot, against the
tester's -19 MHz.

The freerun bench kicks the tank in test mode with the reference off and
reads codes 0 and 15 from divout and lop - lon from 150 to 200 ns, once a
dead tank's ring-down has died; a code has started when its LO keeps one
amplitude over the window and divout divides it by 16. The earlier pair
started at every code at the three corners but not on seed 6 at ss_cold,
nor at code 15 at two hot crossings with high R and C (section 5.5).

The gain margin of the pair current loop is 14.8, 13.5 and 17.0 dB at tt,
ss_cold and ff_hot, its unity-gain frequency 16.6, 18.5 and 13.4 MHz. The
startup bench brings the drop on R1 to 12.33, 14.56 and 10.03 mV on the slow
ramp, against targets of 12.27, 14.49 and 9.95 mV, and its third instance,
ramped with pd high, draws 1.8, 0.09 and 278 nA in power-down and starts
when pd falls. The lock bench's lock time, from the reference's start until
the phase stays within 5 degrees of its final value, is 18.75 to 26.25 ns at
the three corners. The highest 1.8 V device voltage at ff_hot is 1.98 V as
the bench prints it, the few microvolts over it coming from nodes held at a
rail (doc/failures.rst, notes 27 and 35).

The bank span row is the core's own configuration (signoff/epilot_core.toml):
the extracted core alone with the coil and transformer, an ideal tail
reference of 94 uA a unit and 0.48 V on the pair's centre tap. doc/tester.rst
reads the span of the whole macro at divout in test mode instead, 485.9 MHz
at tt in the same CI run. There the buffer's input and the 25 fF route load
each tank node and the bias block sets the tail, which narrows the span by
12 to 18 MHz.

The model picks code 7 at tt against the transistors' 6, and code 3 at
ss_cold like them. Its pull with the reference off is -29.3 and -30.7 MHz
against the range bench's -11 and -19 MHz, and its range is 5.4 % wider
than the transistors' at tt. The pre-generator's normalised third harmonic peaks at Id3/Idmax = 0.136
at a conduction angle of 98 degrees (`make conduction`, pair of commit
9a6773b), near the 100 degrees that Chen and Wu find (Section III). The pair
current loop holds the pair's average current, so as the reference grows the
conduction angle narrows and the third harmonic stays close to twice the
average current.

![Id3/Idmax against conduction angle](doc/conduction_angle.png)

signoff/pending holds three project findings that no sign-off row judges
yet: the TSPC stages' device voltages in steady test mode (section 5.9),
a TSPC node left floating in power-down with div_en high, and the bias
block's enable logic overshooting for 0.3 ns on a 0.1 ns pd edge
(doc/failures.rst, note 38).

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

The pair's common source (src) reaches R1 through the power-down switch
xsw, 80 fingers of 5 um on the axis between the resistor array and the
pair's ring. Its cs bus joins R1's top plate across the plate's width on
metal 2, and a metal 3 sheet over its src bus feeds nine risers up to the
pair's source bus, each crossing both tank buses and both gate bars alike.
The cs sense line leaves R1's plate on the axis and touches nothing above
it, so the switch's drop stays out of the drop that the pair current loop
senses. The thick-oxide inverter that drives the switch's gate (pd to pdb)
sits at the right end of its gate bar, the keeper xkeep at the left end, and
the vmid divider's pfet xpvm beside the left ends of the vdd bus and a new
pd bus under it. pd is a pin on metal 3 beside gn.

R1 and the pair current loop's target are drawn from one unit strip of
generic poly (w 2 um, l 8 um) in one array of 29 strips under the pair, on
the axis. R1 is 20 strips in parallel and the target 7 in series, placed
symmetrically among them (the axis and 4, 8 and 12 pitches either side), with
a dummy strip at each end. The loop holds the drop on R1 to the bias
block's unit u times the target, so the pair carries u x 140, and neither
the poly's sheet, its width bias nor its licons enter that ratio. R1's tops
join on a metal 2 plate with metal 3 over its outer parts, fed by the pair's
riser at the centre, and its bottoms drop onto a metal 2 plate that is the
vss bus. The target's links run on metal 1 under those plates, and its last
strip ties to the vss plate at one point. The cs sense line and the
target's port leave the array side by side on metal 3 and reach the bottom
edge as the pins cs and target. `python3 -m epilot.netlist` reads the
ratio back from the extraction after every build, and tests/test_unit_array.py
holds the schematic and the layout script to one unit.

![Core layout](doc/epilot_core_layout.png)

The p and n halves of each pair are drawn so that every tank and gate node
sees the same wiring as its partner:
- the pair's buses run tankn, cs, tankp and those of the cross-coupled rows
  tankn, tail, tankp, so each gate bar faces its own drain's bus;
- both gate bars of a row span every active finger, and the gp and gn lines
  both rise to the top bar;
- the cs and tail risers cross both tank buses and both gate bars alike;
- nb_osc comes down on both sides of the axis, and the tail's gate bar faces
  the pair ring with its ground bus towards the cross-coupled rows;
- ground bands of equal height lie on metal 2 above and below the pair ring.

The lower band widens into two metal 2 plates down to the vss bus, so the
pair's tap ring no longer reaches ground through two narrow stubs only. The p
and n switch sources of the bank meet through a ground line 1.6 um wide in
each half and a metal 4 strap over the bottom buses, 10.4 um tall and joined
to the vss bus at eight places. The 0.8 um metal 2 bus alone was about 24 ohm
from end to end by its sheet resistance. By the same reckoning the strap is
about 0.7 ohm, and the whole return between the two bit 3 switches about 2
ohm with the ground lines and their vias, against the 8.3 ohm of the two
switches in series. Magic extracts no resistance here.

The cross-coupled pair is 64 um a side in 16 fingers of 4 um, in two
common-centroid rows of ABBA BAAB per eight fingers. The layout measures
22,436 um2 and passes Magic's and KLayout's DRC with no error and netgen's
LVS (`signoff run signoff/epilot_core.toml` in the CI run of commit
4f29bb2, which also read bank spans of 502.8, 493.8 and 506.5 MHz at tt,
ss_cold and ff_hot). `make coupling` prints the extracted capacitance of
each tank and gate node to each neighbouring net and the worst p/n mismatch,
and fails above 5 %. Couplings under 1 fF on both sides are printed but not
judged. The largest couplings with the resistor array (commit 85cb4ea) and
with the power-down switch (commit 6a62149), where the pair's source bus is
src rather than cs, are given below, from `signoff extract` and `make
coupling`, with a third pair of columns for the 64 um cross-coupled pair
(commit 4f29bb2).

| Coupling | With the array, p (fF) | n (fF) | With the switch, p (fF) | n (fF) | 64 um pair, p (fF) | n (fF) |
|---|---|---|---|---|---|---|
| tank to its own gate | 10.28 | 10.27 | 10.37 | 10.37 | 10.37 | 10.37 |
| tank to the other gate | 1.33 | 1.33 | 1.32 | 1.33 | 1.32 | 1.33 |
| tank to the pair's source (cs, then src) | 18.21 | 18.30 | 20.82 | 20.86 | 20.82 | 20.86 |
| tank to tail | 7.55 | 7.72 | 7.55 | 7.72 | 16.38 | 16.53 |
| tank to vss | 30.25 | 30.46 | 31.31 | 31.58 | 32.79 | 33.37 |
| gate to the pair's source | 12.03 | 12.08 | 15.82 | 15.59 | 15.82 | 15.59 |
| gate to vss | 25.32 | 25.25 | 24.97 | 24.85 | 24.97 | 24.85 |
| tank to nb_osc | 0.43 | 0.38 | 0.42 | 0.37 | 0.51 | 0.36 |
| gate to nb_osc | 0.56 | 0.48 | 0.50 | 0.44 | 0.50 | 0.44 |
| gate to pd | | | 0.34 | 0.37 | 0.34 | 0.37 |

With the 64 um pair the worst judged mismatch is 1.7 % (tank to vss) and
the tank to tail coupling has doubled with the pair's wider rows. Before it,
the worst was 2.3 % (tank to tail) in both, against 34.3 %
before the layout was mirrored (commit 79c7285), and 1.5 % between the
gates' couplings to src. gn alone sees 0.16 fF from pdb, under the 1 fF
floor. The extraction adds the following capacitance to each tank node,
summed over every other net.

| Node | With the array (fF) | With the switch (fF) | 64 um pair (fF) | Plan (fF) |
|---|---|---|---|---|
| tankp | 131.4 | 135.2 | 147.2 | 40 |
| tankn | 131.9 | 135.6 | 147.8 | 40 |

The switch measures 1.92, 2.15 and 2.03 ohm on at tt, ss_cold and ff_hot
between src and cs in the extraction, as in the schematic, with 1 mA forced
from src to cs (a DC deck on the core's merged netlist, run once by hand).
It adds to R1's degeneration of the third harmonic: the range bench at tt
on the schematic core, with code 9 held, read 234 MHz without the switch
(commit 953705f) and 226 MHz with it (commit d7f8839), one 8 MHz step.
By the drawn squares, the metal from the pair's source bus to the switch is
about 0.07 ohm, where the single riser on the axis before it was about 1.6
to 2 ohm, which Magic's extraction never carried.

Magic's sky130A technology file applies its overlap rule for metal 4 over
metal 3 under each MIM top plate as well, where the capacitor's own plate
shields it. `make mim_overlap` extracts each capacitor size of the core
alone, through `signoff extract` as the core is, and reads the capacitance
between its two plates on top of the device. The figures below come from
`make mim_overlap` on the sizes of commit b6236ab, and for the fixed half of
0.210 pF on those of commit 4f29bb2.

| Capacitor (um) | Use | Excess (fF) |
|---|---|---|
| 4.87 x 4.87 | bit 0 | 2.492 |
| 6.96 x 6.96 | bit 1 | 4.808 |
| 9.91 x 9.91 | bit 2 | 9.326 |
| 14.1 x 14.1 | bit 3 | 18.258 |
| 15.4 x 6.6 | each fixed half | 9.412 |

The same target writes build/extracted/epilot_core_nooverlap.spice, the
merged netlist with each capacitor's excess taken off the capacitance between
its two plate nets and every other capacitor kept. That removes 53.7 fF from
each tank node. The sign-off still simulates Magic's netlist, so the bank is
centred for both (doc/failures.rst, note 25). `make headroom` runs the
tester's code search at the three corners and five crossings, once on
Magic's netlist and once without the excess. Its results on commit 2aacb89
(the netlists of the CI run of commit 4f29bb2) are listed below, with the room that the
search leaves: how far the whole bank may move down before code 0, and up
before code 15, misses the tester's target.

| Point | Magic: code, room down, room up (MHz) | Without the excess: code, room down, room up (MHz) |
|---|---|---|
| tt | 6, 232, 252 | 8, 276, 209 |
| ss_cold | 3, 102, 372 | 4, 139, 336 |
| ff_hot | 11, 373, 120 | 12, 423, 69 |
| ss, 1.62 V, 70 C | 6, 231, 249 | 8, 274, 207 |
| ff, 1.98 V, 0 C | 6, 240, 252 | 8, 282, 209 |
| ff, 1.62 V, 70 C | 7, 244, 245 | 8, 287, 203 |
| ss, low R and C, 1.62 V, 0 C | 10, 340, 143 | 11, 390, 92 |
| ff, high R and C, 1.98 V, 70 C | 3, 138, 354 | 4, 173, 318 |

The code stays between 3 and 12, at least two steps from either end, in
both cases. The least room is 69 MHz up at ff_hot without the excess, two to
three steps of the bank near code 12, and 92 MHz up at ss with low R and C
without it. The code search reads each code within 60 ns of the kick,
which gives the frequency of a running tank only because every code starts
(section 5.5). Magic extracts a
device per finger, so layout/merge_fingers.py merges the fingers of each
device before the macro's benches simulate it, keeping every extracted
capacitor (note 9). The sign-off checks that this netlist matches the
schematic and keeps Magic's capacitance.

## 5. Crossings

`make crossings` runs, once and outside CI, the lock, startup and stability
benches at six crossings of the corner ranges (benches/crossings.toml), the
freerun bench and the production test's code choice with both band edges
at the three hot crossings, the
lock bench at the three corners from -6 to +6 dBm, the lock and range benches
with and without the poly contacts (benches/contacts.toml), the pair current
loop's step response (benches/step.toml), the lock bench's ten mismatch
seeds at ss_cold at -3 dBm, and the held code: the lock bench's code at each
process at 1.8 V and 27 C, then the lock bench with that code at 1.62 and
1.98 V and at 0 and 70 C. Every figure here is on the extracted core.
Since the cross-coupled pair became 64 um on a 1.29 mA tail (commit
4f29bb2), the crossings, the hot crossings' start-up and code choice, the
seeds at -3 dBm and the held code have been run again (commit 2aacb89).
The poly contacts, the loop's step, the reference power from -6 to +6 dBm,
the wake-up beyond its row and power-down in test mode (sections 5.1 to
5.3, 5.8 and 5.9) were not, and their figures are those of the 24 um pair
on the commits that they name.

### 5.1 Poly contacts

The contacts case runs the lock and range benches on the core's netlist with
the licons of every generic poly strip (as CI simulates it) and without them,
on commit f1783cb, whose netlists are those of the CI run (`make crossings`, its contacts lines). The results are
listed below.

| Run | With contacts | Without contacts |
|---|---|---|
| tt, 0 dBm: locked 2400, 2484; hrr_worst (dBc); idd (mA); drop on R1 (mV) | 1, 1; 25.8; 7.21; 12.46 | 1, 1; 25.8; 7.21; 9.63 |
| tt: range (MHz), edges (MHz), pull (MHz) | 226, 2329.9 to 2555.9, -19 | 246, 2319.9 to 2565.9, -19 |
| ss_cold, -3 dBm: locked 2400, 2484; hrr_worst (dBc); drop on R1 (mV) | 1, 1; 24.9; 14.66 | 1, 1; 24.9; 10.68 |

The drops on R1 are 12.46 and 9.63 mV at typical for R1 of 12.34 and
9.38 ohm, 1.010 and 1.027 mA, so the pair's current holds within 2 % with
and without the contacts. The range still narrows by 20 MHz with them,
because R1's own value, 12.3 against 9.4 ohm, degenerates the third
harmonic more. Before the unit array the same contacts took the typical
range from 248 to 110 MHz and lost 2484 MHz at 0 dBm (doc/failures.rst,
note 30). The range runs were bisected to 2 MHz, on the design before the
range bench's resolution was set to 8 MHz.

The lock runs were repeated with the power-down switch in the pair's source
path (commit e67bd7c, with the inverter's two devices set to thick oxide in
its extraction as commit 6a62149 then drew them). The drops on R1 read
12.459 and 9.637 mV at tt at 0 dBm, with and without the contacts, and
14.655 and 10.686 mV at ss_cold at -3 dBm, against 12.46, 9.63, 14.66 and
10.68 mV before it. The pair's current moved by under 0.1 %, because cs is
taken below the switch. Every run locked at both edges, with hrr_worst
of 25.7 dBc at tt and 24.9 dBc at ss_cold with and without the contacts.

### 5.2 Pair current loop in use

The step bench locks the macro at 2442 MHz, steps the reference up by 1 dB
at 150 ns and back down at 300 ns, and reads vcm, averaged over each
reference period, on commit f1783cb. The results are listed below.

| Corner | code | vcm at 0 dBm (V) | step (mV) | overshoot up, down (% of the step) | settling to 1 % of the step, up, down (ns) | locked |
|---|---|---|---|---|---|---|
| tt | 6 | 0.457 | -60.7 | 0.003, 0.002 | 38.1, 44.2 | 1 |
| ss_cold | 2 | 0.536 | -61.5 | 0.005, 0.004 | 34.4, 43.0 | 1 |
| ff_hot | 11 | 0.362 | -60.1 | 0.002, 0.002 | 51.6, 56.5 | 1 |

The loop settles within 57 ns, with an overshoot under 0.01 % of the step,
at every corner while locked, against the phase margins of 60.0 to 68.4 degrees that the
stability bench reads with the reference off.

### 5.3 Reference power

The lock bench ran at the three corners at -6, -3, -2, +2, +3, +4, +5 and
+6 dBm on commit f1783cb, and the 0 dBm points come from the CI run of
section 3. `python3 -m epilot.ref_rating` reads the worst device voltages of
those runs. The results are listed below, each cell giving both edges
locked, hrr_worst (dBc), idd (mA) and the highest voltage on a 1.8 V device
(V).

| dBm | tt | ss_cold | ff_hot |
|---|---|---|---|
| -6 | yes, 24.2, 7.18, 1.80004 | 2400 lost, 19.8, 6.76, 1.62005 | 2484 lost, 17.6, 7.54, 1.98 |
| -3 | yes, 25.2, 7.19, 1.80005 | yes, 24.9, 6.79, 1.62006 | yes, 24.0, 7.55, 1.98 |
| -2 | yes, 25.4, 7.20, 1.80006 | yes, 25.2, 6.80, 1.62007 | yes, 24.3, 7.55, 1.98 |
| 0 | yes, 25.8, 7.21, 1.80008 | yes, 25.9, 6.82, 1.62008 | yes, 24.7, 7.56, 1.98 |
| +2 | yes, 26.5, 7.22, 1.8001 | yes, 26.4, 6.85, 1.62009 | yes, 25.0, 7.57, 1.98001 |
| +3 | yes, 26.9, 7.23, 1.80011 | yes, 26.6, 6.86, 1.6201 | yes, 25.2, 7.58, 1.98001 |
| +4 | yes, 27.5, 7.24, 1.80013 | yes, 26.8, 6.87, 1.62012 | yes, 25.2, 7.66, 1.98001 |
| +5 | yes, 27.8, 7.31, 1.80015 | yes, 27.0, 6.89, 1.62014 | yes, 23.0, 8.18, 1.98439 |
| +6 | yes, 24.6, 8.03, 1.81323 | yes, 26.9, 7.10, 1.64219 | yes, 19.3, 9.24, 1.99905 |

Without mismatch, every corner locks at both band edges from -3 to +3 dBm with hrr_worst of
24.0 dBc or more. The loop holds the drop on R1 within 1.6 % from -6 to
+3 dBm at every corner (10.14 to 10.30 mV at ff_hot), and within 1 % up to
+5 dBm at ss_cold. The drop has begun to rise at +4 dBm at ff_hot
(11.00 mV) and at +5 dBm at tt (13.46 mV), and past that vcm reaches ground
and the loop runs out of range: at +5 dBm at
ff_hot the drop is 15.7 mV, the current 8.18 mA and xp_load, whose drain is
vcm, passes 1.98 V by 4.4 mV, and at +6 dBm hrr1 falls to 19.3 dBc. Read
strictly to the printed figure, the highest power at which every device
stays within 1.98 V at every corner is 0 dBm among the powers run: from
+2 dBm the nodes that are held at a rail at ff_hot (nb_div under xn_clamp,
and the prescaler's convert_out) carry 5 to 10 uV of LO ripple past the
rail, while the supply is itself 1.98 V, and the worst device reads
1.98001 V. That excess is a few microvolts of ripple and is recorded
rather than mended (doc/failures.rst, note 27). Below the window, ss_cold
loses 2400 MHz and ff_hot 2484 MHz at -6 dBm.

### 5.4 Mismatch at -3 dBm

The lock bench ran its ten fixed mismatch seeds at ss_cold with the
reference at -3 dBm on commit 2aacb89, each on the corner's code 3 only,
not on the code that its own counts give. With the earlier 24 um pair one
of the ten seeds, given code 3 by its own counts, did not lock at 2484 MHz
at -3 dBm on it, so a part on its own tester code can fail there. Every
seed locked at both band edges, with hrr2 of 61.4 to 77.2 dBc and
hrr_worst of 22.4 to 25.5 dBc. The drop on R1, which the pair current loop
holds, read 11.72 to 17.13 mV against 14.66 mV without mismatch, a mean of
14.28 mV and a spread of 13.2 % per sigma. R1's twenty strips vary far less
than that, so the pair's current spreads by about the same, which is the
loop's input offset (Epilot architecture, section 11.4).

### 5.5 Crossings and held code

The lock, startup and stability benches ran at the six crossings on commit
2aacb89, whose circuits are those of the CI run of section 3, and at the
three hot crossings the freerun bench and the production test's code choice
(the tester bench, which reads divout from 150 to 200 ns at each code it
needs and fails on a code that has not started) followed by both band
edges on the code that it returns. The results are listed below.

| Point | code | locked 2400, 2484 | vout (mV) | hrr_worst (dBc) | idd (mA) | drop on R1 (mV) | lock time (ns) | bias, pair loop phase margin (deg) | started | 1.8 V device (V) | LO at codes 0, 15 free running (mV); tester's code, edges |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | 6 | 1, 1 | 711 | 23.7 | 6.85 | 13.27 | 30.0 | 77.6, 66.5 | 1 | 1.6201 | 571, 427; 6, locked |
| ss, high R and C, 1.62 V, 70 C | 3 | 1, 1 | 701 | 24.8 | 5.99 | 14.05 | 31.3 | 84.8, 67.6 | 1 | 1.6201 | 525, 344; 3, locked |
| ff, 1.98 V, 0 C | 6 | 1, 1 | 818 | 25.8 | 6.89 | 11.62 | 21.3 | 101.6, 62.6 | 1 | 1.9801 | |
| ff, 1.62 V, 70 C | 7 | 1, 1 | 642 | 24.3 | 5.94 | 11.14 | 28.8 | 74.2, 69.8 | 1 | 1.62 | |
| ss, low R and C, 1.62 V, 0 C | 10 | 1, 1 | 877 | 19.7 | 8.81 | 12.74 | 15.0 | 93.2, 58.7 | 1 | 1.6201 | |
| ff, high R and C, 1.98 V, 70 C | 3 | 1, 1 | 610 | 26.4 | 5.34 | 11.79 | 45.0 | 80.1, 70.8 | 1 | 1.98 | 490, 277; 3, locked |

Every crossing locks at both band edges, and at the hot crossings every
end code starts and the tester's code locks at both edges. With the earlier
24 um pair, on commit 37253ab, code 15 did not start at ss with high R and
C nor at ff with high R and C (0.44 and 0.41 mV), and the tester's choice
failed on it there. With ss transistors and low resistors and capacitors,
every current of the bias block rises with 1/R, so the macro draws 8.81 mA
and hrr_worst falls to 19.7 dBc, under the 20 dBc of the hrr row, which
holds at the corners. It read 21.2 dBc with the earlier pair on its 1.5 mA
tail, and it stands in signoff/pending (doc/failures.rst, note 39). At ff,
1.98 V and 0 C the worst 1.8 V device reads 1.9801 V, 0.1 mV over its
rating, on the bias block's divider-tail switch xp_switch, whose source
div_src the mirror pulls towards vdd while the prescaler is off
(doc/failures.rst, note 27).

The held code ran on commit 2aacb89 too. The lock bench's code at 1.8 V and
27 C was 6 at tt, 3 at ss and 10 at ff (free runs of 2433.5, 2421.1 and
2429.0 MHz), and each part was then run with its code at the four extremes,
listed below.

| Process, code | 0 C, 1.62 V | 0 C, 1.98 V | 70 C, 1.62 V | 70 C, 1.98 V |
|---|---|---|---|---|
| tt, 6: locked, free run (MHz), hrr_worst (dBc), 1.8 V device (V) | yes, 2425.3, 24.1, 1.6201 | yes, 2430.3, 25.3, 1.98009 | yes, 2436.6, 24.7, 1.62005 | yes, 2441.5, 25.8, 1.98003 |
| ss, 3 | yes, 2413.1, 24.6, 1.62008 | yes, 2418.4, 26.0, 1.98008 | yes, 2424.0, 24.8, 1.62006 | yes, 2429.3, 26.0, 1.98005 |
| ff, 10 | yes, 2421.0, 22.4, 1.62014 | yes, 2425.2, 23.3, 1.98013 | yes, 2432.9, 23.7, 1.62003 | yes, 2437.1, 24.8, 1.98 |

Every part locks at both band edges at every extreme with the code chosen at
1.8 V and 27 C, and its free run moves by -8.2 to +8.2 MHz from the value at
1.8 V and 27 C. The ff part's code 10 is the one that the tester's read of
divout picks at ff_hot (section 3), so these runs also cover that code at
the band edges. hrr_worst is least at ff, 0 C and 1.62 V, 22.4 dBc, over
the 20 dBc of the hrr row. At 1.98 V the worst 1.8 V device reads 30 to
130 uV over 1.98 V at all but one extreme, the microvolt class of
doc/failures.rst, note 35, which the row vstress at the corners does not
see.

### 5.6 Lock range against reference power

`make power_png` bisects both lock edges at -3, -1.5, 0, +1.5 and +3 dBm at
the three corners and runs the model at -3, 0 and +3 dBm. It was last run
on commit a103264, before the unit array, and was not run again for this
design. There the range grew from 184 to 298 MHz at tt, from 192 to 290 MHz
at ss_cold and from 160 to 280 MHz at ff_hot over the window, and the
model's range lay 11.4 to 14.3 % below the transistors' at -3 dBm, 1.4 to
7.4 % below at 0 dBm, and from 5.0 % below to 5.2 % above at +3 dBm. On
this design the lock bench of section 5.3 locks both band edges over the
same window at every corner.

![Lock edges against reference power](doc/lock_range_power.png)

### 5.7 Model yield

`make yield` ran the model's 200 fixed mismatch seeds at ss_cold on commit
2aacb89. Every seed locks at both band edges (lock_yield 1), and the
narrowest margins are 24.3 MHz below 2400 MHz and 34.4 MHz above 2484 MHz.
The model's range spreads from 172.2 to 350.4 MHz (33.7 MHz per sigma), and
its code is 3 or 4.

### 5.8 Power-down and wake-up

The powerdown bench holds pd high from the start of a transient, reads the
mean supply current over 39.5 ns with the reference off and then with it on,
lets pd fall at 40 ns and times the LO's return to the lock rule at 2442 MHz
with the corner's code. CI runs its wake-up at ss_cold only (the row wake).
`make crossings` runs it at tt and ff_hot and at -3 and +3 dBm at every
corner, on commit 6a62149, with the results below.

| Corner | Reference (dBm) | Code | idd_pd, reference off (uA) | idd_pd_ref (uA) | src in power-down (mV) | wake_ns |
|---|---|---|---|---|---|---|
| tt | 0 | 6 | 0.0067 | 0.85 | 30.5 | 94.6 |
| tt | -3 | 6 | 0.0067 | 0.089 | 4.7 | 108.1 |
| tt | +3 | 6 | 0.0067 | 2.78 | 163.4 | 84.8 |
| ss_cold | -3 | 2 | 0.0002 | 0.0086 | 1.7 | 146.2 |
| ss_cold | +3 | 2 | 0.0002 | 1.97 | 96.6 | 136.4 |
| ff_hot | 0 | 10 | 0.853 | 3.00 | 97.6 | 67.6 |
| ff_hot | -3 | 10 | 0.853 | 1.57 | 25.7 | 77.4 |
| ff_hot | +3 | 10 | 0.853 | 4.58 | 254.5 | 41.8 |

Every run locked again, the slowest in 146 ns at ss_cold at -3 dBm against
the 1000 ns of the row. With the reference on, the only current left is
the pair's, which charges its open source node (src) on the reference's
peaks until the keeper xkeep balances it, so it grows with the reference.
With the reference off the current is leakage, 0.85 uA at ff_hot. tankp,
tankn, lop and lon rest at vdd, vcm, the tail lines and divout within 0.2 mV
of vss, and the bias's mirror gate at vdd. The bank bit pins are not in
these figures: each high bit draws about 11 uA through its gate divider
(22.5 uA at tt with code 6), so the bits should be driven low in
power-down.

### 5.9 Power-down in test mode

The pdtest bench (benches/pdtest.toml) locks the macro at 2442 MHz in test
mode on the corner's code, then raises pd once while divout is high (hi)
and once while it is low (lo), each for 60 ns, and lets it fall. It prints
each TSPC stage's dynamic nodes and divout at the end of power-down, and the
counter's next reading over 12 tester-clock cycles opened at least 150 ns
after pd falls. `make crossings` ran it on commit 2f86fe7, with the results
below.

| Corner | Code | divout at pd rising, hi and lo (V) | divout low in power-down | Nodes at their rails | Count, hi and lo (36.63 expected) | LO locked again after (ns) |
|---|---|---|---|---|---|---|
| tt | 6 | 1.800, 0.000 | 1, 1 | 1, 1 | 36, 37 | 40.5 |
| ss_cold | 2 | 1.620, 0.000 | 1, 1 | 1, 1 | 37, 37 | 66.3 |
| ff_hot | 10 | 1.980, 0.000 | 1, 1 | 1, 1 | 37, 36 | 31.9 |

At every corner and both phases, every TSPC stage ends power-down with its
first node at vss and its second and state nodes at vdd, div2 and divout at
vss and convert_out at vdd, so the counter's next reading is f_LO/16 within
one. The bench does not print each stage's second_mid, between the two
series NMOS of its second node, which the stopped clock leaves at -0.13 to
-0.29 V with nothing holding it (a helper's runs on the schematic core,
signoff/pending). The supply current over the 60 ns is the shutdown's, 104 to 124 uA on
average and 12 to 14 uA over its last 8 reference periods, still falling.
The same bench prints the highest voltage between any two terminals of the
prescaler's devices in steady test mode: 2.072, 1.861 and 2.263 V at tt,
ss_cold and ff_hot, on the TSPC stages' series devices, which no sign-off row
covers yet (signoff/pending, doc/failures.rst note 38).

## 6. Tools

The project needs the machine's ngspice 45 (with XSPICE's d_cosim), Icarus
Verilog 13, Yosys with read_slang, OpenROAD with its flow scripts in
$FLOW_HOME, Magic and netgen, the SKY130 PDK under $PDK_ROOT, KLayout's
Python module in $PYTHON_EXE (for the layout picture only), and `signoff`,
the project's sign-off command. Python packages are listed in
requirements.txt and installed by `make setup`, which CI runs first. Only a
run whose last line is SIGNOFF PASS is signed off.

## 7. Use

`make setup` installs the Python packages. `make` runs the lock bench at
typical through `signoff sim`. `make check` runs the unit tests, builds the
core's GDS and its extraction, and runs the whole sign-off of the core and of
the macro, which is what CI runs through `.ci/run`. One bench at a time:
`make range`, `make whole`, `make startup`, `make stability`, `make model`
(slow corner), `make counter`, `make flow`, `make powerdown` (the power-down
currents at every corner and the wake-up at ss_cold). `make coupling` and `make
mim_overlap` read the core's extraction (section 4). Records outside CI: `make yield`
(the model over 200 seeds), `make crossings` (section 5), `make headroom`
(section 4), `make cosim` (the counter under
ngspice on an ideal divout), `make ports` (the port figures of the
datasheet, section 5.1), and `make plots`, which draws the datasheet's
curves (`conduction`, `bank_png`, `power_png`, `spectrum_png`,
`phase_noise_png`, `layout_png`, `wake_png`). Benches run only through `signoff sim` or
`signoff run`, which supply the models, the corner and ngspice's settings.
The production test is in doc/tester.rst.

## 8. Verification

Every bench of the macro runs the whole macro in ngspice with every analog
block as transistors. The lock, range and whole benches are Python commands
(`python3 -m epilot.benches NAME`) that pick the bank code as the tester
does. The reference is turned off, codes 0 and 15 are read first and must lie
at least 250 MHz apart, and the code whose free-running frequency is nearest
2442 MHz plus a pull of -19 MHz is found by interpolation in 1/f^2. With the
reference off the pair current loop holds the pair in class A, which puts
the free run below the locked centre, so the pull is negative. The pull, and
the half range of 113 MHz from which the range bench predicts its edges,
come from the range bench at typical on the extracted core with its poly
contacts, bisected to 2 MHz (`signoff sim` on commit 85cb4ea), which read
-19 MHz and 226 MHz. The specification fixes the code once per corner, so a
mismatch seed of the lock bench reads one free run at its corner's code
(CORNER_CODES in epilot/benches.py: tt 6, ss_cold 2, ff_hot 10) in place of
the search, and a nominal run at a corner of that table fails if its own
search picks another code. A code held from an earlier
search can be given to the lock bench as the parameter code, which `make
crossings` does for the held-code record (epilot/held_code.py). The whole
bench reads these frequencies from divout in test mode, as the tester
does, and the others from lop and lon. In the whole bench the counter itself
counts divout: rtl/epilot_counter.sv runs in Icarus inside the ngspice run
through d_cosim, behind bridges with set delays and thresholds at vdd/2, over
12 cycles of a 50 MHz tester clock (epilot/cosim.py).

A run counts as locked when that code oscillates with the reference off and
the phase of the LO against three times the reference, taken once per whole
reference period, drifts by less than 5 degrees over at least 100 ns. The
range bench predicts each edge, checks the bracket, and bisects it to
8 MHz with static runs, reporting the locked end, so the range reads at most
16 MHz short and never long. The startup and stability benches are plain decks. The
stability bench takes the gain of both loops of the bias block by Tian's
method with the DC loops closed: the bias reference's loop broken at the gate
stopper of xn_amp, and the pair current loop at the gate stopper of xp_sense,
closed through the drawn core, the coil and the transformer with the
reference off. The startup bench ramps the bias block with a DC stand-in of
the pair, R1 and the target chain, and requires the drop on R1 to reach its
target on both ramps.

The core's netlist that every macro bench simulates is Magic's extraction
with the fingers of each device merged (layout/merge_fingers.py) and the
licons of every generic poly strip added by epilot/contacts.py: twice the
corner's rcp1 over the licons at one end, as the model's series parameter
r, which the kit's combined models take. Magic's generator draws 5 licons at
each end of the 2 um strip, so each strip gains 2 rcp1/5, 58.1 ohm at
typical. The same script adds the metal that the layout can't avoid between
the sense points and the strips, 0.06 ohm in R1's path and 11 ohm in the
target's, as one resistor each. The core's own sign-off
(signoff/epilot_core.toml) simulates Magic's extraction as it is, without
the contacts: `make extracted` extracts the core through that
configuration, and `signoff extract` refuses a configuration that names a
netlist not yet written. Its one row, the bank span, biases the pair from
the bench at a fixed gate bias, where R1 sets only the pair's class-A
current.

The model bench (`python3 -m epilot.model_bench`) drives one interactive
ngspice process a sample and keeps the commands it sent, so each run folder
holds replay.sp, a plain deck that repeats the run in batch. It first runs
the core for 60 ns with the reference on and the tank forced, reads the vcm
that the loop settles to and holds it for every run after. It picks its code
from the tank with the reference off, where the loop holds the pair in class
A, and takes Q, H0 and the range from the tank at the locked gate bias. A
mismatch seed skips the noise runs, and in CI the model's seeds print no
figure (the entry model_seeds of signoff/epilot.toml), so the stretch row
lock_yield is noted as not measured there and `make yield` runs the 200
seeds. The counter bench
compiles the counter's testbench and reset test with Icarus, and the flow
bench runs the stock OpenROAD flow for sky130hd (flow/config.mk) and times
the routed counter with OpenSTA at the slow and fast corners, one at a time,
with a 5 % derate.

Four planted faults are in place, each a patch in tests/faults/ applied to a
copy. bias_startup ties the start-up device's gate to the wrong node and must
fail the startup row. model_target_mirror writes the mirror device that
feeds the core's target chain with a length of 5 um for 0.5 um, which holds
the pair at about a tenth of its current, and must fail the model's
phase-noise row.
counter_stale_count clears the count on a divout edge and must fail the
counter bench. layout_bank_gate wires the gates of the bit-1 bank switches to
the bit-2 gate line in the layout script and must fail LVS.

The design review of the plan, of the test procedure and of the first
circuit is kept in doc/design_review.rst, and each design failure in
doc/failures.rst.

### 8.1 Simulation time

Every transient of the macro is budgeted in simulated time at a 5 ps step:
30 ns for a free-running read (60 ns from divout), 150 ns for a locked run,
395 ns for the whole bench, and 39.5 ns in power-down plus 400 ns after pd
falls for the powerdown bench (a second run to 1100 ns only if the first has
not locked). The freerun bench's start-up read runs 200 ns at a 10 ps step
for each end code. The CPU time of each command bench in the CI run of
commit 4f29bb2, summed from the cpu_s figure of its runs, is given below
beside that of the CI run of commit 5d19cf1.

| Bench | Runs | CPU-minutes | Before |
|---|---|---|---|
| lock | 3 corners, 10 seeds on the corner's code, and -3 dBm at ss_cold and +3 dBm at tt and ff_hot | 54.3 | 57.7 |
| range | 3 corners, edges bisected to 8 MHz | 28.1 | 33.1 |
| whole | 3 corners | 19.9 | 21.2 |
| freerun | 3 corners and 10 seeds at ss_cold, reads to 230 ns | 27.0 | |
| powerdown | 3 corners, the wake-up at ss_cold only | 5.0 | 5.1 |
| model | 2 corners, 200 seeds that print no figure | under 1 | under 1 |
| flow | once | 4.0 | 4.5 |
| counter | once | under 0.1 | under 0.1 |
| faults | buffer_divider_on (powerdown at tt) and model_target_mirror | 0.9 | 0.8 |

The whole of `bash .ci/run`, builds, plain decks and faults included, took
21.9 minutes of wall time and 147.5 CPU-minutes (user and system time of
the run, 8,734 and 114 s) on 8 cores on an otherwise idle machine, against
23.2 minutes and 132.4 CPU-minutes for commit 5d19cf1. The freerun bench
added 27.0 CPU-minutes, and the other benches took 8 % less than before.
That left CI only 2.5 CPU-minutes under its 150, so commit 2aacb89 reads
the start-up over 150 to 200 ns in place of 150 to 230 ns, which cuts the
freerun bench's simulated time by 13 % with the same figures to four digits
at tt and ss_cold (`signoff sim` of the freerun bench). On a 2-core machine
with both cores busy the run is about 74 minutes, under CI's 120 minutes.
The cpu_s sums leave out the model's own process and signoff's work, which
the user and system time include.

Each lever below was measured with `signoff sim` on the design of commit
627a012, one bench and one corner at a time, with at most three runs side by
side, before it was adopted. The CPU time of one run varies by about 10 %
with the load on the machine, so ngspice's count of transient timepoints is
given beside it. Each timepoint takes close to three Newton iterations.

| Change | CPU before | CPU after | Figures before and after | Decision |
|---|---|---|---|---|
| The model's 200 mismatch seeds print no figure in CI (model_seeds in signoff/epilot.toml) and run in `make yield` | 31.6 CPU-min in CI (a103264), 10.8 to 12.1 CPU-s a seed | 1.8 CPU-min for ss_cold and 200 skipped seeds under `signoff run` | phase_noise -130.415 dBc/Hz unchanged; lock_yield noted as not measured, the spec check passes | adopted |
| The lock bench's mismatch seeds hold the corner's code (CORNER_CODES in epilot/benches.py) | 32.4 CPU-min for 10 seeds at ss_cold, 84,104 timepoints a seed | 24.2 CPU-min, 66,038 timepoints a seed | every seed locks at both edges either way; least hrr2 64.59 and 62.16 dBc | adopted |
| The range bench bisects each edge to 8 MHz, reporting the locked end | 38.2 CPU-min for 3 corners, 1,002,512 timepoints | 25.9 CPU-min, 642,416 timepoints | range 248, 250, 230 MHz and 248, 248, 224 MHz (rows 120 and 110) | adopted |
| A time step of 6.25 or 7.5 ps | lock at tt 187.6 CPU-s, 84,104 timepoints | 173.7 and 143.2 CPU-s, 67,308 and 56,112 timepoints | locked phase 0.6 and 1.3 degrees off (0.5 allowed); the upper range edge one step lower | kept at 5 ps |
| reltol of 2e-3 | 89,998 Newton iterations a locked run | 89,965 | unchanged to five digits | not adopted |

The three seeds (1, 3 and 8) that chose code 3 in their own search lock at
both edges on code 2 too, and seed 3's hrr2 falls from 64.59 to 62.16 dBc;
the others give the same figures either way. A nominal run at a corner of
the code table fails when its own search picks another code, so the table
can't go stale unseen. The larger steps move the locked phase and the free
run (by 0.64 and 1.42 MHz) about as the square of the step, as the
trapezoidal rule's frequency error does, and a range probe near 2567 MHz
that read a drift of 4.94 degrees at 5 ps read 5.23 and 5.56 degrees. The
step and not the Newton tolerance sets the timepoints, so reltol does not
help. Note that `signoff sim` on the model bench with samples and the
default setting exits 1, since it counts each skipped seed as a failed run,
while `signoff run` passes the spec check in the same case. Every make
target but `make yield` runs the model with `--samples 0`.
