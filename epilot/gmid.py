# ----------------------------------------------------------------------------
# gmid.py    gm/ID sizing tables of the kit devices used
# ----------------------------------------------------------------------------

import argparse
import csv
from pathlib import Path

import numpy as np

from epilot import ngspice

# device, length (um), drain-source bias (V), polarity
DEVICES = [
    ("nfet_01v8",      0.15, 0.9, 1),
    ("nfet_01v8",      0.30, 0.9, 1),
    ("nfet_01v8",      0.50, 0.9, 1),
    ("nfet_01v8",      1.00, 0.9, 1),
    ("nfet_g5v0d10v5", 0.50, 1.8, 1),
    ("pfet_01v8",      0.15, 0.9, -1),
    ("pfet_01v8",      0.50, 0.9, -1),
]
WIDTH = 10.0
FINGERS = 2
TARGETS = (5, 8, 10, 12, 15, 20)


def sweep(device, length, vds, polarity, folder, process="tt"):
    """Rows of vgs, id/W, gm/ID, gm/gds, fT, Cgg/W over a gate sweep at fixed vds."""
    name = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{name}"
    finger = WIDTH / FINGERS
    drain_area = finger * 0.29
    deck = f"""* gm/ID sweep of {device} L={length}
{ngspice.kit_library(process)}
xm1 d g s s {name} w={WIDTH} l={length} nf={FINGERS} ad={drain_area:.4g} as={2 * drain_area:.4g} pd={2 * finger + 0.58:.4g} ps={2 * (2 * finger + 0.58):.4g}
vd d 0 {polarity * vds}
vg g 0 0
vs s 0 0
.save {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[id]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 {polarity * 1.8} {polarity * 0.01}
wrdata sweep.txt {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[id]
.endc
"""
    tag = f"{device}_l{length:.2f}"
    ngspice.run(deck, folder / tag, "sweep")
    lines = (folder / tag / "sweep.txt").read_text().split("\n")[1:]
    try:
        data = [[float(word) for word in line.split()] for line in lines if line.strip()]
    except ValueError as error:
        raise ngspice.SimulationError(f"{tag}: {error}") from None
    return tag, table(data)


def table(data):
    """Rows of vgs, ID/W, gm/ID, gm/gds, fT and Cgg/W from the columns vgs, gm, gds, cgg, id."""
    data = np.array(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"the sweep gave {data.shape} values, not 100 or more rows of 5 finite numbers")
    vgs, gm, gds, cgg, current = abs(data[:, 0]), data[:, 1], data[:, 2], data[:, 3], abs(data[:, 4])
    keep = current > 1e-12
    return np.column_stack([vgs, current / WIDTH, gm / current, gm / gds, gm / (2 * np.pi * cgg) / 1e9, cgg / WIDTH * 1e15])[keep]


def strong_side(rows):
    """The rows from the gm/ID peak up. The leakage floor near Vgs = 0 gives a false peak, so the
    peak is sought above 0.2 V."""
    gm_id = np.where(rows[:, 0] >= 0.2, rows[:, 2], 0.0)
    return rows[int(np.argmax(gm_id)):]


def at_gm_id(rows, target):
    """The row interpolated at one gm/ID on the strong-inversion side, or None above the peak."""
    falling = strong_side(rows)
    if target > falling[:, 2].max():
        return None
    order = np.argsort(falling[:, 2])
    return [float(np.interp(target, falling[order, 2], falling[order, column])) for column in range(rows.shape[1])]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--process", default="tt")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = ["vgs_v", "id_per_w_a_um", "gm_id_per_v", "gm_gds", "ft_ghz", "cgg_per_w_ff_um"]
    summary = ["gm/ID tables, " + args.process + ", 27 C, W 10 um, 2 fingers",
               f"{'device':<16}{'L um':>6}{'gm/ID':>7}{'Vgs V':>8}{'ID/W uA/um':>12}{'gm/gds':>9}{'fT GHz':>9}{'Cgg/W fF/um':>13}"]
    for device, length, vds, polarity in DEVICES:
        tag, rows = sweep(device, length, vds, polarity, folder, args.process)
        with open(folder / f"{tag}.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(header)
            table.writerows([f"{value:.6g}" for value in row] for row in rows)
        for target in TARGETS:
            found = at_gm_id(rows, target)
            if found is None:
                continue
            vgs, density, _, gain, ft, cgg = found
            summary.append(f"{device:<16}{length:>6.2f}{target:>7}{vgs:>8.3f}{density * 1e6:>12.3f}{gain:>9.1f}{ft:>9.1f}{cgg:>13.3f}")
    (folder / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
