# ----------------------------------------------------------------------------
# model_bench.py    Block runs and equations of the tripler model
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from epilot import measure, model, ngspice, search

ROOT = ngspice.ROOT

# ----------------------------------------------------------------------------
# Test conditions
# ----------------------------------------------------------------------------

F_REF = 814e6                  # band centre over three
EMF_PEAK = 0.894               # 0 dBm available from 100 ohm differential
CODES = range(16)
AC_START, AC_STOP, AC_POINTS = 1.6e9, 3.4e9, 181
CENTRE = 2442e6
PULL = -19e6                   # the tester's fixed offset from the band centre
MIN_SPAN = 250e6
EDGES = (2400e6, 2484e6)
OFFSET = 1e6
CLOSE_IN = 1e3
S_INJ_DBC = -140.0             # reference phase noise
# The forced runs settle within two reference periods and are read over the
# next two. A window of one period leaks the transformer's ringing into the
# pull, which then moves by 10 MHz.
PERIODS, WINDOW = 4, 2
STEP = 8e-12
# The pair current loop holds vcm, which settles within about 50 ns of the
# reference turning on. Its settled value is read over the last two periods
# of this run with the tank forced at a typical locked swing.
SETTLE_STOP, SETTLE_STEP, SETTLE_SWING = 60e-9, 20e-12, 0.4
LOCKED_SHARE = 0.68            # locked over free-running tank swing, typical
REFORCE = 0.1
SWEEP = 2.0                    # differential DC sweeps reach +-SWEEP volts, past +3 dBm of drive
SWEEP_STEP = 0.04
NOISE_GRID = np.round(np.arange(-SWEEP, SWEEP + 1e-9, 0.2), 3)
BANK_BITS = 4


