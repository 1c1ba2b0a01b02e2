"""Model bench: block runs at one corner, the oscillator model, and its check against the macro."""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from benches.chirp_rtl import on_model_curve
from benches.macro import MAX_STEP, check_log
from benches.record_tank import admittance_zero
from model.tank import (Drive, ModelError, blend, branch_from_phasors, fine_curve, in_band, kvco_ratio, lagrange,
                        leeson_dbc, leeson_factors, modulation_dbc, oscillation, susceptance_slope,
                        total_dbc, transistor_from_drive, tune_for, admittance, Tank)
from weytone.measure import MeasureError, dbm, number, read_wrdata, tone

TUNES = (0.0, 0.6, 1.2)
CURVE_STEP_V = 0.05
OFFSET_HZ = 1e6
TARGET_HZ = 122e9

# drive amplitudes per side at 0.6 V, spanning the swing of every corner
SHAPE_TUNE = 0.6
SHAPE_AMPLITUDES = (0.7, 0.45, 0.25)
DRIVE_NS = 0.45
WINDOW_NS = 0.25
LINE_NS = 0.05

# the macro's own run, from a kick, and the window of its running frequency; the tune
# bench's 1 to 2 ns window gives the same frequency within 13 MHz at every corner
MACRO_NS = (0.75e-9, 1.5e-9)
LINE_CYCLES = 4

# bias steps for the sensitivities
OFFSET_V = 0.01
TAIL_STEP_A = 0.5e-3

DRIVE_SAVES = ("v(b1p) v(b1n) v(e1p) v(e1n) v(l2p) v(l2n) v(outp) v(outn) i(vdrive) "
               "i(vl3p) i(vl3n) i(vl1p) i(vl1n) i(vl2p) i(vl2n)")


class BenchError(Exception):
    pass


# Decks and runs

def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=ascii", "set wr_singlescale",
                      "set wr_vecnames", "option method=gear reltol=1e-4", *lines, ".endc"])


