"""Recorded runs outside CI, each written to a table in doc/ with the command that made it."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

from benches.record_op import METHODS
from weytone.measure import MeasureError

CONFIG = "benches/record.toml"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
BLOCKS = ("core", "buffer", "bias")
NETLISTS = "build/netlist"
WORK = "build/record"
WORKERS = 2
TUNES = ("0v0", "0v6", "1v2")
TUNE_VOLTS = {"0v0": "0", "0v6": "0.6", "1v2": "1.2"}

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
CROSSINGS = {
    "slow_cold": "ss, wcs, 3.13 V, -40 C",
    "fast_cold_high": "ff, bcs, 3.47 V, -40 C",
    "fast_hot_low": "ff, bcs, 3.13 V, 125 C",
    "slow_passives": "ff, rppd and cap_cmim wcs, HBT bcs, 3.3 V, 27 C",
    "fast_passives": "ss, rppd and cap_cmim bcs, HBT wcs, 3.3 V, 27 C",
}


# Netlists

def subcircuit_ports(path, name):
    for line in join_lines(open(path).read()):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise MeasureError(f"{path}: no subcircuit {name}")


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_model(tokens):
    """Index of the subcircuit name in an X line: the last token before any parameter."""
    named = [index for index, token in enumerate(tokens) if "=" in token]
    return (named[0] if named else len(tokens)) - 1


def corner_parameters(library, section):
    """The .param values of one section of a kit corner library, as {name: text}."""
    text = open(os.path.join(KIT, library)).read()
    found = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        raise MeasureError(f"{library}: no section {section}")
    return dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", found.group(1), re.MULTILINE))


def rppd_subcircuit(kind):
    """The kit's rppd as rppd_KIND, with the sheet values of that res corner written in."""
    text = open(os.path.join(KIT, "resistors_mod.lib")).read()
    found = re.search(r"^\.subckt rppd .*?^\.ends rppd\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError("resistors_mod.lib: no rppd subcircuit")
    body = found.group(0)
    parameters = corner_parameters("cornerRES.lib", f"res_{kind}")
    written = 0
    for name, value in parameters.items():
        body, count = re.subn(rf"(?<![\w.]){name}(?![\w.])", value, body)
        written += count
    if written == 0:
        raise MeasureError(f"res_{kind} sets nothing that rppd reads")
    body = re.sub(r"^\.subckt rppd ", f".subckt rppd_{kind} ", body, flags=re.MULTILINE)
    body = re.sub(r"^\.ends rppd", f".ends rppd_{kind}", body, flags=re.MULTILINE)
    return re.sub(r"\bres_rppd\b", f"res_rppd_{kind}", body)


def copy_netlists(folder):
    """Every block netlist that the configuration lists, the prescaler's too, into FOLDER."""
    names = sorted(name for name in os.listdir(NETLISTS) if name.endswith(".spice"))
    if not set(f"{block}.spice" for block in BLOCKS) <= set(names):
        raise MeasureError(f"{NETLISTS}: a block netlist is missing (make netlists)")
    for name in names:
        shutil.copy(os.path.join(NETLISTS, name), folder)


def rppd_netlists(block, kind):
    """Copies of the block netlists in which only BLOCK's rppd take the res_KIND values."""
    folder = os.path.join(WORK, "netlist", f"rppd_{block}_{kind}")
    os.makedirs(folder, exist_ok=True)
    copy_netlists(folder)
    path = os.path.join(folder, f"{block}.spice")
    lines, moved = [], 0
    for line in join_lines(open(path).read()):
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            index = instance_model(tokens)
            if tokens[index].lower() == "rppd":
                tokens[index] = f"rppd_{kind}"
                line = " ".join(tokens)
                moved += 1
        lines.append(line)
    with open(path, "w") as handle:
        handle.write(rppd_subcircuit(kind) + "\n\n" + "\n".join(lines) + "\n")
    return folder, moved


def sense_netlists():
    """Block netlists whose ground is a local net, and weytone_vco as weytone_sense with each
    block's ground on its own port and the bias lines and the core tail brought out.

    ngspice takes every node named gnd as node 0, even inside a subcircuit, so a block's ground
    current can be measured only after its gnd is renamed.
    """
    folder = os.path.join(WORK, "netlist", "sense")
    os.makedirs(folder, exist_ok=True)
    copy_netlists(folder)
    for block in BLOCKS:
        text = open(os.path.join(NETLISTS, f"{block}.spice")).read()
        lines = [line if line.lstrip().startswith("*") else re.sub(r"(?<![\w.=])gnd(?![\w.=])", "vss", line,
                                                                   flags=re.IGNORECASE)
                 for line in text.splitlines()]
        with open(os.path.join(folder, f"{block}.spice"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    probes = [("bias", name) for name in ("vb1", "vb2", "vvar", "vbf", "vbc")] + [("core", "tail")]
    ports = {block: subcircuit_ports(os.path.join(folder, f"{block}.spice"), block) for block in BLOCKS}
    text = open("netlist/weytone.spice").read()
    found = re.search(r"^\.subckt weytone_vco .*?^\.ends weytone_vco\s*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasureError("netlist/weytone.spice: no weytone_vco")
    lines, nets, grounded = [], {}, set()
    for line in join_lines(found.group(0)):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            header = tokens
            continue
        if tokens and tokens[0][0] in "xX":
            index = instance_model(tokens)
            block = tokens[index].lower()
            if block in ports:
                nodes = tokens[1:index]
                if len(nodes) != len(ports[block]):
                    raise MeasureError(f"{tokens[0]}: {len(nodes)} nodes for {len(ports[block])} ports")
                for wanted_block, port in probes:
                    if wanted_block == block:
                        nets[port] = nodes[ports[block].index(port)]
                tokens[1 + ports[block].index("vss")] = f"gnd_{block}"
                grounded.add(block)
                line = " ".join(tokens)
        lines.append(line)
    if grounded != set(BLOCKS) or len(nets) != len(probes):
        raise MeasureError("weytone_vco: a block instance or a probed port is missing")

    extra = [f"gnd_{block}" for block in BLOCKS] + [f"probe_{port}" for _, port in probes]
    header = [".subckt", "weytone_sense"] + header[2:] + extra
    ties = [f"rprobe_{port} probe_{port} {nets[port]} 1" for _, port in probes]
    lines = lines[:-1] + ["* probes, 1 ohm into open ports"] + ties + [".ends weytone_sense"]
    with open(os.path.join(WORK, "weytone_sense.spice"), "w") as handle:
        handle.write("* generated by benches/record.py from netlist/weytone.spice\n")
        handle.write(" ".join(header) + "\n" + "\n".join(lines) + "\n")
    return folder


# Runs through signoff

class RunFailed(Exception):
    pass


def simulate(benches, corner, out, netlists=None, at=None, config=CONFIG):
    """One signoff sim call on one worker, with its output and wall time."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", "1", "--out", out]
    if netlists:
        command += ["-D", f"netlists={netlists}"]
    if at:
        command += ["--at", at]
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    return result, time.monotonic() - started


def read_figures(text):
    """Every 'name = number' line, the last value of each name."""
    # the number must end where its field ends: a word boundary alone would read "2.0_5e+00"
    # as 2. and "1.5GHz" as 1.
    found = re.findall(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])", text,
                       re.MULTILINE)
    return {name: float(value) for name, value in found}


def read_echoes(text):
    """Figures that a deck echoes as 'name value' or 'net name value', single-spaced."""
    found = re.findall(r"^(\w+(?: \w+)?) ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)$", text, re.MULTILINE)
    return {name.replace(" ", "."): float(value) for name, value in found}


def bench_figures(result, out, bench, corner):
    """Figures of one bench at one corner, or RunFailed with what signoff printed."""
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), None)
    if line is None:
        raise RunFailed(f"{bench} {corner}: no result (exit {result.returncode}) {result.stderr.strip()[-300:]}")
    said = line.split(":", 1)[1].strip()
    if not re.match(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$", said):
        raise RunFailed(f"{bench} {corner}: {said}")
    folder = os.path.join(out, "spec", bench, corner)
    post = os.path.join(folder, "post.log")
    log = open(os.path.join(folder, "run.log"), errors="replace").read()
    if not os.path.isfile(post):
        return {**read_figures(log), **read_echoes(log)}

    # a deck with a post script may print figures of its own, which signoff names
    named = set(re.findall(r"(\w+)=", said))
    figures = {name: value for name, value in read_figures(log).items() if name in named}
    figures.update(read_figures(open(post).read()))
    return figures


def pool(jobs):
    """Run (key, function) jobs on a bounded pool, in order of submission."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as executor:
        futures = [(key, executor.submit(job)) for key, job in jobs]
        return {key: future.result() for key, future in futures}


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write_doc(path, title, command, paragraphs, sections):
    """A generated record: title, the command that made it, text, then (heading, body) sections."""
    lines = [title, "=" * len(title), "",
             f"Generated by ``{command}`` (benches/record.py, benches/record.toml). Do not edit by hand.", ""]
    for paragraph in paragraphs:
        lines += [paragraph, ""]
    for heading, body in sections:
        if heading:
            lines += [heading, "-" * len(heading), ""]
        lines += [body, ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


# Factor table

SPAN_ROWS = [
    ("Typical", [("typical", "tt", None)]),
    ("One factor from typical", [
        ("HBT wcs", "hbt_wcs", None), ("HBT bcs", "hbt_bcs", None),
        ("cap_cmim wcs", "cap_wcs", None), ("cap_cmim bcs", "cap_bcs", None),
        ("125 C", "hot", None), ("-40 C", "cold", None),
        ("rppd wcs, every block", "res_wcs", None), ("rppd bcs, every block", "res_bcs", None),
        ("rppd wcs, core", "tt", ("core", "wcs")), ("rppd bcs, core", "tt", ("core", "bcs")),
        ("rppd wcs, buffer", "tt", ("buffer", "wcs")), ("rppd bcs, buffer", "tt", ("buffer", "bcs")),
        ("rppd wcs, bias", "tt", ("bias", "wcs")), ("rppd bcs, bias", "tt", ("bias", "bcs")),
        ("vcc 3.13 V", "vcc_low", None), ("vcc 3.47 V", "vcc_high", None),
        ("MOS ss", "mos_ss", None), ("MOS ff", "mos_ff", None)]),
    ("Corners", [(name, name, None) for name in CORNERS[1:]]),
    ("Crossings", [(name, name, None) for name in CROSSINGS if name != "slow_cold"]),
]


def span_run(label, corner, rppd):
    out = os.path.join(WORK, "span", re.sub(r"\W+", "_", label).strip("_"))
    netlists, note = None, ""
    if rppd:
        netlists, moved = rppd_netlists(*rppd)
        note = f"{moved} rppd"
        if moved == 0:
            return {"error": f"{label}: the {rppd[0]} netlist holds no rppd", "note": note}
    result, seconds = simulate(["tune", "record_tank"], corner, out, netlists)
    row = {"seconds": seconds, "note": note}
    for bench, key in (("tune", "transient"), ("record_tank", "small")):
        try:
            figures = bench_figures(result, out, bench, corner)
            row[key] = [figures[f"f_{tune}_ghz"] for tune in TUNES]
        except (RunFailed, KeyError, OSError) as error:
            row.setdefault("error", "")
            row["error"] += f"{label}, {bench}: {error}. "
    return row


def centre_span(values):
    return (max(values) + min(values)) / 2, max(values) - min(values)


def span_cells(row, key, reference):
    if key not in row:
        return ["failed", "failed", "failed"]
    centre, width = centre_span(row[key])
    shift = f" ({centre - centre_span(reference[key])[0]:+.2f})" if key in reference else ""
    return [" / ".join(f"{value:.2f}" for value in row[key]), f"{centre:.2f}{shift}", f"{width:.2f}"]


def span():
    started = time.monotonic()
    jobs = [(label, (lambda label=label, corner=corner, rppd=rppd: span_run(label, corner, rppd)))
            for _, rows in SPAN_ROWS for label, corner, rppd in rows]
    results = pool(jobs)
    elapsed = time.monotonic() - started
    complete = True
    reference = results["typical"]
    sections = []
    for heading, rows in SPAN_ROWS:
        body = []
        for label, corner, _ in rows:
            row = results[label]
            if "error" in row:
                complete = False
                print(row["error"], file=sys.stderr)
            body.append([label, corner] + span_cells(row, "transient", reference)
                        + span_cells(row, "small", reference))
        header = ["Row", "Corner", "Transient at 0 / 0.6 / 1.2 V", "Centre (shift)", "Span",
                  "Small-signal at 0 / 0.6 / 1.2 V", "Centre (shift)", "Span"]
        sections.append((heading, table(header, body, [14, 10, 16, 10, 6, 16, 10, 6])))
        for line in body:
            print(*line, sep=" | ", flush=True)

    paragraphs = [
        "The macro's running frequency follows the tank, the transistors and their bias, and this "
        "table moves one of them at a time from typical (tt, 3.3 V, 27 C), then runs every corner "
        "of the sign-off and every crossing of the specification's ranges. Every figure is in GHz "
        "and comes from the schematic netlists (transistors, with the bias block's estimated wire loads; the drawn core and buffer carry none, so their wiring is left out). Nothing "
        "here is extracted.",
        "The transient frequency is the tune bench's (f_0v0_ghz, f_0v6_ghz and f_1v2_ghz, the "
        "running frequency of the started macro over its last nanosecond). The small-signal "
        "frequency comes from benches/record_tank.sp, an AC run of the whole macro with its loop "
        "closed, as in the tune bench. It drives a differential AC current into the tank at the T1 "
        "bases (tankp and tankn) and takes the zero of the tank admittance nearest 122 GHz, where "
        "the susceptance crosses zero with a negative conductance. The centre is the middle of the "
        "three frequencies and the span their range, and the shift in brackets is the centre's "
        "move from the typical row.",
        "The per-block rppd rows run at tt on copies of the block netlists in build/record/netlist. "
        "In the one block named, every rppd instance calls rppd_wcs or rppd_bcs, a copy of the "
        "kit's rppd subcircuit that carries the sheet resistance of that res corner as a number. "
        "The other blocks keep the kit's rppd at typical. The rows for every block use the res "
        "corner itself.",
        f"Each row is one ``signoff sim benches/record.toml tune record_tank --corner NAME`` run, "
        f"two at a time on one ngspice thread each. The whole table took {minutes(elapsed)} of "
        f"wall time.",
    ]
    if not complete:
        paragraphs.append("A cell marked failed had no figure because its run failed. The run's "
                          "message is printed by the command.")
    write_doc("doc/span_spread.rst", "Frequency factors, corners and crossings", "make span",
              paragraphs, sections)
    print(f"span: {elapsed:.0f} s")
    return complete



# Operating-point sweep

TEMPERATURES = list(range(-40, 126, 5))
OP_LINES = ("vb1", "vb2", "vvar", "vbf", "vbc", "tail")
OP_CURRENTS = ("core_ma", "buffer_ma", "idd_ma")


def op_points(out, corner):
    """{(temperature, tune): (method, point or None)} from the run folders of one corner."""
    from benches.record_op import convergence, read_point
    points = {}
    base = os.path.join(out, "spec", "record_op")
    for name in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        found = re.fullmatch(rf"{re.escape(corner)}_temp_(-?[\d.]+)", name)
        if not found:
            continue
        temperature = round(float(found.group(1)))
        path = os.path.join(base, name, "run.log")
        log = open(path, errors="replace").read() if os.path.isfile(path) else ""
        for tune in TUNES:
            method = convergence(log, TUNE_VOLTS[tune])
            point = None
            if method not in ("transient", "aborted"):
                try:
                    point = read_point(os.path.join(base, name, f"op_{TUNE_VOLTS[tune]}"))
                except MeasureError:
                    method = "aborted"
            points[(temperature, tune)] = (method, point)
    return points


def op_sweep():
    started = time.monotonic()
    netlists = sense_netlists()
    at = "temp=" + ",".join(str(temperature) for temperature in TEMPERATURES)

    def run(corner):
        out = os.path.join(WORK, "op", corner)
        result, seconds = simulate(["record_op"], corner, out, netlists, at)
        return op_points(out, corner), seconds

    results = pool([(corner, (lambda corner=corner: run(corner))) for corner in CORNERS])
    elapsed = time.monotonic() - started

    complete, failures, spread = True, [], 0.0
    summary = []
    for temperature in TEMPERATURES:
        cells = [str(temperature)]
        for corner in CORNERS:
            methods = [results[corner][0].get((temperature, tune), ("missing", None))[0] for tune in TUNES]
            bad = [TUNE_VOLTS[tune] for tune, method in zip(TUNES, methods)
                   if method in ("transient", "aborted", "missing")]
            if bad:
                complete = False
                failures.append(f"{corner} at {temperature} C, vtune {', '.join(bad)} V ({', '.join(sorted(set(methods)))})")
            shown = methods[0] if len(set(methods)) == 1 else " / ".join(methods)
            cells.append(f"**failed: {shown}**" if bad else shown)
        summary.append(cells)
    sections = [("Convergence", table(["Temperature (C)"] + list(CORNERS), summary))]

    for corner in CORNERS:
        points = results[corner][0]
        rows = []
        for temperature in TEMPERATURES:
            method, point = points.get((temperature, "0v6"), ("missing", None))
            others = [points.get((temperature, tune), (None, None))[1] for tune in TUNES]
            if point and all(others):
                for name in OP_LINES + OP_CURRENTS:
                    values = [other[name] for other in others]
                    scale = 1 if name in OP_LINES else 1e-3
                    spread = max(spread, (max(values) - min(values)) * scale)
            if point is None:
                rows.append([str(temperature)] + ["failed"] * (len(OP_LINES) + len(OP_CURRENTS)))
            else:
                rows.append([str(temperature)] + [f"{point[name]:.3f}" for name in OP_LINES]
                            + [f"{point[name]:.2f}" for name in OP_CURRENTS])
        header = ["Temperature (C)"] + [f"{name} (V)" for name in OP_LINES] + \
            ["Core (mA)", "Buffer (mA)", "Supply (mA)"]
        sections.append((f"Bias lines at {corner}", table(header, rows)))

    paragraphs = [
        "The bias generator sets every line of the macro at DC, so the operating point must converge "
        "at every corner and temperature before any transient means anything. This record solves "
        "the operating point of the whole macro (schematic netlists, enabled, loop closed as in the "
        "tune bench) at the four corners of the sign-off, from -40 to 125 C in 5 C steps, at vtune "
        "0, 0.6 and 1.2 V. The deck is benches/record_op.sp, run as ``signoff sim "
        "benches/record.toml record_op --corner NAME --at temp=-40,...,125``, two corners at a time. "
        f"The whole sweep took {minutes(elapsed)} of wall time.",
        "A point counts as converged when ngspice reached it directly or by gmin or source stepping. "
        "ngspice takes a transient operating point as its last resort without an error, which "
        "leaves the bias lines at whatever the ramp ended on, so a point that needed it (transient) "
        "or stopped (aborted) counts as failed. The table gives the method at each temperature, "
        "once where the three tuning voltages agree. slow_hot and slow_cold differ only in "
        "temperature, so their tables agree once the sweep sets it.",
        "The block currents are the currents out of each block's ground, which benches/record.py "
        "brings out through 0 V sources on a copy of the netlists (weytone_sense). The supply "
        "current is the current into vcc. The tail is the core's tail node. The lines are shown "
        f"at vtune 0.6 V. Over every converged point, no line moved by more than {spread * 1e3:.2f} mV "
        "and no current by more than that many uA between vtune 0, 0.6 and 1.2 V.",
    ]
    paragraphs.append("Failed points: " + "; ".join(failures) + "." if failures
                      else "Every point converged.")
    write_doc("doc/op_sweep.rst", "Operating point over temperature", "make op-sweep", paragraphs, sections)
    for line in failures:
        print("failed:", line, file=sys.stderr)
    print(f"op-sweep: {elapsed:.0f} s, {len(failures)} failed points")
    return complete


# Crossings

# the specification's limits that apply to a figure of these benches, as (min, max, row)
LIMITS = {
    ("tune", "cover_margin_ghz"): (0.0, None, "covers 121.0 to 123.0 GHz"),
    ("tune", "pout_min_dbm"): (-8.0, None, "output power"),
    ("tune", "vce_op_max_v"): (None, 1.6, "HBT collector-emitter at its operating point"),
    ("tune", "vcb_peak_max_v"): (None, 3.5, "HBT collector-base at the peak of the swing"),
    ("tune", "vox_max_v"): (None, 1.5, "varactor oxide"),
    ("buffer_gain", "vcb_follower_max"): (None, 3.5, "HBT collector-base at the peak of the swing"),
    ("buffer_gain", "vcb_pair_max"): (None, 3.5, "HBT collector-base at the peak of the swing"),
    ("buffer_gain", "vcb_cascode_max"): (None, 3.5, "HBT collector-base at the peak of the swing"),
    ("bias_dc", "npn_vce_max"): (None, 1.6, "HBT collector-emitter at its operating point"),
    ("bias_dc", "npn_vcb_max"): (None, 3.5, "HBT collector-base at its operating point"),
}
CROSSING_FIGURES = {
    "tune": ["f_0v0_ghz", "f_0v6_ghz", "f_1v2_ghz", "cover_margin_ghz", "pout_min_dbm", "idd_max_ma",
             "vce_op_max_v", "vcb_peak_max_v", "vox_max_v", "vce_trough_min_v"],
    "buffer_gain": ["pout_dbm", "gain_db", "gain_emf_db", "idd_ma", "vce_follower_max", "vcb_follower_max",
                    "vce_pair_max", "vcb_pair_max", "vce_cascode_max", "vce_cascode_min", "vcb_cascode_max"],
    "bias_dc": ["vb1", "vb2", "vvar", "vcc_minus_vbf", "vcc_minus_vbc", "vb1_droop_mv", "vb2_droop_mv",
                "idd_op_ma", "npn_vce_max", "npn_vcb_max", "qf1_vce_min", "en_core0.rise_t90_from_source_ps",
                "en_buf0.rise_t90_from_source_ps", "en_core0.fall_t10_from_source_ps"],
}
BLOCK_BENCHES = (("Core", "tune"), ("Buffer", "buffer_gain"), ("Bias", "bias_dc"))


def judged(bench, name, value):
    """The figure as printed, marked where it misses the specification's limit."""
    low, high, _ = LIMITS.get((bench, name), (None, None, None))
    text = f"{value:.4g}"
    if (low is not None and value < low) or (high is not None and value > high):
        return f"**{text} missed**", False
    return text, True


def limit_text(bench, name):
    low, high, _ = LIMITS.get((bench, name), (None, None, None))
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "recorded"


def crossings():
    started = time.monotonic()

    def run(corner):
        out = os.path.join(WORK, "crossings", corner)
        result, seconds = simulate([bench for _, bench in BLOCK_BENCHES], corner, out)
        figures = {}
        for _, bench in BLOCK_BENCHES:
            try:
                figures[bench] = bench_figures(result, out, bench, corner)
            except (RunFailed, OSError) as error:
                figures[bench] = str(error)
        return figures

    results = pool([(corner, (lambda corner=corner: run(corner))) for corner in CROSSINGS])
    elapsed = time.monotonic() - started

    complete, misses, sections = True, [], []
    for block, bench in BLOCK_BENCHES:
        rows = []
        for name in CROSSING_FIGURES[bench]:
            cells = [name, limit_text(bench, name)]
            for corner in CROSSINGS:
                figures = results[corner][bench]
                if isinstance(figures, str):
                    cells.append("failed")
                    complete = False
                elif name not in figures:
                    cells.append("missing")
                    complete = False
                else:
                    text, met = judged(bench, name, figures[name])
                    cells.append(text)
                    if not met:
                        misses.append(f"{name} at {corner} ({figures[name]:.4g})")
            rows.append(cells)
        failed = [f"{corner}: {results[corner][bench]}" for corner in CROSSINGS
                  if isinstance(results[corner][bench], str)]
        body = table(["Figure", "Limit"] + list(CROSSINGS), rows)
        if failed:
            body += "\nFailed runs: " + "; ".join(failed) + "\n"
            for line in failed:
                print("failed:", line, file=sys.stderr)
        sections.append((f"{block} ({bench} bench)", body))

    settings = table(["Crossing", "Process, passives, supply, temperature"],
                     [[name, text] for name, text in CROSSINGS.items()])
    paragraphs = [
        "The specification's ranges allow corners that the sign-off does not run: slow and cold, "
        "fast and cold at the highest supply, fast and hot at the lowest, and the passives (rppd and "
        "cap_cmim) against the transistors both ways. Each block's shortest bench is run once at each "
        "of them, on the schematic netlists: the core in the whole macro by the tune bench, the "
        "buffer alone by benches/buffer_gain.sp, and the bias generator alone by benches/bias_dc.sp. "
        "Each crossing is one ``signoff sim benches/record.toml tune buffer_gain bias_dc --corner "
        f"NAME`` run, two crossings at a time. The record took {minutes(elapsed)} of wall time.",
        "A figure is held to the specification's limit where one applies to it, and a miss is "
        "marked. The supply current limit holds at typical only, and the buffer's output power "
        "depends on the bench's drive (0.25 V peak a side behind 30 ohm), so both are recorded "
        "without a verdict of their own. The buffer's collector-emitter figures are the largest in "
        "the swing, not at the operating point, and are recorded.",
        ("Misses: " + "; ".join(misses) + ".") if misses else "No figure misses its limit.",
    ]
    write_doc("doc/crossings.rst", "Crossings", "make crossings", paragraphs,
              [("Crossings run", settings)] + sections)
    for line in misses:
        print("missed:", line)
    print(f"crossings: {elapsed:.0f} s, {len(misses)} misses")
    return complete


# Buffer gain and cold runs

BUFFER_CORNERS = CORNERS + tuple(name for name in CROSSINGS if name != "slow_cold")


def buffer():
    names = ("pout_dbm", "gain_db", "gain_emf_db", "idd_ma")

    def run(corner):
        out = os.path.join(WORK, "buffer", corner)
        result, _ = simulate(["buffer_gain"], corner, out)
        return bench_figures(result, out, "buffer_gain", corner)

    rows, complete = [], True
    jobs = [(corner, (lambda corner=corner: guarded(run, corner))) for corner in BUFFER_CORNERS]
    for corner, figures in pool(jobs).items():
        if isinstance(figures, str) or any(name not in figures for name in names):
            complete = False
            print(f"failed: {corner}: {figures}", file=sys.stderr)
            rows.append([corner] + ["failed"] * len(names))
        else:
            rows.append([corner] + [f"{figures[name]:.2f}" for name in names])
        print(*rows[-1], flush=True)
    paragraphs = [
        "The buffer alone (schematic netlist), driven by a 122 GHz sine of 0.25 V peak a side behind "
        "30 ohm into 2 x 50 ohm, from benches/buffer_gain.sp run as ``signoff sim "
        "benches/record.toml buffer_gain --corner NAME``. Gain is taken from the buffer inputs and "
        "from the source to the load. The corners are those of the sign-off and the crossings of "
        "the crossing record.",
    ]
    header = ["Corner", "Output (dBm)", "Gain (dB)", "Gain from source (dB)", "Current (mA)"]
    write_doc("doc/buffer_gain.rst", "Buffer gain over corners", "make buffer-gain", paragraphs,
              [(None, table(header, rows))])
    return complete


def guarded(function, *arguments):
    try:
        return function(*arguments)
    except (RunFailed, OSError) as error:
        return str(error)


def cold():
    rows, complete = [], True
    for bench in ("startup", "off", "tune"):
        out = os.path.join(WORK, "cold", bench)
        result, seconds = simulate([bench], "slow_cold", out)
        line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} slow_cold:")),
                    f"{bench} slow_cold: no result (exit {result.returncode})")
        said = line.split(":", 1)[1].strip()
        try:
            figures = bench_figures(result, out, bench, "slow_cold")
            said = ", ".join(f"{name}={value:.5g}" for name, value in figures.items())
        except (RunFailed, OSError):
            complete = False
        rows.append([bench, said, f"{seconds:.0f}"])
        print(*rows[-1], flush=True)
    paragraphs = [
        "Runs of ``signoff sim benches/record.toml BENCH --corner slow_cold`` on the schematic "
        "netlists, one at a time, with their wall time on one ngspice thread. The tune bench holds "
        "three 2 ns transients and the start-up bench three 12 ns transients.",
    ]
    write_doc("doc/cold_runs.rst", "Runs at slow_cold", "make cold-runs", paragraphs,
              [(None, table(["Bench", "Figures", "Time (s)"], rows))])
    return complete


if __name__ == "__main__":
    jobs = {"span": span, "op-sweep": op_sweep, "crossings": crossings, "buffer": buffer, "cold": cold}
    if len(sys.argv) != 2 or sys.argv[1] not in jobs:
        print(f"usage: python3 -m benches.record {{{','.join(jobs)}}}", file=sys.stderr)
        sys.exit(2)
    sys.exit(0 if jobs[sys.argv[1]]() else 1)
