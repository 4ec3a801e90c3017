import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from merge_fingers import NetlistError, parse_mos, parse_value  # noqa: E402

CELL = "tia"
NODES = {"in": ("INP", "INN"), "x": ("XP", "XN"), "g": ("GP", "GN"), "out": ("OUTP", "OUTN")}
SHIELDED = ("VPRE", "dio", "vtrim")
LOGIC = ("PD", "PDB", "BYP", "bypb")
PARAMETER_FILE = "sg13g2_moslv_parm.lib"
CORNER_FILE = "cornerMOSlv.lib"
KINDS = ("cjorbot", "cjorsti", "cjorgat")
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}


class BenchError(Exception):
    pass


# NETLIST

def read_cell(lines, cell=CELL, source="netlist"):
    """Capacitors as (a, b, farad) and transistors as parse_mos tuples, from one subcircuit."""
    capacitors, transistors = [], []
    inside = found = False
    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"{where}: capacitor without a value")
            capacitors.append((words[1], words[2], parse_value(words[3], where)))
        elif inside:
            device = parse_mos(line, where)
            if device is not None:
                transistors.append(device)
    if not found:
        raise BenchError(f"{source} holds no subcircuit {cell}")
    if not capacitors:
        raise BenchError(f"{source}: {cell} has no extracted capacitance")
    return capacitors, transistors


# KIT JUNCTION PARAMETERS

def read_junction(models, process):
    """{model: (bottom F/m2, sidewall F/m, gate edge F/m)} at zero bias for one process corner."""
    if process not in PROCESSES:
        raise BenchError(f"unknown process corner {process!r}")
    try:
        with open(os.path.join(models, PARAMETER_FILE), encoding="ascii") as handle:
            parameters = handle.read()
        with open(os.path.join(models, CORNER_FILE), encoding="ascii") as handle:
            corners = handle.read()
    except OSError as err:
        raise BenchError(f"kit models: {err}") from None
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if not section:
        raise BenchError(f"{CORNER_FILE} has no section mos_{process}")
    result = {}
    for polarity in ("nmos", "pmos"):
        block = re.search(rf"^\.model sg13g2_lv_{polarity}_psp .*?(?=^\.model|\Z)", parameters, re.M | re.S)
        if not block:
            raise BenchError(f"{PARAMETER_FILE} has no model sg13g2_lv_{polarity}_psp")
        values = []
        for kind in KINDS:
            base = re.search(rf"\b{kind}\s*=\s*'([0-9.eE+-]+)\*(\w+)'", block.group(0))
            if not base:
                raise BenchError(f"{PARAMETER_FILE}: no {kind} for {polarity}")
            scale = re.search(rf"\.param\s+{base.group(2)}\s*=\s*([0-9.eE+-]+)", section.group(1))
            if not scale:
                raise BenchError(f"{CORNER_FILE}: no {base.group(2)} in mos_{process}")
            values.append(float(base.group(1)) * float(scale.group(1)))
        result[f"sg13_lv_{polarity}"] = tuple(values)
    return result


def junction_capacitance(transistors, junction):
    """{net: F} of every drain and source at zero bias. As in PSP with SWJUNCAP 3, the gate edge
    is the width on each side and the sidewall is the rest of the perimeter."""
    totals = {}
    for name, drain, _, source, _, model, parameters in transistors:
        if model not in junction:
            raise BenchError(f"{name}: no junction parameters for {model}")
        bottom, sidewall, gate_edge = junction[model]
        width = parse_value(parameters["w"], name)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if area not in parameters or perimeter not in parameters:
                raise BenchError(f"{name}: no {area} or {perimeter}")
            a = parse_value(parameters[area], name)
            p = parse_value(parameters[perimeter], name)
            value = bottom * a + sidewall * max(p - width, 0.0) + gate_edge * width
            totals[net] = totals.get(net, 0.0) + value
    return totals


# REPORT

def wiring(capacitors):
    """Total capacitance of each net and the coupling of each pair of nets, in F."""
    total, pair = {}, {}
    for a, b, value in capacitors:
        if a == b:
            continue
        total[a] = total.get(a, 0.0) + value
        total[b] = total.get(b, 0.0) + value
        key = frozenset((a, b))
        pair[key] = pair.get(key, 0.0) + value
    return total, pair


def report(capacitors, transistors, junction):
    """(figures, detail lines); every figure in fF."""
    total, pair = wiring(capacitors)
    junctions = junction_capacitance(transistors, junction)
    half_nets = {net for nets in NODES.values() for net in nets}
    for net in half_nets:
        if net not in total:
            raise BenchError(f"{net} has no extracted capacitance")
    shared = sorted({net for key in pair for net in key} - half_nets)

    def coupling(a, b):
        return pair.get(frozenset((a, b)), 0.0) * 1e15

    figures, detail = {}, []
    for node, (p, n) in NODES.items():
        p_cap = (total[p] + junctions.get(p, 0.0)) * 1e15
        n_cap = (total[n] + junctions.get(n, 0.0)) * 1e15
        figures[f"{node}_p_ff"] = p_cap
        figures[f"{node}_n_ff"] = n_cap
        figures[f"{node}_cap_diff_ff"] = abs(p_cap - n_cap)
        detail.append(f"{node}: wiring {total[p] * 1e15:.2f} and {total[n] * 1e15:.2f}, junction "
                      f"{junctions.get(p, 0.0) * 1e15:.2f} and {junctions.get(n, 0.0) * 1e15:.2f} fF (P and N)")

        worst, worst_net = -1.0, None
        for net in shared:
            difference = abs(coupling(p, net) - coupling(n, net))
            if difference > worst:
                worst, worst_net = difference, net
            if coupling(p, net) or coupling(n, net):
                detail.append(f"{node} to {net}: {coupling(p, net):.2f} and {coupling(n, net):.2f} fF")
        figures[f"{node}_shared_diff_ff"] = worst
        detail.append(f"{node}: worst shared difference {worst:.2f} fF, to {worst_net}")

    names = list(NODES)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            p_to_n = coupling(NODES[first][0], NODES[second][1])
            n_to_p = coupling(NODES[first][1], NODES[second][0])
            figures[f"cross_{first}_{second}_diff_ff"] = abs(p_to_n - n_to_p)
            detail.append(f"{first} of one half to {second} of the other: {p_to_n:.2f} (P to N) and "
                          f"{n_to_p:.2f} fF (N to P)")

    for label, nets in [(net.lower(), (net,)) for net in SHIELDED] + [("logic", LOGIC)]:
        worst, where = 0.0, None
        for net in nets:
            for half_net in sorted(half_nets):
                if coupling(half_net, net) >= worst:
                    worst, where = coupling(half_net, net), f"{half_net} to {net}"
        figures[f"{label}_ff"] = worst
        detail.append(f"{label}: largest coupling {worst:.2f} fF, {where}")
    return figures, detail


def main():
    try:
        path = os.environ["SIGNOFF_NETLIST"]
        process = os.environ["SIGNOFF_PROCESS"]
        models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    except KeyError as err:
        print(f"tia_caps: {err.args[0]} unset; run by signoff", file=sys.stderr)
        return 1
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
        capacitors, transistors = read_cell(lines, CELL, path)
        figures, detail = report(capacitors, transistors, read_junction(models, process))
    except (OSError, UnicodeDecodeError, NetlistError, BenchError) as err:
        print(f"tia_caps: {err}", file=sys.stderr)
        return 1
    for line in detail:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
