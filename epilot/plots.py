# ----------------------------------------------------------------------------
# plots.py    Datasheet curves from recorded bench runs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from epilot import benches, measure, powerdown_bench

CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of a bench's log, by name."""
    path = Path(log)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$", path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            raise PlotError(f"{path}: {name} reads {value!r}") from None
    return found


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    return plt


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def bank(folder, out):
    """Free-running frequency against code at each corner, from the bank bench."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 3))
    for corner in CORNERS:
        values = figures(Path(folder, "spec/bank", corner, "command.log"))
        codes = list(range(16))
        missing = [code for code in codes if f"f_code{code}_mhz" not in values]
        if missing:
            raise PlotError(f"{corner}: no frequency for codes {missing}")
        axes.plot(codes, [values[f"f_code{code}_mhz"] for code in codes], "o-", ms=3, label=corner)
    axes.axhspan(2400, 2484, color="0.9", label="band")
    axes.set_xlabel("bank code")
    axes.set_ylabel("free-running LO (MHz)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)


def edges(root, corner):
    """[(dBm, lower edge, upper edge)] of a corner's runs under root, by reference power."""
    points = []
    for run in sorted(Path(root).glob(f"{corner}_ref_dbm_*")):
        match = re.fullmatch(rf"{corner}_ref_dbm_(-?[\d.]+)", run.name)
        if not match:
            continue
        values = figures(run / "command.log")
        if "f_low_mhz" not in values or "f_high_mhz" not in values:
            raise PlotError(f"{run}: no lock edges")
        points.append((float(match[1]), values["f_low_mhz"], values["f_high_mhz"]))
    if not points:
        raise PlotError(f"{corner}: no runs in {root}")
    return sorted(points)


def agreement(transistors, model):
    """[(dBm, transistors' range, model's range, difference in %)] where both ran."""
    ranges = {dbm: high - low for dbm, low, high in transistors}
    rows = []
    for dbm, low, high in model:
        if dbm in ranges:
            rows.append((dbm, ranges[dbm], high - low, ((high - low) / ranges[dbm] - 1) * 100))
    return rows


def power(folder, out, model=None):
    """Lock edges against reference power at every corner, from the range bench and, where given,
    the model."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.6, 3.4))
    for corner, marker in zip(CORNERS, "os^"):
        points = edges(Path(folder, "spec/range"), corner)
        dbm, low, high = np.array(points).T
        line, = axes.plot(dbm, high, marker + "-", ms=3, label=f"{corner} transistors")
        axes.plot(dbm, low, marker + "-", ms=3, color=line.get_color())
        if model:
            modelled = edges(Path(model, "spec/model"), corner)
            dbm, low, high = np.array(modelled).T
            axes.plot(dbm, high, marker + ":", ms=4, mfc="none", color=line.get_color(), label=f"{corner} model")
            axes.plot(dbm, low, marker + ":", ms=4, mfc="none", color=line.get_color())
            for row in agreement(points, modelled):
                print(f"{corner} {row[0]:+.1f} dBm: transistors {row[1]:.1f} MHz, model {row[2]:.1f} MHz, {row[3]:+.1f} %")
    axes.axhspan(2400, 2484, color="0.9")
    axes.set_xlabel("reference power (dBm)")
    axes.set_ylabel("lock edge (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def spectrum(wave, f_lo_mhz, out, window=(50e-9, 150e-9)):
    """Spectrum of the differential LO over whole reference periods of a locked run."""
    data = measure.load_wrdata(wave)
    time, lo = data["time"], data["v(lop)"] - data["v(lon)"]
    f_ref = f_lo_mhz * 1e6 / 3
    periods = int((window[1] - window[0]) * f_ref * (1 - 1e-9))
    stop = window[0] + periods / f_ref
    grid, values = measure.uniform(time, lo, 1e-12)
    keep = (grid >= window[0]) & (grid < stop)
    values = values[keep] * np.hanning(keep.sum())
    levels = np.abs(np.fft.rfft(values)) * 2 / np.hanning(keep.sum()).sum()
    freqs = np.fft.rfftfreq(keep.sum(), 1e-12)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 3))
    carrier = levels.max()
    axes.plot(freqs / 1e9, 20 * np.log10(np.maximum(levels, 1e-12) / carrier), lw=0.8)
    for order in (1, 2, 3, 4):
        axes.axvline(order * f_ref / 1e9, color="0.7", lw=0.5, ls=":")
    axes.set_xlim(0, 4.5)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("lop - lon (dBc)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(table, out):
    """The model's phase noise against offset at both band edges."""
    path = Path(table)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = np.loadtxt(path)
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise PlotError(f"{path}: expected five columns")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.2, 3))
    axes.semilogx(rows[:, 0], rows[:, 1], label="2400 MHz")
    axes.semilogx(rows[:, 0], rows[:, 2], "--", label="2484 MHz")
    axes.semilogx(rows[:, 0], rows[:, 3], ":", label="free running")
    axes.semilogx(rows[:, 0], rows[:, 4], color="0.6", lw=0.8, label="reference + 9.54 dB")
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise, estimate (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)


