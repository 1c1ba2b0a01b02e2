"""Device terminals of the flattened macro, and the stress figures read from them."""

import os

import numpy as np

from weytone.measure import MeasureError, number

HBT_MODELS = {"npn13g2"}
THIN_OXIDE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


# Netlist reading

def read_subcircuits(*paths):
    """Subcircuits of SPICE files as {name: (ports, instance lines)}, names lowercased."""
    subcircuits = {}
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such netlist")
        lines = []
        for raw in open(path):
            line = raw.split(";")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            tokens = line.split()
            if tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (ports, [])
                subcircuits[tokens[1]] = current
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and tokens[0][0] in "xqm":
                current[1].append(tokens)
    return subcircuits


def _nodes_and_model(tokens):
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[:-1], plain[-1]


def flatten(subcircuits, top, instance, top_nets):
    """Kit devices under one instance of `top`, as (path, model, nodes) with ngspice's flat names."""
    return [device[:3] for device in flatten_with_parameters(subcircuits, top, instance, top_nets)]


def flatten_with_parameters(subcircuits, top, instance, top_nets):
    """Kit devices under one instance of `top`, as (path, model, nodes, parameters)."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top!r} in the netlists")
    ports, body = subcircuits[top]
    if len(ports) != len(top_nets):
        raise MeasureError(f"{instance}: {len(top_nets)} nets for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, top_nets))
    devices = []
    for tokens in body:
        nodes, model = _nodes_and_model(tokens)
        nets = [mapping.get(node, f"{instance}.{node}") for node in nodes]
        path = f"{instance}.{tokens[0]}"
        if model in subcircuits:
            devices += flatten_with_parameters(subcircuits, model, path, nets)
        else:
            devices.append((path, model, nets, [token for token in tokens[1:] if "=" in token]))
    return devices


def hbts(devices):
    """(path, collector, base, emitter) of every npn13G2."""
    found = [(path, *nets[:3]) for path, model, nets in devices if model in HBT_MODELS]
    if not found:
        raise MeasureError("no npn13G2 in the netlist")
    return found


def varactors(devices):
    """(path, gate, channel) of every thin-oxide MOS whose drain and source are one net."""
    return [(path, nets[1], nets[0]) for path, model, nets in devices
            if model in THIN_OXIDE_MODELS and nets[0] == nets[2]]


# Simulator output

def read_raw_point(path):
    """Every variable of an ngspice ASCII raw file of one point, as {name: value}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    lines = open(path).read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, an operating point has one")
    try:
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except IndexError:
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [number(field) for field in fields[1:]]
    except MeasureError as error:
        raise MeasureError(f"{path}: garbled value, {error}") from None
    return dict(zip(names, values))


def read_ascii_raw(path):
    """Node voltages of an ngspice ASCII raw file of one point, as {net: volts}."""
    voltages = {}
    for name, value in read_raw_point(path).items():
        if name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1]] = value
        elif "(" not in name:
            voltages[name] = value
    return voltages


def voltage(values, net):
    """A node's voltage from a dict of arrays or numbers; ground is 0."""
    if net in ("0", "gnd!"):
        return 0.0
    for key in (net, f"v({net})"):
        if key in values:
            return values[key]
    raise MeasureError(f"no voltage of net {net!r} in the record")


def worst_vce(devices, operating_point):
    """Largest collector-emitter voltage at the operating point, with the device."""
    return max(((float(voltage(operating_point, c) - voltage(operating_point, e)), path)
                for path, c, b, e in hbts(devices)))


def worst_vcb(devices, record):
    """Largest collector-base voltage over a record, with the device."""
    return max(((float(np.max(voltage(record, c) - voltage(record, b))), path)
                for path, c, b, e in hbts(devices)))


def worst_oxide(devices, record):
    """Largest voltage across a varactor's oxide over a record, with the device."""
    found = varactors(devices)
    if not found:
        raise MeasureError("no varactor in the netlist")
    return max(((float(np.max(np.abs(voltage(record, gate) - voltage(record, channel)))), path)
                for path, gate, channel in found))


# Probe list for the benches

def probe_lines(devices, extra=()):
    """.save lines for every HBT and varactor net of the macro, ground left out."""
    nets = []
    for _, *terminals in hbts(devices):
        nets += terminals
    for _, gate, channel in varactors(devices):
        nets += [gate, channel]
    nets += list(extra)
    unique = sorted({net for net in nets if net not in ("0", "gnd")})
    lines = ["* Nets of every npn13G2 and varactor of the macro instance x1,",
             "* written by python3 -m weytone.stress from the block netlists"]
    for start in range(0, len(unique), 6):
        lines.append(".save " + " ".join(f"v({net})" for net in unique[start:start + 6]))
    return "\n".join(lines) + "\n"