def write_deck(folder, name, body, tag):
    """A deck of benches/ with the corner's header and cells, and a control section."""
    root = os.getcwd()
    text = open(os.path.join("benches", f"model_{name}.sp")).read()
    title, rest = text.split("\n", 1)
    rest = rest.replace("../netlist/", f"{root}/netlist/")
    rest = rest.replace(".include model_fixture.inc", f".include {root}/benches/model_fixture.inc")
    header = os.environ.get("SIGNOFF_HEADER", os.path.join(folder, "header.spice"))
    netlist = os.environ.get("SIGNOFF_NETLIST", os.path.join(folder, "cells.spice"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    if "\n.end" not in rest:
        raise BenchError(f"model_{name}.sp has no .end")
    rest = rest[:rest.rindex("\n.end")] + "\n\n" + body + "\n\n.end\n"
    deck = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    path = os.path.join(folder, f"model_{tag}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def start(folder, name, lines, tag=None):
    """Start one deck with ngspice on one thread; finish() waits for it."""
    tag = tag or name
    os.makedirs(folder, exist_ok=True)
    deck = write_deck(folder, name, control(lines), tag)
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise BenchError(f"{spiceinit}: no such file")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    log = os.path.join(folder, f"model_{tag}.log")
    env = dict(os.environ, PDK="ihp-sg13g2")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT, env=env)
    return process, handle, folder, tag, log


def finish(job):
    """Wait for a deck, and fail on any sign of a failed run."""
    process, handle, folder, tag, log = job
    returncode = process.wait()
    handle.close()
    text = open(log, errors="replace").read()
    if returncode != 0:
        raise BenchError(f"ngspice exit {returncode} on model_{tag}.sp, see {log}")
    if re.search(r"^\s*Error\b|error on line|no such vector|simulation interrupted", text,
                 re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice error on model_{tag}.sp, see {log}")
    shutil.copy(log, os.path.join(folder, "run.log"))
    check_log(folder)
    return text


def run(folder, name, lines, tag=None):
    return finish(start(folder, name, lines, tag))


def echoed(text, key):
    """Values that a deck echoed as 'model KEY LABEL VALUE'."""
    found = {}
    for label, value in re.findall(rf"^model {key} (\S+) (\S+)\s*$", text, re.MULTILINE):
        try:
            found[label] = number(value)
        except MeasureError:
            raise BenchError(f"unreadable {key} value {value!r} for {label}") from None
        if not math.isfinite(found[label]):
            raise BenchError(f"{key} value {value!r} for {label} is not finite")
    if not found:
        raise BenchError(f"no {key} value in the log")
    return found


def phasor(t, x, frequency, stop, cycles):
    """Fundamental at a known frequency over whole cycles that end at stop."""
    period = 1 / frequency
    grid = stop - cycles * period + np.arange(cycles * 64) * period / 64
    if grid[0] < t[0] or stop > t[-1] + 1e-15:
        raise BenchError("record shorter than the cycles asked of it")
    return complex(2 * np.mean(np.interp(grid, t, x) * np.exp(-2j * math.pi * frequency * grid)))


def half(values, positive, negative):
    return (values[positive] - values[negative]) / 2


# Steps

def op_elements(netlist):
    """Instance path of the p-side emitter capacitor C_E in the core, as simulated."""
    for words in core_lines(netlist)[1]:
        if "cap_cmim" in [word.lower() for word in words] and {"e1p", "gnd"} <= set(words[1:3]):
            return f"xcore.{words[0].lower()}"
    raise BenchError("no cap_cmim from e1p to gnd in the core")


def core_lines(netlist):
    """Instance lines of the core subcircuit, as simulated, each split into words."""
    inside, found, ports = False, [], None
    for line in open(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not words[0].startswith("*"):
            found.append(words)
    if ports is None:
        raise BenchError(f"{netlist}: no core subcircuit")
    return ports, found


def varactor_gates(netlist):
    """Each varactor level of the core with its gate nets, {level: (p gate, n gate)}.

    A level is a core port named vvar*, a gate is the far end of an rppd feed from it,
    and its side is the L2 node that the gate's DC block meets.
    """
    ports, lines = core_lines(netlist)
    levels = [port for port in ports if port.startswith("vvar")]
    if not levels:
        raise BenchError(f"{netlist}: the core has no vvar level")
    sides = {}
    for words in lines:
        if "cap_cmim" in (word.lower() for word in words):
            ends = set(words[1:3])
            for side in ("l2p", "l2n"):
                if side in ends and len(ends) == 2:
                    sides[(ends - {side}).pop()] = side
    gates = {}
    for words in lines:
        if "rppd" not in (word.lower() for word in words):
            continue
        ends = words[1:3]
        for level in levels:
            if level in ends:
                gate = ends[1 - ends.index(level)]
                if gate in sides:
                    gates.setdefault(level, {})[sides[gate]] = gate
    found = {}
    for level in levels:
        pair = gates.get(level, {})
        if set(pair) != {"l2p", "l2n"}:
            raise BenchError(f"{netlist}: level {level} feeds no gate on both sides")
        found[level] = (pair["l2p"], pair["l2n"])
    return found


def tank_admittance(record):
    """Lines of an AC run of the differential tank admittance, written to record."""
    return ["ac lin 801 80G 160G", "let y = 1/(v(b1p)-v(b1n))", "let y_re = real(y)", "let y_im = imag(y)",
            f"wrdata {record} y_re y_im"]


def tank_zeros(folder, emitter_cap):
    lines = []
    for tune in TUNES:
        lines += [f"alterparam vt={tune}", "reset", "op",
                  "let cmu = @q.xcore.xq1p.qnpn13g2[cbc] + @q.xcore.xq1p.qnpn13g2[cbcx]",
                  f"let ce = @c.{emitter_cap}.c1[capacitance]",
                  f'echo "model cmu {tune} $&cmu"', f'echo "model ce {tune} $&ce"',
                  *tank_admittance(f"tank_{tune}"), "destroy all"]
    text = run(folder, "tank", lines)
    zeros = {}
    for tune in TUNES:
        record = read_wrdata(os.path.join(folder, f"tank_{tune}"), ["y_re", "y_im"], scale="frequency")
        zeros[tune] = admittance_zero(record["frequency"], record["y_re"], record["y_im"])
    return zeros, echoed(text, "cmu"), echoed(text, "ce")


def drives(folder, name, runs, bias=None):
    """Driven runs of the blocks, each (tune, amplitude, frequency), read back as Drive
    with the tail voltage at the run's operating point.

    bias, one per run, moves vb1, vb2 (V) or the tail current (A) from the bias block's
    values, as {"vofs1": ..., "vofs2": ..., "itail": ...}.
    """
    bias = bias or [{}] * len(runs)
    lines = [f"save {DRIVE_SAVES}"]
    for k, ((tune, amplitude, frequency), moved) in enumerate(zip(runs, bias)):
        lines += [f"alterparam vt={tune}", f"alterparam amp={amplitude:.6f}", f"alterparam freq={frequency:.6e}"]
        lines += [f"alterparam {key}={moved.get(key, 0)}" for key in ("vofs1", "vofs2", "itail")]
        lines += ["reset", "op", f'echo "model vtail {name}_{k} $&v(tail)"', f"tran 0.1p {DRIVE_NS}n 0 0.1p",
                  f"wrdata {name}_{k} {DRIVE_SAVES}", "destroy all"]
    text = run(folder, "drive", lines, name)
    tails = echoed(text, "vtail")
    names = DRIVE_SAVES.split()
    found = []
    for k, (tune, amplitude, frequency) in enumerate(runs):
        record = read_wrdata(os.path.join(folder, f"{name}_{k}"), names, max_step=MAX_STEP)
        stop = DRIVE_NS * 1e-9
        cycles = int(WINDOW_NS * 1e-9 * frequency)
        value = {key: phasor(record["time"], record[key], frequency, stop, cycles) for key in names}
        base = half(value, "v(b1p)", "v(b1n)")
        drive_current = -value["i(vdrive)"]
        base_inductor = half(value, "i(vl3p)", "i(vl3n)")
        found.append(Drive(
            frequency=frequency, base=base, emitter=half(value, "v(e1p)", "v(e1n)"),
            line=half(value, "v(l2p)", "v(l2n)"), base_current=drive_current - base_inductor,
            emitter_current=half(value, "i(vl1p)", "i(vl1n)") + half(value, "i(vl2p)", "i(vl2n)"),
            line_current=half(value, "i(vl2p)", "i(vl2n)"), output=value["v(outp)"] - value["v(outn)"]))
        if abs(found[-1].base) < 0.9 * amplitude:
            raise BenchError(f"run {name}_{k}: base swing {abs(base):.3f} V against {amplitude:.3f} V driven")
    return found, [tails[f"{name}_{k}"] for k in range(len(runs))]


def line_sweep(folder, points, offsets=None, tag="line"):
    """Varactor branches driven through their lines, each point (tune, amplitude, frequency).

    offsets, one per point, moves varactor levels from the bias block's values, as
    {"vvar_mid": 0.01} for the fixture's parameter ofs_vvar_mid.
    """
    offsets = offsets or [{}] * len(points)
    saves = "v(l2p) v(l2n) i(vlinep) i(vlinen) i(vl2p) i(vl2n)"
    lines = [f"save {saves}"]
    for k, ((tune, amplitude, frequency), moved) in enumerate(zip(points, offsets)):
        lines += [f"alterparam vt={tune:.4f}", f"alterparam amp={amplitude:.6f}", f"alterparam freq={frequency:.6e}"]
        lines += [f"alterparam ofs_{level}={value}" for level, value in moved.items()]
        lines += ["reset", f"tran 0.1p {LINE_NS}n 0 0.1p", f"wrdata {tag}_{k} {saves}", "destroy all"]
        lines += [f"alterparam ofs_{level}=0" for level in moved]
    run(folder, "line", lines, tag)
    branches = []
    for k, (tune, amplitude, frequency) in enumerate(points):
        record = read_wrdata(os.path.join(folder, f"{tag}_{k}"), saves.split(), max_step=MAX_STEP)
        value = {key: phasor(record["time"], record[key], frequency, LINE_NS * 1e-9, LINE_CYCLES)
                 for key in saves.split()}
        voltage = half(value, "v(l2p)", "v(l2n)")
        current = -half(value, "i(vlinep)", "i(vlinen)") + half(value, "i(vl2p)", "i(vl2n)")
        branches.append(branch_from_phasors(frequency, voltage, current))
    return branches


def start_macro(folder):
    """The macro's own transients, in a folder of their own, beside the block runs."""
    lines = ["save v(outp) v(outn)"]
    for tune in TUNES:
        lines += [f"alterparam vt={tune}", "reset", f"tran 0.1p {MACRO_NS[1] * 1e9:g}n 0 0.1p",
                  f"wrdata macro_{tune} v(outp) v(outn)",
                  "destroy all"]
    return start(os.path.join(folder, "macro"), "macro", lines)


def macro_frequencies(job):
    finish(job)
    folder = job[2]
    found = {}
    for tune in TUNES:
        record = read_wrdata(os.path.join(folder, f"macro_{tune}"), ["v(outp)", "v(outn)"], max_step=MAX_STEP)
        found[tune] = tone(record["time"], record["v(outp)"] - record["v(outn)"], *MACRO_NS)[0]
    return found


def small_signal(folder, tune, frequency_hz, gates):
    """At one tuning: tank noise at 122 GHz, bias-line noise spectra, small-signal bias
    sensitivities, and the differential tank's susceptance slope at a frequency.

    gates gives each varactor level with its gate nets; each level's line and each gate
    pair's difference get a spectrum of their own."""
    nodes = {"vb1": "v(vb1)", "vb2": "v(vb2)", "vb2_vb1": "v(vb2,vb1)", "vtune": "v(vtune)"}
    for level, (positive, negative) in gates.items():
        nodes[level] = f"v({level})"
        nodes[f"gates_{level}"] = f"v(xcore.{positive},xcore.{negative})"
    lines = [f"alterparam vt={tune:.4f}", "reset", "op",
             "noise v(b1p,b1n) itest lin 3 121.9G 122.1G", "setplot noise1",
             'let density = inoise_spectrum[1]', 'echo "model noise tank $&density"']
    plot = 3
    for label, node in nodes.items():
        lines += [f"noise {node} itest dec 5 1e5 1e7", f"setplot noise{plot}",
                  f"wrdata noise_{label} onoise_spectrum"]
        plot += 2
    # the tail by source, so that what the bias lines bring is not counted twice
    lines += ["noise v(tail) itest dec 5 1e5 1e7 1", f"setplot noise{plot}", "write tail_noise.raw"]
    steps = {"nominal": (0, 0, 0), "vb1": (OFFSET_V, 0, 0), "vb2": (0, OFFSET_V, 0), "tail": (0, 0, TAIL_STEP_A)}
    for label, (first, second, tail) in steps.items():
        lines += [f"alterparam vofs1={first}", f"alterparam vofs2={second}", f"alterparam itail={tail}", "reset",
                  "op", f'echo "model vtail {label} $&v(tail)"', *tank_admittance(f"sense_{label}"),
                  "destroy all"]
    text = run(folder, "tank", lines, "noise")
    tank_noise = echoed(text, "noise")["tank"]
    spectra = {}
    for label in nodes:
        record = read_wrdata(os.path.join(folder, f"noise_{label}"), ["onoise_spectrum"], min_rows=11,
                             scale="frequency")
        spectra[label] = record["onoise_spectrum"]
    offsets = record["frequency"]
    spectra["tail"] = np.array([own_tail_noise(os.path.join(folder, "tail_noise.raw"), offset) for offset in offsets])
    tail_voltage = echoed(text, "vtail")
    zeros = {}
    for label in steps:
        record = read_wrdata(os.path.join(folder, f"sense_{label}"), ["y_re", "y_im"], scale="frequency")
        zeros[label] = admittance_zero(record["frequency"], record["y_re"], record["y_im"])
    sensitivity = {
        "vb1": (zeros["vb1"] - zeros["nominal"]) / OFFSET_V,
        "vb2": (zeros["vb2"] - zeros["nominal"]) / OFFSET_V,
        "tail": (zeros["tail"] - zeros["nominal"]) / (tail_voltage["tail"] - tail_voltage["nominal"]),
    }
    record = read_wrdata(os.path.join(folder, "sense_nominal"), ["y_re", "y_im"], scale="frequency")
    return tank_noise, offsets, spectra, sensitivity, ac_slope(record["frequency"], record["y_im"], frequency_hz)


def ac_slope(frequency, susceptance, at_hz):
    """dB/domega of an AC record at one frequency, from the two points either side."""
    frequency, susceptance = np.asarray(frequency, float), np.asarray(susceptance, float)
    k = int(np.searchsorted(frequency, at_hz))
    if k == 0 or k >= len(frequency):
        raise BenchError(f"AC record does not reach {at_hz / 1e9:.2f} GHz")
    slope = (susceptance[k] - susceptance[k - 1]) / (2 * math.pi * (frequency[k] - frequency[k - 1]))
    if not slope > 0:
        raise BenchError(f"tank susceptance does not rise at {at_hz / 1e9:.2f} GHz")
    return slope


def phase_noise_terms(offset, k, tank_term_1mhz, kvco, spectra, sensitivity, levels):
    """Each term at the k-th offset of the noise runs, in dBc/Hz.

    sensitivity holds vb1, vb2 and the tail, and each level of levels in Hz/V."""
    density = {label: values[k] for label, values in spectra.items()}
    terms = {"tank": tank_term_1mhz - 20 * math.log10(offset / OFFSET_HZ)}
    terms["vtune"] = modulation_dbc(kvco, density["vtune"], offset)
    for level in levels:
        terms[level] = modulation_dbc(sensitivity[level], density[level], offset)
    # each gate of a pair moves its own side, half its level's sensitivity, and the two
    # feeds' noise is independent
    for level in levels:
        terms[f"gates_{level}"] = modulation_dbc(sensitivity[level] / 2, density[f"gates_{level}"], offset)
    # vb1 and vb2 are correlated, and their cross density comes from the noise of their difference
    cross = (density["vb1"] ** 2 + density["vb2"] ** 2 - density["vb2_vb1"] ** 2) / 2
    bias_density = (sensitivity["vb1"] ** 2 * density["vb1"] ** 2 + sensitivity["vb2"] ** 2 * density["vb2"] ** 2
                    + 2 * sensitivity["vb1"] * sensitivity["vb2"] * cross)
    terms["vb1_vb2"] = modulation_dbc(1.0, math.sqrt(max(bias_density, 0.0)), offset)
    terms["tail"] = modulation_dbc(sensitivity["tail"], density["tail"], offset)
    return terms


def noise_contributions(path, frequency_hz=1e6):
    """Each source's output density at one frequency of an ascii noise raw file with its summary."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    text = open(path, errors="replace").read()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise BenchError(f"{path}: not an ascii raw file")
    head, values = text.split("\nValues:", 1)
    names = [line.split()[1] for line in head.split("\nVariables:", 1)[1].splitlines() if line.strip()]
    values = values.split()
    width = len(names) + 1
    if not names or names[0] != "frequency" or len(values) % width or not values:
        raise BenchError(f"{path}: {len(values)} values for {len(names)} variables")
    try:
        points = np.array([number(value) for value in values]).reshape(-1, width)[:, 1:]
    except MeasureError:
        raise BenchError(f"{path}: unreadable value") from None
    row = points[int(np.argmin(np.abs(points[:, 0] - frequency_hz)))]
    if abs(row[0] / frequency_hz - 1) > 1e-3:
        raise BenchError(f"{path}: no point at {frequency_hz:g} Hz")
    return {name: value for name, value in zip(names, row) if name.startswith("onoise_")}


def own_tail_noise(path, frequency_hz=1e6):
    """Tail voltage density from the core's own sources, without the bias lines and the tuning pin."""
    contributions = noise_contributions(path, frequency_hz)
    if "onoise_spectrum" not in contributions:
        raise BenchError(f"{path}: no total output noise")
    own = [value for name, value in contributions.items()
           if name != "onoise_spectrum" and ".xbias." not in name and "rtune" not in name]
    if not own:
        raise BenchError(f"{path}: no noise source of the core")
    return math.sqrt(sum(value ** 2 for value in own))


# Model

class Shape:
    """T1's averages and the output against the base-emitter amplitude, straight between runs."""

    def __init__(self, runs):
        runs = sorted(runs, key=lambda run: run[1])
        self.transistors = [run[0] for run in runs]
        self.vbe = [run[1] for run in runs]
        self.outputs = [run[2] for run in runs]
        if len(runs) < 2 or np.any(np.diff(self.vbe) <= 0):
            raise BenchError("amplitude shape needs two or more runs of distinct swing")

    def _segment(self, vbe):
        k = int(np.clip(np.searchsorted(self.vbe, vbe) - 1, 0, len(self.vbe) - 2))
        return k, (vbe - self.vbe[k]) / (self.vbe[k + 1] - self.vbe[k])

    def transistor(self, vbe):
        k, share = self._segment(vbe)
        return blend(self.transistors[k], self.transistors[k + 1], share)

    def output(self, vbe):
        k, share = self._segment(vbe)
        return self.outputs[k] + share * (self.outputs[k + 1] - self.outputs[k])


def difference(first, second):
    """Element-wise first - second of two dataclasses of floats, as a plain object of the first's type."""
    return type(first)(**{name: getattr(first, name) - getattr(second, name) for name in first.__dataclass_fields__})


def add(first, offset):
    """Element-wise first + offset, where offset holds the same fields as first."""
    return type(first)(**{name: getattr(first, name) + getattr(offset, name) for name in first.__dataclass_fields__})


def straight(points, values, x):
    return float(np.interp(x, points, values))


def interpolated(values, tune_v, points=TUNES, how=lagrange):
    """A dataclass whose each field is interpolated over the tunings' values at tune_v."""
    return type(values[0])(**{name: how(points, [getattr(value, name) for value in values], tune_v)
                              for name in values[0].__dataclass_fields__})


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join("build", "model"))
    os.makedirs(folder, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST", os.path.join(folder, "cells.spice"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    inductances = inductor_values(os.path.join("netlist", "weytone.spice"))

    # small-signal zeros and the linear elements
    gates = varactor_gates(netlist)
    zeros, collector_caps, emitter_caps = tank_zeros(folder, op_elements(netlist))
    tanks = {tune: Tank(inductances["l3_base"], inductances["l1_tail"], inductances["l2_line"],
                        emitter_caps[str(tune)], collector_caps[str(tune)]) for tune in TUNES}

    # amplitude shape: T1 driven at 0.6 V at three swings that span every corner's
    shape_runs, _ = drives(folder, "shape", [(SHAPE_TUNE, amplitude, zeros[SHAPE_TUNE])
                                          for amplitude in SHAPE_AMPLITUDES])
    shape = Shape([(transistor_from_drive(drive, tanks[SHAPE_TUNE]), drive.vbe, abs(drive.output))
                   for drive in shape_runs])
    vbe_range = (0.5 * min(shape.vbe), 1.5 * max(shape.vbe))

    # varactor branches along the curve, at the line swing of the middle run
    grid = np.round(np.arange(0, 1.2 + CURVE_STEP_V / 2, CURVE_STEP_V), 4)
    small_signal_zeros = [zeros[tune] for tune in TUNES]
    line_swing = abs(shape_runs[1].line)
    swept = line_sweep(folder, [(tune, line_swing, float(np.interp(tune, TUNES, small_signal_zeros)))
                                for tune in grid])

    def swept_at(tune):
        return swept[int(np.argmin(np.abs(grid - tune)))]

    # anchors: each tuning driven at the swing and frequency that the shape predicts
    estimates = {tune: oscillation(tanks[tune], shape.transistor, swept_at(tune), zeros[tune], vbe_range)
                 for tune in TUNES}
    anchor_runs, _ = drives(folder, "anchor", [(tune, estimates[tune][2], estimates[tune][0]) for tune in TUNES])
    offsets, output_ratios, corrections = [], [], []
    for tune, drive in zip(TUNES, anchor_runs):
        anchor = transistor_from_drive(drive, tanks[tune])
        offsets.append(difference(anchor, shape.transistor(drive.vbe)))
        output_ratios.append(abs(drive.output) / shape.output(drive.vbe))
        branch = branch_from_phasors(drive.frequency, drive.line, drive.line_current)
        corrections.append(difference(branch, swept_at(tune)))

    def transistor_at(tune_v, vbe):
        return add(shape.transistor(vbe), interpolated(offsets, tune_v))

    def output_at(tune_v, vbe):
        return shape.output(vbe) * lagrange(TUNES, output_ratios, tune_v)

    def branch_at(tune_v):
        return add(swept_at(tune_v), interpolated(corrections, tune_v, how=straight))

    # the curve
    anchor_frequencies = [drive.frequency for drive in anchor_runs]
    curve = []
    for tune in grid:
        branch = branch_at(tune)
        tank = blend(tanks[0.0], tanks[1.2], tune / 1.2)
        guess = float(np.interp(tune, TUNES, anchor_frequencies))
        found = oscillation(tank, lambda vbe: transistor_at(tune, vbe), branch, guess, vbe_range)
        curve.append((tune, *found, output_at(tune, found[1]), tank, branch))

    frequency = np.array([point[1] for point in curve])
    for point in curve:
        print(f"# curve {point[0]:.2f} V: {point[1] / 1e9:.3f} GHz, vbe {point[2]:.3f} V, "
              f"base {point[3]:.3f} V, output {point[4]:.3f} V, varactor branch "
              f"{point[6].capacitance * 1e15:.1f} fF {point[6].resistance:.2f} ohm")
    write_curve(os.path.join(folder, "curve.csv"), grid, frequency)
    outputs_dbm = [dbm(point[4], 100.0) for point in curve]
    print(f"pout_model_min_dbm = {min(outputs_dbm):.3f}")

    # The KVCO ratio and the phase noise are taken in the band and at 122 GHz, so they get
    # no figure where the band lies outside the curve and their rows fail there. The
    # agreement with the macro holds at any tuning and is printed at every corner.
    covered = reaches_target(frequency)
    if not covered:
        print(f"# 122 GHz outside the model's range at {corner}, {frequency.min() / 1e9:.2f} to "
              f"{frequency.max() / 1e9:.2f} GHz: no kvco_ratio or phase noise")

    # the macro's own run goes on beside the noise runs
    macro_job = start_macro(folder)
    try:
        if covered:
            # on the 5 mV monotone cubic through the 50 mV points, so that no single
            # 50 mV step straddling a band edge sets the figure
            fine, fine_frequency = fine_curve(grid, frequency)
            ratio, kvco_max, kvco_min = kvco_ratio(fine, fine_frequency)
            print(f"kvco_ratio = {ratio:.4f}")
            print(f"kvco_max_ghz_per_v = {kvco_max / 1e9:.4f}")
            print(f"kvco_min_ghz_per_v = {kvco_min / 1e9:.4f}")

            # phase noise at 122 GHz
            tune_122 = tune_for(grid, frequency, TARGET_HZ)
            print(f"tune_122_v = {tune_122:.4f}")
            tank = blend(tanks[0.0], tanks[1.2], tune_122 / 1.2)
            below = min(int(np.searchsorted(grid, tune_122, side="right")) - 1, len(grid) - 2)
            share = (tune_122 - grid[below]) / (grid[below + 1] - grid[below])
            branch = blend(curve[below][6], curve[below + 1][6], share)
            f0, vbe, base = oscillation(tank, lambda value: transistor_at(tune_122, value), branch, TARGET_HZ,
                                        vbe_range)
            print(f"f_model_122_ghz = {f0 / 1e9:.4f}")

            # the largest KVCO inside the band sets the term of vtune
            print(f"kvco_noise_ghz_per_v = {kvco_max / 1e9:.4f}")

            # bias sensitivities of the running oscillator: one drive at the 122 GHz swing for each
            # bias step, each solved with the amplitude shape as the anchors are
            steps = {"nominal": {}, "vb1": {"vofs1": OFFSET_V}, "vb2": {"vofs2": OFFSET_V},
                     "tail": {"itail": TAIL_STEP_A}}
            moved, tails = drives(folder, "bias", [(tune_122, base, f0)] * len(steps), list(steps.values()))
            shifted = {}
            for step, drive in zip(steps, moved):
                offset = difference(transistor_from_drive(drive, tank), shape.transistor(drive.vbe))
                moved_branch = branch_from_phasors(drive.frequency, drive.line, drive.line_current)

                def transistor_moved(value, offset=offset):
                    return add(shape.transistor(value), offset)

                shifted[step] = oscillation(tank, transistor_moved, moved_branch, f0, vbe_range)[0]
            tail_voltage = dict(zip(steps, tails))
            sensitivity = {
                "vb1": (shifted["vb1"] - shifted["nominal"]) / OFFSET_V,
                "vb2": (shifted["vb2"] - shifted["nominal"]) / OFFSET_V,
                "tail": (shifted["tail"] - shifted["nominal"]) / (tail_voltage["tail"] - tail_voltage["nominal"]),
            }

            # each level stepped on its own in the driven line runs, the branch solved as the curve's
            levels = list(gates)
            stepped = line_sweep(folder, [(tune_122, line_swing, f0)] * (len(levels) + 1),
                                 [{}] + [{level: OFFSET_V} for level in levels], tag="levels")
            correction = interpolated(corrections, tune_122, how=straight)
            moved_frequency = [oscillation(tank, lambda value: transistor_at(tune_122, value),
                                           add(branch, correction), f0, vbe_range)[0] for branch in stepped]
            for level, moved_hz in zip(levels, moved_frequency[1:]):
                sensitivity[level] = (moved_hz - moved_frequency[0]) / OFFSET_V
            local = float(np.interp(tune_122, fine[1:], np.diff(fine_frequency) / np.diff(fine)))
            print(f"# levels together {sum(sensitivity[level] for level in levels) / 1e9:.3f} GHz/V, "
                  f"against -{local / 1e9:.3f} GHz/V of the curve at 122 GHz")

            transistor = transistor_at(tune_122, vbe)
            tank_noise, offsets, spectra, small_sensitivity, slope = small_signal(folder, tune_122, f0, gates)
            amplitude = 2 * base
            model_slope = susceptance_slope(tank, transistor, branch, f0) / 2
            loss = admittance(2 * math.pi * f0, tank, transistor, branch, transconductance=False).real / 2
            tank_term = leeson_dbc(tank_noise, amplitude, slope, OFFSET_HZ)
            quality, power, factor = leeson_factors(tank_noise, amplitude, slope, loss, f0, temperature + 273.15)

            # low-frequency terms at each offset, each its density times its sensitivity
            table = []
            for k, offset in enumerate(offsets):
                each = phase_noise_terms(offset, k, tank_term, kvco_max, spectra, sensitivity, levels)
                table.append((offset, total_dbc(each.values()), each))
            write_phase_noise(os.path.join(folder, "phase_noise.csv"), table)
            at_1mhz = int(np.argmin(np.abs(np.asarray(offsets) - OFFSET_HZ)))
            if abs(offsets[at_1mhz] / OFFSET_HZ - 1) > 1e-3:
                raise BenchError("no 1 MHz point in the noise runs")
            _, total, terms = table[at_1mhz]

            print("# phase noise at 1 MHz from 122 GHz: an estimate from .noise, not a periodic noise analysis")
            for name, value in terms.items():
                print(f"pn_{name}_dbc = {value:.2f}")
            for name in ("vb1", "vb2", "tail"):
                print(f"# sensitivity {name}: {sensitivity[name] / 1e9:.3f} GHz/V driven at the swing, "
                      f"{small_sensitivity[name] / 1e9:.3f} GHz/V from the small-signal zero")
            for level in levels:
                print(f"# sensitivity {level}: {sensitivity[level] / 1e9:.3f} GHz/V driven through the line")
            print(f"# tank slope from AC {slope * 1e15:.2f} fS s, from the model {model_slope * 1e15:.2f} fS s")
            print(f"# tank: Q {quality:.2f}, signal power {power * 1e3:.3f} mW, "
                  f"noise factor {10 * math.log10(factor):.2f} dB, "
                  f"swing {amplitude:.3f} V differential at {f0 / 1e9:.3f} GHz")
            print(f"tank_q = {quality:.3f}")
            print(f"pn_1mhz_dbc = {total:.2f}")
        macro = macro_frequencies(macro_job)
    finally:
        if macro_job[0].poll() is None:
            macro_job[0].kill()
            macro_job[0].wait()

    print_agreement(grid, frequency, macro)

    # the committed chirp table's whole chirps through this curve, by the chirp testbench's
    # own rules, where the curve holds the band that the chirp sweeps
    if covered:
        failures, summary = on_model_curve(folder, os.path.join(folder, "curve.csv"))
        print(f"# chirp table on this curve: {summary}")
        print(f"chirp_failures = {failures}")


def reaches_target(frequency):
    """Whether the model's curve spans the band and 122 GHz, where kvco_ratio and the phase noise are judged."""
    return in_band(frequency) and frequency.min() <= TARGET_HZ <= frequency.max()


def print_agreement(grid, frequency, macro):
    """The model's curve against the macro's running frequency at each tuning, and the largest error."""
    errors = []
    for tune in TUNES:
        model_hz = frequency[int(np.argmin(np.abs(grid - tune)))]
        errors.append(abs(model_hz - macro[tune]))
        print(f"f_model_{label(tune)}_ghz = {model_hz / 1e9:.4f}")
        print(f"f_transistors_{label(tune)}_ghz = {macro[tune] / 1e9:.4f}")
    print(f"f_error_max_ghz = {max(errors) / 1e9:.4f}")


def write_phase_noise(path, table):
    names = list(table[0][2])
    with open(path, "w") as handle:
        handle.write(",".join(["offset_hz", "total_dbc"] + [f"{name}_dbc" for name in names]) + "\n")
        for offset, total, terms in table:
            handle.write(",".join([f"{offset:.6g}", f"{total:.3f}"] + [f"{terms[name]:.3f}" for name in names]) + "\n")


def label(tune):
    return f"{tune:.1f}".replace(".", "v")


def inductor_values(path):
    values = {}
    for line in open(path):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([\d.]+)p\b", line):
                values[name] = float(value) * 1e-12
    for name in ("l1_tail", "l2_line", "l3_base"):
        if name not in values:
            raise BenchError(f"{path}: no inductance {name}")
    return values


def write_curve(path, grid, frequency, step_v=0.005):
    """The model's curve for the chirp table, through its 0.05 V points by a monotone cubic."""
    fine, values = fine_curve(grid, frequency, step_v)
    with open(path, "w") as handle:
        handle.write("vtune_v,f_ghz\n")
        for tune, value in zip(fine, values):
            handle.write(f"{tune:.3f},{value / 1e9:.6f}\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
