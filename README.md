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
input transformer are lumped models and are never drawn.

| Cell | Contents |
|---|---|
| epilot_bias | thick-oxide Vgs/R reference with start-up, pair replica setting vcm, tail references |
| epilot_core | M1/M2 pre-generator, R1, M3/M4 cross-coupled pair, tail, 4-bit bank |
| epilot_buffer | AC-coupled resistor-loaded NMOS pair |
| epilot_cmldiv | AC-coupled CML divide-by-2 with CMOS output |
| epilot_tspc | TSPC divide-by-2 |
| epilot_prescaler | one cmldiv and three tspc (level above) |
| epilot | top level with coil, transformer and estimated wire loads |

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

RESULTS_TABLE

## 4. Tools

The project needs the machine's ngspice 45, the SKY130 PDK under $PDK_ROOT,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. Until
every row is met, `signoff run` ends SIGNOFF OPEN and lists what is open in
signoff/pending.

## 5. Use

`make` runs the lock bench at typical through `signoff sim`. `make check` runs
the unit tests of the measurement code and then the whole sign-off
(`signoff run signoff/epilot.toml`), which is the command that CI runs through
`.ci/run`. Other targets are `make range`, `make whole`, `make startup` (one
bench at typical), `make gmid` (the gm/ID tables in build/gmid) and
`make conduction` (the pre-generator sweep and its plot).
