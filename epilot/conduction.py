# ----------------------------------------------------------------------------
# conduction.py    Pre-generator third harmonic against conduction angle
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np

from epilot import measure, ngspice

ROOT = ngspice.ROOT
F_REF = 814e6
EMF_PEAK = 0.894
VDD = 1.8
BIASES = [round(0.05 * step, 2) for step in range(0, 25)]
PERIODS = 8
SETTLE = 12e-9
DEVICE = "@m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5"


def deck(process):
    """The core's own pair through the transformer, drains held at vdd, oscillator tail off."""
    stop = SETTLE + PERIODS / F_REF
    steps = "".join(f"alterparam bias = {bias}\nreset\ntran 2p {stop} 0 2p\nwrdata sweep{index} i(vtankp) v(gp) v(xcore.cs) {DEVICE}[vth]\n"
                    for index, bias in enumerate(BIASES))
    return f"""* pre-generator conduction-angle sweep
{ngspice.kit_library(process)}
.include "{ROOT}/spice/epilot_core.spice"
.include "{ROOT}/spice/epilot_xfmr.spice"
.param bias=0.5
vdd vdd 0 {VDD}
vtankp tankp 0 {VDD}
vtankn tankn 0 {VDD}
vcm vcm 0 {{bias}}
vnb nb_osc 0 0
vbits bits 0 0
vrefp srcp 0 sin(0 {EMF_PEAK / 2} {F_REF})
vrefn srcn 0 sin(0 {-EMF_PEAK / 2} {F_REF})
rrefp srcp refp 50
rrefn srcn refn 50
xxfmr refp refn gp gn vcm epilot_xfmr
xcore vdd 0 gp gn tankp tankn nb_osc bits bits bits bits cs target 0 epilot_core
.save i(vtankp) v(gp) v(xcore.cs) {DEVICE}[vth]
.control
set wr_singlescale
set wr_vecnames
{steps}.endc
"""


def figures(time, drain, overdrive, f_ref=F_REF, start=SETTLE, periods=PERIODS):
    """(conduction angle in degrees, Id3/Idmax, Id3) of one bias point. Idmax is the peak-to-peak
    drain current and the angle is the share of the window with the gate above threshold."""
    stop = start + periods / f_ref
    third = measure.harmonics(time, drain, f_ref, start, periods, orders=(3,))[3]
    window = (time >= start) & (time <= stop)
    swing = float(np.ptp(drain[window]))
    _, above = measure.uniform(time[window], overdrive[window], 1e-12)
    return 360.0 * float(np.mean(above > 0)), third / swing if swing > 0 else 0.0, third


def analyse(folder):
    rows = []
    for index, bias in enumerate(BIASES):
        data = measure.load_wrdata(folder / f"sweep{index}")
        overdrive = data["v(gp)"] - data["v(xcore.cs)"] - data[f"{DEVICE}[vth]".lower()]
        rows.append((bias, *figures(data["time"], -data["i(vtankp)"], overdrive)))
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Biases that never reach threshold have no conduction angle to plot
    angle = [row[1] for row in rows if row[1] > 0]
    ratio = [row[2] for row in rows if row[1] > 0]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    axes.plot(angle, ratio, "o-", markersize=3)
    axes.set_xlabel("conduction angle (degrees)")
    axes.set_ylabel("Id3 / Idmax")
    axes.set_title("Pre-generator, 814 MHz, 0 dBm, R1 in place, tt")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Sweep the pair's gate bias and tabulate Id3/Idmax.")
    parser.add_argument("--out", default="build/conduction")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--process", default="tt")
    args = parser.parse_args()
    folder = Path(args.out)
    ngspice.run(deck(args.process), folder, "sweep", minutes=20)
    rows = analyse(folder)
    lines = [f"{'bias V':>7}{'angle deg':>11}{'Id3/Idmax':>11}{'Id3 mA':>9}"]
    lines += [f"{bias:>7.2f}{angle:>11.1f}{ratio:>11.4f}{third * 1e3:>9.3f}" for bias, angle, ratio, third in rows]
    best = max(rows, key=lambda row: row[2])
    lines.append(f"peak Id3/Idmax {best[2]:.4f} at {best[1]:.0f} degrees (gate bias {best[0]:.2f} V)")
    (folder / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if args.plot:
        plot(rows, args.plot)


if __name__ == "__main__":
    main()