def wake(folder, out):
    """pd, the LO's envelope and its phase error against time for one wake-up, from the last wake-up
    run in a power-down bench's folder."""
    runs = sorted(Path(folder).glob("*_wake"))
    if not runs:
        raise PlotError(f"no wake-up run in {folder}")
    data = powerdown_bench.read_run(runs[-1])
    time, lo = data["time"], data["v(lop)"] - data["v(lon)"]
    f_ref, fall = powerdown_bench.F_REF, powerdown_bench.PD_FALL
    wake_up = powerdown_bench.wake_time(time, lo, f_ref, fall)

    # One point a reference period, the phase taken from the fall as the lock rule takes it
    envelope = measure.period_amplitudes(time, lo, f_ref, 3, 0.0, time[-1])
    starts = np.arange(len(envelope)) / f_ref
    phases = measure.period_phases(time, lo, f_ref, 3, fall, time[-1])
    held = int(np.ceil(powerdown_bench.LOCK_HOLD * f_ref - 1e-9))
    error = np.mod(phases - phases[-held:].mean() + 180, 360) - 180
    awake = measure.period_amplitudes(time, lo, f_ref, 3, fall, time[-1]) >= measure.MIN_AMPLITUDE
    error = np.where(awake, error, np.nan)
    after = np.arange(len(phases)) / f_ref

    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(4.2, 4.2), sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 2, 2]})
    top.plot((time - fall) * 1e9, data["v(pd)"], lw=0.8)
    top.set_ylabel("pd (V)")
    middle.plot((starts - fall) * 1e9, envelope * 1e3, lw=0.8)
    middle.set_ylabel("LO envelope (mV)")
    bottom.plot(after * 1e9, error, lw=0.8)
    tolerance = powerdown_bench.TOLERANCE_DEG
    bottom.axhspan(-tolerance, tolerance, color="0.9")
    bottom.set_ylim(-90, 90)
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("time from pd falling (ns)")
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
        if wake_up.settled:
            axes.axvline(wake_up.time * 1e9, color="0.5", lw=0.6, ls="--")
    if wake_up.settled:
        bottom.annotate(f"locked at {wake_up.time * 1e9:.0f} ns", (wake_up.time * 1e9, 45), xytext=(4, 0),
                        textcoords="offset points", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a datasheet curve from recorded runs.")
    parser.add_argument("curve", choices=["bank", "power", "spectrum", "phase_noise", "wake"])
    parser.add_argument("source")
    parser.add_argument("out")
    parser.add_argument("--f-lo-mhz", type=float, default=2400.0)
    parser.add_argument("--model", help="the model's runs beside the range bench's, for power")
    args = parser.parse_args(argv)
    try:
        if args.curve == "spectrum":
            spectrum(args.source, args.f_lo_mhz, args.out)
        elif args.curve == "power":
            power(args.source, args.out, args.model)
        else:
            {"bank": bank, "power": power, "phase_noise": phase_noise, "wake": wake}[args.curve](args.source, args.out)
    except (PlotError, measure.MeasureError, benches.BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
