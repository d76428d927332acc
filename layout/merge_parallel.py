# Merge the parallel devices of a Magic extraction into one instance each
"""Usage: python3 layout/merge_parallel.py build/extracted/ilfd.spice build/extracted/ilfd_merged.spice"""
import re
import sys
from collections import OrderedDict


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_params(words):
    params = OrderedDict()
    for w in words:
        k, _, v = w.partition("=")
        params[k.lower()] = v
    return params


def num(v):
    """A Magic extraction's number: plain, or with k (as ps=2.31794k)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([kKmMuUnNpPfF]?)", v)
    if not m:
        raise ValueError(f"not a number: {v}")
    scale = {"": 1, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(m.group(1)) * scale[m.group(2).lower()]


def merge(text):
    """(merged netlist, devices in, instances out, dummies dropped).

    Magic writes each finger and each tail unit as a device of its own: the divider's 45 schematic
    instances come out as 127 MOS, and a run on them cost about 1.6x the same run on the merged
    netlist, with the same printed figures (docs/failures.md, CI items). MOS of one model and size
    whose gate, bulk and pair of drain/source nets are the same are in parallel: one instance with
    m = N (and the kit's mult = N, which scales the mismatch as N units average it) is the same
    circuit. Its drain and source areas and perimeters are the group's sums over N, so its junction
    capacitance is the group's. Dummies with all four terminals on one net carry no current and no
    charge: dropped, as LVS drops them. Every capacitor, resistor and MIM is kept as extracted."""
    lines = logical_lines(text)
    groups = OrderedDict()      # key -> {"nodes": (a, b), "n": N, "area": {...}, "line_at": index}
    out, n_in, dropped = [], 0, 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or "fet" not in words[5]:
            out.append(line)
            continue
        n_in += 1
        d, g, s, b, model = words[1:6]
        p = parse_params(words[6:])
        if set(p) - {"ad", "pd", "as", "ps", "w", "l"}:
            raise ValueError(f"unexpected parameters in: {line}")
        if d == g == s == b:
            dropped += 1
            continue
        key = (model, g, b, *sorted((d, s)), p["w"], p["l"])
        grp = groups.get(key)
        if grp is None:         # the group keeps its first device's drain and source
            grp = groups[key] = {"n": 0, "a": [0.0, 0.0], "p": [0.0, 0.0], "ds": (d, s)}
            out.append(key)     # placeholder, written once the group is complete
        grp["n"] += 1
        a = grp["ds"][0]
        for node, ar, pe in ((d, "ad", "pd"), (s, "as", "ps")):
            i = 0 if node == a else 1
            grp["a"][i] += num(p[ar])
            grp["p"][i] += num(p[pe])
    text_out = []
    k = 0
    for item in out:
        if isinstance(item, tuple):
            model, g, b, _, _, w, l = item
            grp = groups[item]
            a, c = grp["ds"]
            n = grp["n"]
            text_out.append(f"XM{k} {a} {g} {c} {b} {model} ad={grp['a'][0] / n:.6g} "
                            f"pd={grp['p'][0] / n:.6g} as={grp['a'][1] / n:.6g} "
                            f"ps={grp['p'][1] / n:.6g} w={w} l={l} mult={n} m={n}")
            k += 1
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", n_in, len(groups), dropped


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    src = open(sys.argv[1]).read()
    merged, n_in, n_out, dropped = merge(src)
    lines = merged.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SystemExit(f"{sys.argv[1]}: not a Magic extraction (no title line)")
    lines[0] += (f"; parallel devices merged by layout/merge_parallel.py ({n_in} devices: "
                 f"{dropped} shorted dummies dropped, the rest as {n_out} instances)")
    open(sys.argv[2], "w").write("\n".join(lines) + "\n")
    print(lines[0])


if __name__ == "__main__":
    main()