class BenchError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def circuit(header, cells, vdd):
    """One instance of each block with the bench's test switches. Every run of a sample alters
    this one circuit, so the sample keeps a single mismatch draw."""
    return "\n".join([
        "Epilot model block runs",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{ROOT}/spice/epilot_coil.spice"',
        f'.include "{ROOT}/spice/epilot_xfmr.spice"',
        "",
        "* Supply, bank and reference",
        f"vdd      vdd      0        {vdd}",
        *[f"vb{bit}      b{bit}       0        0" for bit in range(BANK_BITS)],
        f"vrefp    srcp     0        sin(0 0 {F_REF})",
        f"vrefn    srcn     0        sin(0 0 {F_REF})",
        "rrefp    srcp     refp     50",
        "rrefn    srcn     refn     50",
        "",
        "* Blocks, loaded as in the macro's top level",
        "xbias    vdd_b 0 0 0 en vcm nb_osc nb_buf nb_div cs target epilot_bias",
        "xxfmr    refp refn gp_x gn_x vcm                          epilot_xfmr",
        "xcore    vdd 0 gp gn tankp tankn nb_osc b0 b1 b2 b3 cs target 0 epilot_core",
        "xcoil    tankp_c tankn_c vdd                              epilot_coil",
        "xbuf     vdd 0 tankp tankn lop lon nb_buf 0               epilot_buffer",
        "cw_tankp tankp    0        25f",
        "cw_tankn tankn    0        25f",
        "cw_gp    gp       0        10f",
        "cw_gn    gn       0        10f",
        "cw_vcm   vcm      0        10f",
        "cw_osc   nb_osc   0        10f",
        "cw_buf   nb_buf   0        10f",
        "clop     lop      0        215f",
        "clon     lon      0        215f",
        "",
        "* Test switches, closed at 1 mohm and open at 1 Tohm",
        "rsw_bias vdd      vdd_b    1m  noisy=0",
        "rsw_boff vdd_b    0        1T  noisy=0",
        "rsw_hvcm h_vcm    vcm      1T  noisy=0",
        "rsw_hosc h_osc    nb_osc   1T  noisy=0",
        "rsw_hbuf h_buf    nb_buf   1T  noisy=0",
        "rsw_cp   tankp    tankp_c  1m  noisy=0",
        "rsw_cn   tankn    tankn_c  1m  noisy=0",
        "rsw_xp   gp_x     gp       1m  noisy=0",
        "rsw_xn   gn_x     gn       1m  noisy=0",
        "rsw_tail nb_osc   0        1T  noisy=0",
        "rsw_tp   tp_i     tankp    1T  noisy=0",
        "rsw_tn   tn_i     tankn    1T  noisy=0",
        "rsw_gp   gp_e     gp       1T  noisy=0",
        "rsw_gn   gn_e     gn       1T  noisy=0",
        "",
        "* Tank forced differentially about vdd, port current sensed",
        f"vtank    td       0        dc 0 sin(0 0 {3 * F_REF})",
        "etp      tp_e     vdd      td 0  0.5",
        "etn      tn_e     vdd      td 0 -0.5",
        "vip      tp_e     tp_i     0",
        "vin      tn_e     tn_i     0",
        "hp       ip       0        vip   0.5",
        "hn       in       0        vin   0.5",
        "",
        "* Bias outputs held at their operating point",
        "vh_vcm   h_vcm    0        0",
        "vh_osc   h_osc    0        0",
        "vh_buf   h_buf    0        0",
        "",
        "* Gates forced differentially about vcm",
        "vgate    gd       0        0",
        "egp      gp_e     vcm      gd 0  0.5",
        "egn      gn_e     vcm      gd 0 -0.5",
        "",
        "* AC drive of the tank, and the source that .noise asks for",
        "iac      tankn    tankp    dc 0 ac 0",
        "vnoise   nin      0        dc 0 ac 1",
        "rnoise   nin      0        1k  noisy=0",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

class Session:
    """One interactive ngspice process. Every command sent is kept, and replay.sp holds the circuit
    with those commands as its .control section, a plain deck that repeats the run in batch."""

    def __init__(self, folder, text, minutes=10):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.text = text
        (self.folder / "model.sp").write_text(text)
        self.commands = []
        self.log = open(self.folder / "model.log", "w")
        self.deadline = minutes * 60
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "model.sp"], cwd=self.folder, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        self.marks = 0
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        """Run commands and return what ngspice printed; any error line raises."""
        self.marks += 1
        mark = f"end_of_step_{self.marks}"
        self.commands += commands
        self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice stopped during: {commands[0]}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        text = "".join(lines)
        found = [line.strip() for line in lines if ngspice.ERROR.search(line) or "not available" in line]
        if found:
            raise BenchError(f"ngspice: {found[0]}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
        body = self.text.rstrip().removesuffix(".end").rstrip()
        (self.folder / "replay.sp").write_text(body + "\n\n.control\n" + "\n".join(self.commands) + "\n.endc\n.end\n")


def printed(text, name):
    """The number that ngspice printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} values printed for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} printed as {found[0]!r}") from None
    # The kit can give a device negative thermal noise, which ngspice prints as nan
    if not np.isfinite(value):
        raise BenchError(f"{name} printed as {found[0]!r}")
    return value


def table(path, names):
    """Columns of a wrdata file: its scale first (time, frequency or the swept source), then names."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error}") from None
    if len(lines) < 3 or [name.lower() for name in lines[0][1:]] != list(names):
        raise BenchError(f"{path}: expected the columns {', '.join(names)} after the scale")
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if values.shape[1] != len(names) + 1 or not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: a row is short or holds a value that is not finite")
    return values[:, 0], {name: values[:, index + 1] for index, name in enumerate(names)}


def alter_switches(**states):
    return [f"alter rsw_{name} resistance = {'1m' if closed else '1T'}" for name, closed in states.items()]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def settle_vcm(session, emf):
    """vcm where the pair current loop settles with the reference on, the tank forced at
    SETTLE_SWING and the oscillator's tail off."""
    session.send(alter_switches(tp=True, tn=True, tail=True) + [
        f"alter @vtank[sin] = [ 0 {SETTLE_SWING} {3 * F_REF} ]",
        f"alter @vrefp[sin] = [ 0 {emf / 2} {F_REF} ]",
        f"alter @vrefn[sin] = [ 0 {-emf / 2} {F_REF} ]",
        f"tran {SETTLE_STEP} {SETTLE_STOP} 0 {SETTLE_STEP}",
        "wrdata settle.txt v(vcm)"])
    stamps, data = table(session.folder / "settle.txt", ("v(vcm)",))
    session.send(alter_switches(tp=False, tn=False, tail=False) + [
        f"alter @vtank[sin] = [ 0 0 {3 * F_REF} ]",
        f"alter @vrefp[sin] = [ 0 0 {F_REF} ]",
        f"alter @vrefn[sin] = [ 0 0 {F_REF} ]"])
    return settled_level(stamps, data["v(vcm)"], SETTLE_STOP, 1 / F_REF)


def settled_level(stamps, values, stop, period):
    """Mean of a record over its last two periods before stop."""
    if len(stamps) < 2 or stamps[-1] < stop * (1 - 1e-6) or stamps[0] > stop - 2 * period:
        raise BenchError(f"the settle record does not span the two periods before {stop * 1e9:.1f} ns")
    last = stamps >= stop - 2 * period
    if np.count_nonzero(last) < 20:
        raise BenchError("the settle record holds too few points in its last two periods")
    return float(np.mean(values[last]))


def hold_bias(session, vcm):
    """Hold the bias block's outputs, vcm at its settled value and the tail references at their
    operating point, and turn the block off with its supply grounded. In the kit's
    HSPICE-compatible mode each point of a sweep of the whole circuit needed gmin stepping, about
    36 ms a point, and with the bias outputs held none did. The pair current loop's nodes left
    floating with the supply open brought the stepping back, so the supply is grounded too."""
    held = {"vcm": vcm}
    text = session.send(["op"] + [f"print v({node})" for node in ("vcm", "nb_osc", "nb_buf")])
    held["vcm_free"] = printed(text, "v(vcm)")
    for node, source in (("vcm", "vh_vcm"), ("nb_osc", "vh_osc"), ("nb_buf", "vh_buf")):
        if node != "vcm":
            held[node] = printed(text, f"v({node})")
        session.send([f"alter {source} dc = {held[node]:.9g}"])
    session.send(alter_switches(hvcm=True, hosc=True, hbuf=True, bias=False, boff=True))
    return held


def release_bias(session):
    """Turn the bias block on again with vcm still held, since every forced run starts from an
    operating point with the reference off, where the loop holds the pair in class A."""
    session.send(alter_switches(hosc=False, hbuf=False, boff=False, bias=True))


def run_tank(session, vdd, noisy=True):
    """Impedance and noise of the tank at every code, with the oscillator's tail off."""
    f3 = 3 * F_REF
    session.send(["alter vh_osc dc = 0", "alter iac acmag = 1"])
    impedance, noise = {}, {}
    for code in CODES:
        commands = [f"alter vb{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(BANK_BITS)]
        commands += [f"ac lin {AC_POINTS} {AC_START} {AC_STOP}",
                     "let z_re = real(v(tankp) - v(tankn))",
                     "let z_im = imag(v(tankp) - v(tankn))",
                     f"wrdata ac_{code}.txt z_re z_im"]
        if noisy:
            commands += [f"noise v(tankp, tankn) vnoise lin 1 {f3} {f3}",
                         f"let tank_noise_{code} = onoise_spectrum",
                         f"print tank_noise_{code}"]
        text = session.send(commands)
        freqs, data = table(session.folder / f"ac_{code}.txt", ("z_re", "z_im"))
        impedance[code] = (freqs, data["z_re"] + 1j * data["z_im"])
        if noisy:
            noise[code] = printed(text, f"tank_noise_{code}") ** 2
    session.send(["alter iac acmag = 0"])
    return impedance, noise


def sweep(session, source, name, noise_name, noisy=True):
    """DC sweep of one forcing source and the port noise at each point of NOISE_GRID."""
    f3 = 3 * F_REF
    session.send([f"dc {source} {-SWEEP} {SWEEP} {SWEEP_STEP}", "let i_port = v(ip) - v(in)", f"wrdata {name}.txt i_port"])
    volts, data = table(session.folder / f"{name}.txt", ("i_port",))
    densities = []
    for index, level in enumerate(NOISE_GRID if noisy else []):
        text = session.send([f"alter {source} dc = {level}", f"noise v(ip, in) vnoise lin 1 {f3} {f3}",
                             f"let {noise_name}_{index} = onoise_spectrum", f"print {noise_name}_{index}"])
        densities.append(printed(text, f"{noise_name}_{index}") ** 2)
    session.send([f"alter {source} dc = 0"])
    return (volts, data["i_port"]), np.array(densities)


def run_pairs(session, held, noisy=True):
    """Static curves and noise of the cross-coupled pair and of the pre-generator."""
    session.send([f"alter vh_osc dc = {held['nb_osc']:.9g}"] + alter_switches(cp=False, cn=False, tp=True, tn=True))
    oscillator, oscillator_noise = sweep(session, "vtank", "dc_osc", "osc_noise", noisy)
    session.send(["alter vh_osc dc = 0"] + alter_switches(xp=False, xn=False, gp=True, gn=True))
    pair, pair_noise = sweep(session, "vgate", "dc_pair", "pair_noise", noisy)
    session.send([f"alter vh_osc dc = {held['nb_osc']:.9g}"]
                 + alter_switches(gp=False, gn=False, xp=True, xn=True, cp=True, cn=True))
    return oscillator, oscillator_noise, pair, pair_noise


def forced(session, amplitude, emf, phase, tail, name):
    """Port current (3 f_ref phasor) and gate drive (f_ref phasor) with the tank forced at amplitude."""
    stop = PERIODS / F_REF
    session.send(alter_switches(tail=not tail) + [
        f"alter @vtank[sin] = [ 0 {amplitude} {3 * F_REF} 0 0 {phase} ]",
        f"alter @vrefp[sin] = [ 0 {emf / 2} {F_REF} ]",
        f"alter @vrefn[sin] = [ 0 {-emf / 2} {F_REF} ]",
        f"tran {STEP} {stop * 1.002:.6g} 0 {STEP}",
        "let i_port = v(ip) - v(in)",
        "let v_gate = v(gp) - v(gn)",
        "let v_tank = v(tankp) - v(tankn)",
        f"wrdata {name}.txt i_port v_gate v_tank"])
    stamps, data = table(session.folder / f"{name}.txt", ("i_port", "v_gate", "v_tank"))
    window = ((PERIODS - WINDOW) / F_REF, stop)
    current = measure.tone(stamps, data["i_port"], 3 * F_REF, *window)
    tank_voltage = measure.tone(stamps, data["v_tank"], 3 * F_REF, *window)
    gate = measure.tone(stamps, data["v_gate"], F_REF, *window)
    return current, tank_voltage, gate


def run_free(session, amplitude):
    """Admittance of the tank with the reference off, with the oscillator's tail off and on. Their
    difference is the oscillator's large-signal admittance at the free-running amplitude."""
    off = forced(session, amplitude, 0.0, 0, False, "tran_off")
    tail = forced(session, amplitude, 0.0, 0, True, "tran_tail")
    admittance_off = off[0] / off[1]
    return admittance_off, tail[0] / tail[1] - admittance_off


def run_injected(session, amplitude, emf, admittance_off):
    """I3, the admittance that the driven pair adds to the tank, and the gate drive.

    The reference is run in both senses, which flips its third harmonic and nothing even in it, and
    the tank at two phases 90 degrees apart, which cancels the pair's parametric term at twice the
    LO. The even part less the tank's own admittance is the pair's load and pull.
    """
    runs = {}
    for phase in (0, 90):
        for sense in (1, -1):
            name = f"tran_{'plus' if sense > 0 else 'minus'}_{phase}_{amplitude:.3f}"
            runs[(sense, phase)] = forced(session, amplitude, sense * emf, phase, False, name)
    i3 = np.mean([(runs[(1, phase)][0] - runs[(-1, phase)][0]) / 2 for phase in (0, 90)])
    even = np.mean([(runs[(1, phase)][0] + runs[(-1, phase)][0]) / 2 / runs[(1, phase)][1] for phase in (0, 90)])
    return {"i3": abs(i3), "delta_y": even - admittance_off, "vi": abs(runs[(1, 0)][2]), "amplitude": amplitude}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def at(freqs, values, frequency):
    """A complex sweep interpolated at one frequency inside it."""
    if not freqs[0] <= frequency <= freqs[-1]:
        raise BenchError(f"{frequency:.4g} Hz lies outside the sweep")
    return np.interp(frequency, freqs, values.real) + 1j * np.interp(frequency, freqs, values.imag)


def choose_code(frequencies):
    """The tester's code from free-running frequencies (Hz) at every code."""
    code, _, _ = search.nearest_code(lambda code: frequencies[code] / 1e6, (CENTRE + PULL) / 1e6, MIN_SPAN / 1e6)
    return code


def evaluate(tanks, tank_noise, oscillator, oscillator_noise, pair, pair_noise, free_run, injected, curves=None,
             free_tanks=None):
    """Every figure of the model from the block runs. free_run(amplitude) and injected(amplitude,
    admittance_off) run the forced transients. tanks hold the pair at its driven gate bias, and
    free_tanks, where given, at its bias with the reference off, where the tester reads the
    free-running frequency and picks the code."""
    f3 = 3 * F_REF
    free_tanks = free_tanks or tanks
    code = choose_code({c: free_tanks[c][0] for c in CODES})
    v_free = model.amplitude_from_gm(*oscillator, tanks[code][1])
    admittance_off, oscillator_y = free_run(v_free)

    def free_running(table):
        return {c: table[c][0] + model.detuning(table[c][0], table[c][2], table[c][1], oscillator_y.imag * table[c][0] / f3)
                for c in CODES}

    free, tester = free_running(tanks), free_running(free_tanks)
    code = choose_code(tester)
    f_res, h0, q = tanks[code]
    v_free = model.amplitude_from_gm(*oscillator, h0)

    # Locked state. The driven pair loads the tank by the real part of the
    # admittance it adds and detunes it by the imaginary part. The pair is
    # forced first at the share of the free-running swing that typical locks at,
    # and again at the locked swing if that lies further off.
    amplitude = LOCKED_SHARE * v_free
    for _ in range(3):
        ports = injected(amplitude, admittance_off)
        h0_on, q_on = model.loaded(h0, q, ports["delta_y"].real)
        v_o = model.amplitude_from_gm(*oscillator, h0_on)
        if abs(v_o / amplitude - 1) <= REFORCE:
            break
        say(f"locked swing {v_o:.3f} V, forced again from {amplitude:.3f} V")
        amplitude = v_o
    else:
        raise BenchError("the locked swing did not settle in three rounds")
    f_free = free[code]
    i3, v_i = ports["i3"], ports["vi"]
    centre = f_free - model.pull(f_free, q, h0, ports["delta_y"].imag * f_free / f3)
    pull = tester[code] - centre
    half = model.half_range(f_free, q_on, i3, h0_on, v_o)
    rho = model.injection_ratio(i3, h0_on, v_o)
    f_p = model.corner_frequency(f_free, q_on, rho)

    in_range = {edge: model.edge_corner(f_p, edge, centre, half) is not None for edge in EDGES}
    i3_static = abs(model.harmonic(*pair, v_i, 3))
    figures = {
        "code": code, "f_res_mhz": f_res / 1e6, "f_free_mhz": tester[code] / 1e6, "q": q, "h0_ohm": h0,
        "q_locked": q_on, "h0_locked_ohm": h0_on, "vo_free_v": v_free, "vo_v": v_o, "vi_v": v_i,
        "gm_ms": model.large_signal_gm(*oscillator, v_free) * 1e3, "g_osc_ms": -oscillator_y.real * 1e3,
        "i3_ua": i3 * 1e6, "i3_isolated_ua": i3_static * 1e6, "a3": model.a3_coefficient(i3_static, v_i),
        "pull_mhz": pull / 1e6, "rho": rho, "lock_range_mhz": 2 * half / 1e6,
        "f_low_mhz": (centre - half) / 1e6, "f_high_mhz": (centre + half) / 1e6, "corner_mhz": f_p / 1e6,
        "locks_both": int(all(in_range.values())),
    }
    if tank_noise is None:
        return figures

    # Phase noise. Outside the range the LO runs free, and its own noise is printed.
    s_tank = tank_noise[code]
    s_oscillator = model.cycle_average(NOISE_GRID, oscillator_noise, v_free)
    s_pair = model.cycle_average(NOISE_GRID, pair_noise, v_i)
    s_inj = 10 ** (S_INJ_DBC / 10)
    s_fpg = model.additive_phase_noise(s_pair, i3)

    def s_free(offset):
        return model.free_running(offset, s_tank + s_oscillator, f_free, q, h0, v_free)

    def s_out(offset, f_lo):
        corner = model.edge_corner(f_p, f_lo, centre, half)
        if corner is None:
            return s_free(offset)
        return model.output_phase_noise(offset, corner, s_inj, s_fpg, s_free(offset))

    edges = [model.decibels(s_out(OFFSET, edge)) for edge in EDGES]
    penalty = model.output_phase_noise(CLOSE_IN, f_p, s_inj, s_fpg, s_free(CLOSE_IN)) / s_inj
    if curves is not None:
        offsets = np.logspace(3, 8, 51)
        rows = [[offset, *(model.decibels(s_out(offset, edge)) for edge in EDGES), model.decibels(s_free(offset)),
                 S_INJ_DBC + model.PENALTY_DB] for offset in offsets]
        np.savetxt(curves, rows, fmt="%.6g", header="offset_hz pn_2400_dbc pn_2484_dbc pn_free_dbc injection_dbc")
    figures |= {"pn_2400_dbc": edges[0], "pn_2484_dbc": edges[1], "pn_1mhz_dbc": max(edges),
                "pn_free_1mhz_dbc": model.decibels(s_free(OFFSET)), "pn_fpg_dbc": model.decibels(s_fpg),
                "penalty_db": model.decibels(penalty)}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the tripler model at one corner or mismatch seed.")
    parser.add_argument("--seeds", choices=("run", "skip"), default="run",
                        help="run a mismatch seed's block runs, or skip them and print no figure")
    args = parser.parse_args(argv)

    # The 200-seed lock yield is a stretch row recorded by make yield. Under
    # CI a seed prints no figure, which sign-off notes as not measured.
    seed = os.environ.get("SIGNOFF_SEED")
    if seed and args.seeds == "skip":
        print(f"# seed {seed} not simulated: the model's seeds run with --seeds run (make yield)", flush=True)
        return 0

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    try:
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff sim")
        vdd = float(os.environ["SIGNOFF_VDD"])
        emf = EMF_PEAK * 10 ** (float(os.environ.get("SIGNOFF_REF_DBM") or 0.0) / 20)
        # A mismatch sample is judged on lock alone, so it skips the noise runs
        noisy = not os.environ.get("SIGNOFF_SEED")
        folder = Path(os.environ["SIGNOFF_DIR"])
        session = Session(folder, circuit(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
        try:
            held = hold_bias(session, settle_vcm(session, emf))
            session.send([f"alter vh_vcm dc = {held['vcm_free']:.9g}"])
            free_impedance, _ = run_tank(session, vdd, noisy=False)
            free_tanks = {code: model.tank(*free_impedance[code]) for code in CODES}
            session.send([f"alter vh_vcm dc = {held['vcm']:.9g}"])
            impedance, noise = run_tank(session, vdd, noisy)
            tanks = {code: model.tank(*impedance[code]) for code in CODES}
            tank_noise = None
            if noisy:
                tank_noise = {code: noise[code] / abs(at(*impedance[code], 3 * F_REF)) ** 2 for code in CODES}
            oscillator, oscillator_noise, pair, pair_noise = run_pairs(session, held, noisy)
            release_bias(session)
            figures = evaluate(tanks, tank_noise, oscillator, oscillator_noise, pair, pair_noise,
                               lambda amplitude: run_free(session, amplitude),
                               lambda amplitude, off: run_injected(session, amplitude, emf, off),
                               folder / "phase_noise.txt" if noisy else None, free_tanks)
        finally:
            session.close()
        figures["vcm_v"] = held["vcm"]
        figures["vcm_free_v"] = held["vcm_free"]
        for name, value in figures.items():
            figure(name, value)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_s", usage.ru_utime + usage.ru_stime)
    except (BenchError, model.ModelError, measure.MeasureError, search.SearchError, ngspice.SimulationError,
            ValueError) as error:
        print(f"error: model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