# Loop bench: T1 of each side, its test currents and its copies

LOOP_BASES = ("tankp", "tankn")
LOOP_EMITTERS = ("emitp", "emitn")
GROUND = ("0", "gnd")


def loop_transistors(devices, base, emitter):
    """The npn13G2 whose base and emitter are the given deck nets, as (path, model, nets, parameters).

    Several in parallel count as one transistor; they must share their collector.
    """
    found = [device for device in devices
             if device[1] in HBT_MODELS and device[2][1] == base and device[2][2] == emitter]
    if not found:
        raise MeasureError(f"no npn13G2 has its base on {base} and its emitter on {emitter}")
    if len({device[2][0] for device in found}) != 1:
        raise MeasureError(f"the npn13G2s from {base} to {emitter} have different collectors")
    for path, _, _, parameters in found:
        if any("{" in token or "'" in token for token in parameters):
            raise MeasureError(f"{path}: an expression among its parameters, which a copy can't follow")
    return found


def loop_lines(devices, bases=LOOP_BASES, emitters=LOOP_EMITTERS):
    """Include of the loop bench: test currents across each T1, and copies of T1 for its y-parameters.

    Each test current runs from a T1 collector to its emitter, in parallel with its
    transconductance: 0.5 A a side, the n side times loop_sign (-1 differential,
    +1 common mode), all times loop_test. Two copies of the p side's T1 sit at its
    operating point, each terminal following T1's own through a unity VCVS; one has
    loop_copy volts on its base, the other on its collector, so that their VCVS
    currents give the transadmittance while the circuit carries no test current.
    """
    sides = [loop_transistors(devices, base, emitter) for base, emitter in zip(bases, emitters)]
    collectors = [side[0][2][0] for side in sides]
    lines = ["* Loop bench: T1 of each side, found in the block netlists by python3 -m weytone.stress --loop"]
    for side in sides:
        for path, model, nets, parameters in side:
            lines.append(f"* {path}: {model} {' '.join(parameters)}, collector {nets[0]}, "
                         f"base {nets[1]}, emitter {nets[2]}")
    lines += [".param loop_test=0 loop_sign=-1 loop_copy=0",
              f"iloop_p {collectors[0]} {emitters[0]} dc 0 ac {{0.5*loop_test}}",
              f"iloop_n {collectors[1]} {emitters[1]} dc 0 ac {{0.5*loop_test*loop_sign}}"]
    _, model, nets, _ = sides[0][0]
    for copy, driven in (("b", 1), ("c", 0)):
        terminals = []
        for index, net in enumerate(nets):
            if net in GROUND:
                terminals.append("0")
                continue
            node = f"loop_{copy}{index}"
            if index == driven:
                lines.append(f"eloop_{copy}{index} {node}f 0 {net} 0 1")
                lines.append(f"vloop_{copy}{index} {node} {node}f dc 0 ac {{loop_copy}}")
            else:
                lines.append(f"eloop_{copy}{index} {node} 0 {net} 0 1")
            terminals.append(node)
        for number, (_, model, _, parameters) in enumerate(sides[0]):
            lines.append(f"xloop_{copy}{number} {' '.join(terminals)} {model} {' '.join(parameters)}".rstrip())
    lines.append("* transadmittance y21 - y12 of T1 from the copies, for loop_copy = 1:")
    lines.append("*   -i(eloop_b0) - (-i(eloop_c1))")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m weytone.stress")
    parser.add_argument("netlists", nargs="+", help="block netlists and the top netlist")
    parser.add_argument("--top", default="weytone_open")
    parser.add_argument("--nets", default="vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn",
                        help="deck nets on the top's ports")
    parser.add_argument("--loop", action="store_true",
                        help="write the loop bench's test currents and T1 copies instead of the probes")
    args = parser.parse_args(argv)
    subcircuits = read_subcircuits(*args.netlists)
    if args.loop:
        print(loop_lines(flatten_with_parameters(subcircuits, args.top, "x1", args.nets.split())), end="")
        return 0
    nets = args.nets.split()
    devices = flatten(subcircuits, args.top, "x1", nets)
    outputs = [net for net in ("outp", "outn", "divp", "divn", "vtune") if net in nets]
    print(probe_lines(devices, extra=outputs), end="")
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
