# ----------------------------------------------------------------------
# wire_loads.py         Stage wire loads from the extracted line
# ----------------------------------------------------------------------

from collections import defaultdict
from pathlib import Path

from benches.measure import MeasureError

STAGES = 4

# extracted net names of stage k, by the stage's own net names
PAIRS = {
    "emitter": ("xstage{k}_xamp_emitter_p", "xstage{k}_xamp_emitter_n"),
    "shunt":   ("xstage{k}_shunt_p", "xstage{k}_shunt_n"),
    "tap":     ("tap{k}_p", "tap{k}_n"),
    "out":     ("link{k}_p", "link{k}_n"),
}
SINGLES = {
    "series_tail":        "xstage{k}_xamp_series_tail",
    "shunt_tail":         "xstage{k}_xamp_shunt_tail",
    "shunt_sink":         "xstage{k}_xamp_shunt_sink",
    "follower_collector": "xstage{k}_xamp_follower_collector",
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    text = text.lower()
    scale = SUFFIXES.get(text[-1], 1.0)
    try:
        return float(text[:-1] if text[-1] in SUFFIXES else text) * scale
    except ValueError:
        raise MeasureError("capacitor value %r is not a number" % text) from None


def line_capacitors(netlist, cell="delay_line"):
    """Every capacitor of the cell's subcircuit, as (node, node, farads)."""
    inside, found, capacitors = False, False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasureError("capacitor line cut short: %s" % line)
            capacitors.append((words[1], words[2], value(words[3])))
    if not found:
        raise MeasureError("%s holds no subcircuit %s" % (netlist, cell))
    if not capacitors:
        raise MeasureError("%s in %s carries no wire capacitance: it is not the extracted line"
                           % (cell, netlist))
    return capacitors


def stage_loads(capacitors, stages=STAGES):
    """Each stage's wire loads: a pair net's capacitance to all but its
    partner goes to ground, and the part it shares with its partner lies
    across the pair. Returns {stage: {name: farads}}."""
    total, shared = defaultdict(float), defaultdict(float)
    for a, b, farads in capacitors:
        if a == b:
            continue
        total[a] += farads
        total[b] += farads
        shared[frozenset((a, b))] += farads
    loads = {}
    for k in range(1, stages + 1):
        stage = {}
        for name, (p, n) in PAIRS.items():
            p, n = p.format(k=k), n.format(k=k)
            for net in (p, n):
                if net not in total:
                    raise MeasureError("the extracted line has no net %s" % net)
            across = shared[frozenset((p, n))]
            stage[name + "_p"] = total[p] - across
            stage[name + "_n"] = total[n] - across
            stage[name + "_pn"] = across
        for name, net in SINGLES.items():
            net = net.format(k=k)
            if net not in total:
                raise MeasureError("the extracted line has no net %s" % net)
            stage[name] = total[net]
        loads[k] = stage
    return loads


def deck_lines(loads):
    """Capacitors on the stability bench's nets, which break each loop
    inside the stage, so the stage's inner nets are reached by ngspice's
    flattened names (xamp1.emitter_p)."""
    nets = {"emitter": ("xamp{k}.emitter_p", "xamp{k}.emitter_n"),
            "shunt":   ("shunt{k}_p", "shunt{k}_n"),
            "tap":     ("tap{k}_p", "tap{k}_n"),
            "out":     ("link{k}_p", "link{k}_n")}
    lines = []
    for k, stage in sorted(loads.items()):
        for name, (p, n) in nets.items():
            p, n = p.format(k=k), n.format(k=k)
            lines.append("cw_%s%d_p %s 0 %.4gf" % (name, k, p, stage[name + "_p"] * 1e15))
            lines.append("cw_%s%d_n %s 0 %.4gf" % (name, k, n, stage[name + "_n"] * 1e15))
            lines.append("cw_%s%d %s %s %.4gf" % (name, k, p, n, stage[name + "_pn"] * 1e15))
        for name in SINGLES:
            lines.append("cw_%s%d xamp%d.%s 0 %.4gf" % (name, k, k, name, stage[name] * 1e15))
    return "\n".join(lines) + "\n"
