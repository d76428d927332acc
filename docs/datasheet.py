"""Foyl's datasheet, written from the last sign-off run in build/ and the model bench's figures there (make datasheet)."""
import argparse
import csv
import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("foyl", "foyl_ilfd")           # the sign-off configurations in signoff/
PLOTS = (("tuning_curves.png", "Ring tuning curves, every band"),
         ("lock_transient_tt_400.png", "Lock transient, whole loop on transistors, tt 400 MHz"),
         ("phase_noise_by_source.png", "Phase noise of the I clock by source (model)"),
         ("ilfd_layout.png", "The divider as drawn"))
# signoff titles the divider's netlist "extracted by Magic", or "extracted by the project" where the
# cell's extracted key gives the merged netlist (layout/merge_parallel.py)
EXTRACTED_TITLE = re.compile(r"^\*.*extracted by (Magic|the project)", re.M)


class Missing(RuntimeError):
    """What the datasheet needs is not in build/: the datasheet is not written."""


# ---- reading the configurations, the run and the sources ----

def load_config(root, name):
    """The rows of one configuration: its locked limits file's and its own, each with its source file."""
    path = root / "signoff" / f"{name}.toml"
    own = tomllib.loads(path.read_text())
    inc = root / own["include"] if "include" in own else None
    lim = tomllib.loads(inc.read_text()) if inc else {}
    rows = [dict(s, source=str(inc.relative_to(root))) for s in lim.get("spec", [])]
    rows += [dict(s, source=str(path.relative_to(root))) for s in own.get("spec", [])]
    corners = [c["name"] for c in lim.get("corner", []) + own.get("corner", [])]
    return {"name": name, "rows": rows, "corners": corners}


def load_pending(path):
    """signoff/pending as {key: reason}."""
    out = {}
    if not path.exists():
        return out
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        out[key] = reason.strip()
    return out


def split_where(where):
    """'tt rate=400 sample 21' -> ('tt', 'rate=400', 21); 'tt' -> ('tt', '', None)."""
    m = re.match(r"^(\S+)\s*(.*?)\s*(?:sample (\d+))?$", where.strip())
    return m.group(1), m.group(2), int(m.group(3)) if m.group(3) else None


def read_values(path):
    with open(path, newline="") as f:
        return [dict(r, value=float(r["value"])) for r in csv.DictReader(f) if r["value"] != ""]


def run_folder(spec, bench, where):
    """The run folder of BENCH at WHERE under a run's spec/ ('tt rate=400' -> spec/BENCH/tt_rate_400)."""
    base = where.strip().replace(" ", "_").replace("=", "_")
    for cand in (base, re.sub(r"_(rate|temp)_(-?\d+)", r"_\1_\2.0", base)):
        if (spec / bench / cand).is_dir():
            return spec / bench / cand
    return None


_extracted = {}


def simulated_extraction(folder):
    """True when the netlist the run simulated holds the divider's extraction (its title line says so)."""
    if folder not in _extracted:
        found = False
        for f in sorted(folder.glob("cells*.spice")):
            if EXTRACTED_TITLE.search(f.read_text(errors="replace")):
                found = True
                break
        _extracted[folder] = found
    return _extracted[folder]


def mark(bench, value, folder):
    """model, schematic, extracted or RTL for one figure."""
    if bench == "model":
        return "model"
    if value["netlist"] == "configured":
        return "RTL"
    if folder is not None:
        return "extracted" if simulated_extraction(folder) else "schematic"
    return {"layout": "extracted"}.get(value["netlist"], value["netlist"]) + " (values.csv; no run folder)"


def read_run(build, root):
    """Both configurations' reports, values and run folders; Missing names every file not there."""
    need = []
    for n in CONFIGS:
        need += [build / "signoff" / n / "report.json", build / "signoff" / n / "spec" / "values.csv"]
    lost = [str(p.relative_to(build.parent) if p.is_relative_to(build.parent) else p) for p in need if not p.exists()]
    if lost:
        raise Missing("no finished sign-off run in " + str(build) + ": missing " + ", ".join(lost)
                      + " (run make test, or .ci/run, first)")
    # .ci/run names its run in build/ci_run.txt; a make test outside CI leaves none
    named = build / "ci_run.txt"
    if named.exists():
        name = named.read_text().strip()
    else:
        t = datetime.fromtimestamp((build / "signoff" / "foyl" / "report.json").stat().st_mtime, timezone.utc)
        name = f"a run not named by CI (no build/ci_run.txt; foyl's report written {t:%Y-%m-%d %H:%M} UTC)"
    run = {"name": name, "configs": {}}
    for n in CONFIGS:
        d = build / "signoff" / n
        run["configs"][n] = {"report": json.loads((d / "report.json").read_text()),
                             "values": read_values(d / "spec" / "values.csv"), "spec": d / "spec",
                             "config": load_config(root, n)}
    return run


def printed(path, names=None):
    """The 'name = number' lines a bench printed, as a dict."""
    out = {}
    if not path.exists():
        return out
    for m in re.finditer(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$",
                         path.read_text(errors="replace"), re.M):
        if names is None or m.group(1) in names:
            out[m.group(1)] = float(m.group(2))
    return out


# ---- the analog top's ports and the registers, from their sources ----

def sym_pins(root, cell):
    """A leaf's pins in order with their directions, from its xschem symbol."""
    f = root / "xschem" / f"{cell}.sym"
    if not f.exists():
        return []
    return re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)", f.read_text(), re.M)


def analog_ports(root):
    """The analog top's ports in order, each with its direction (from the leaf pins it meets,
    xschem's symbols) and the leaf pins it meets; the logic's comment where it meets the logic."""
    lines = []
    for raw in (root / "netlist" / "foyl_analog.spice").read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.split("$")[0])
    ports = next(l for l in lines if l.lower().startswith(".subckt foyl_analog")).split()[2:]
    meets = {p: [] for p in ports}
    dirs = {p: set() for p in ports}
    for l in lines:
        w = l.split()
        if not w[0].upper().startswith("X"):
            continue
        cell, nets = w[-1], w[1:-1]
        pins = sym_pins(root, cell)
        for i, net in enumerate(nets):
            if net in meets:
                pin, d = pins[i] if i < len(pins) else (f"pin {i + 1}", "?")
                meets[net].append(f"{w[0]}.{pin}")
                dirs[net].add(d)
    logic = {}
    lt = root / "rtl" / "foyl_logic.sv"
    if lt.exists():
        for m in re.finditer(r"^[ \t]*(input|output)[ \t]+logic[ \t]*(\[[^\]]*\])?[ \t]*(\w+)[ \t]*,?[ \t]*(?://[ \t]*(.*))?$",
                             lt.read_text(), re.M):
            logic[m.group(3)] = (m.group(1), (m.group(4) or "").strip())
    out = []
    for p in ports:
        d = dirs[p]
        if "inout" in d and "out" not in d or p in ("vdd", "vss"):
            role = "supply" if p in ("vdd", "vss") else "inout"
        elif "out" in d:
            role = "output"
        elif d == {"in"}:
            role = "input"
        else:
            role = "/".join(sorted(d))
        if p in logic:
            role += ", from the logic" if logic[p][0] == "output" else ", to the logic"
        out.append({"port": p, "role": role, "meets": meets[p], "note": logic.get(p, ("", ""))[1]})
    return out


def registers(root):
    """The APB registers: addresses from paddr's comment, fields from the register comment block,
    reset values from the reset branch of rtl/foyl_regs.sv."""
    text = (root / "rtl" / "foyl_regs.sv").read_text()
    addr = {}
    m = re.search(r"paddr,\s*//\s*byte address:\s*(.*)", text)
    for a, n in re.findall(r"(\d+)\s+([A-Z]+)", m.group(1) if m else ""):
        addr[n] = int(a)
    # the comment block: '// NAME   [b] text, [b:a] text' with continuation lines
    block, cur = {}, None
    for line in text.splitlines():
        c = re.match(r"^\s*//\s?(.*)$", line)
        if not c:
            if block:
                break
            continue
        body = c.group(1)
        h = re.match(r"^([A-Z]+)\s+(\[.*)$", body)
        if h and h.group(1) in addr:
            cur = h.group(1)
            block[cur] = h.group(2)
        elif cur and body.startswith(" "):
            block[cur] += " " + body.strip()
        elif block:
            cur = None
    resets = dict(re.findall(r"^\s*(\w+)\s*<=\s*([^;]+);", text.split("end else begin")[0], re.M))
    regs, notes = [], []
    for name, a in sorted(addr.items(), key=lambda kv: kv[1]):
        fields = []
        for bits, desc in re.findall(r"(\[[0-9:]+\])\s*([^\[]*)", block.get(name, "")):
            desc = desc.strip().rstrip(",").strip()
            desc, _, tail = desc.partition("; ")
            if tail:
                notes.append(f"{name}: {tail}")
            word = re.match(r"(\w+)", desc)
            rst = resets.get(word.group(1)) if word else None
            if rst is None and name.lower() in resets:
                rst = resets[name.lower()]
            if rst is None and name == "STATUS":
                rst = "status"
            fields.append({"bits": bits, "desc": desc, "reset": rst})
        regs.append({"name": name, "addr": a, "fields": fields})
    return regs, notes


def package_constants(root):
    """The integer constants of rtl/foyl_pkg.sv with their comments (the pump-current table is
    the function cp_i_code there)."""
    f = root / "rtl" / "foyl_pkg.sv"
    if not f.exists():
        return []
    return re.findall(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);[ \t]*(?://[ \t]*(.*))?$",
                      f.read_text(), re.M)


# ---- the rows ----

def reset_text(r):
    """A reset value as the RTL writes it, read as a number."""
    if r is None:
        return "— (reads 0)"
    if r == "status":
        return "read only"
    m = re.match(r"^(\d*)'([bdh]?)([0-9a-fA-F_]+)$", r.strip())
    if m:
        return str(int(m.group(3).replace("_", ""), {"b": 2, "d": 10, "h": 16, "": 2}[m.group(2)]))
    return f"`{r}`"


def fmt(v):
    if v is None:
        return "—"
    if v == int(v) and abs(v) < 1e6:
        return str(int(v))
    return f"{v:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"= {fmt(row['min'])}{unit}"
    if "min" in row:
        parts.append(f"≥ {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {fmt(row['max'])}")
    return ", ".join(parts) + unit


def outside(row, v):
    return ("min" in row and v < row["min"]) or ("max" in row and v > row["max"])


def worst(row, vals):
    """The value nearest its limit (or farthest past it)."""
    def margin(v):
        ms = []
        if "min" in row:
            ms.append(v - row["min"])
        if "max" in row:
            ms.append(row["max"] - v)
        return min(ms) if ms else 0
    return min(vals, key=lambda x: margin(x[0]))


def row_table(run, cname, row):
    """One row's figures by condition and corner, with mark, run folders and status."""
    c = run["configs"][cname]
    bench = row["figure"].split(".")[0]
    vals = [v for v in c["values"] if v["row"] == row["name"]]
    groups = {}
    for v in vals:
        corner, cond, sample = split_where(v["where"])
        folder = run_folder(c["spec"], bench, v["where"])
        g = groups.setdefault(cond, {})
        g.setdefault(corner, []).append((v["value"], sample, mark(bench, v, folder), folder))
    return bench, groups


def status_of(run, cname, row, pending):
    item = next((i for i in run["configs"][cname]["report"]["checks"].get("spec", {}).get("items", [])
                 if i["name"] == row["name"]), None)
    key = f"{cname}:spec:{row['name']}"
    reason = pending.get(key)
    note = next((n for n in run["configs"][cname]["report"]["checks"].get("spec", {}).get("notes", [])
                 if n.startswith(f"stretch row {row['name']},")), None)
    if item is None and note is not None:
        word = note.split(",", 1)[1].split()[0]
        s = f"{word} (stretch)" + ("" if word == "met" else f": {note.split(': ', 1)[-1]}")
    elif item is None:
        s = "not run"
    elif item["status"] == "pass":
        s = "met" + (" (stretch)" if row.get("stretch") else "")
    elif "no [[bench]]" in item.get("text", ""):
        s = "not built"
    else:
        s = ("missed (stretch)" if row.get("stretch") else "missed") + f": {item.get('text', '')}"
    if reason:
        s += f"; pending: {reason}"
    elif item is not None and item["status"] != "pass":
        s += "; not on signoff/pending"
    return s


def fold_corners(folders, corners):
    """['ring/tt_temp_-40', 'ring/ss_temp_-40'] -> '`ring/{tt,ss}_temp_-40`'."""
    folders = list(dict.fromkeys(folders))
    if not folders:
        return "—"
    heads, tails = [], set()
    for f in folders:
        d, _, leaf = f.rpartition("/")
        corner, _, rest = leaf.partition("_")
        heads.append(corner)
        tails.add((d, rest))
    if len(tails) == 1 and len(folders) > 1 and all(h in corners for h in heads):
        d, rest = tails.pop()
        return f"`{d}/{{{','.join(heads)}}}{'_' + rest if rest else ''}`"
    return ", ".join(f"`{f}`" for f in folders)


def rows_section(run, cname, rows, pending, build):
    c = run["configs"][cname]
    corners = c["config"]["corners"]
    out = [f"Run folders under `build/signoff/{cname}/spec/`.", "",
           "| Row | Limit | Condition | " + " | ".join(corners) + " | Mark | Run folders | Status |",
           "|---" * (len(corners) + 6) + "|"]
    for row in rows:
        bench, groups = row_table(run, cname, row)
        name = f"**{row['name']}**" + (f": {row['about']}" if row.get("about") else "")
        if row.get("corners"):
            name += f" (at {', '.join(row['corners'])} only: {row.get('reason', 'no reason given')})"
        name = name.replace("|", "\\|")
        st = status_of(run, cname, row, pending).replace("|", "\\|")
        if not groups:
            out.append(f"| {name} | {limit_text(row)} | — | " + " | ".join("—" for _ in corners)
                       + f" | — | — | {st} |")
            continue
        first = True
        for cond in sorted(groups, key=lambda s: (s.split("=")[0], float(s.split("=")[1]) if "=" in s else 0)):
            g = groups[cond]
            cells, marks, folders = [], set(), []
            for corner in corners:
                vs = g.get(corner)
                if not vs:
                    cells.append("—")
                    continue
                v, sample, mk, folder = worst(row, vs)
                marks.update(x[2] for x in vs)
                t = fmt(v)
                if len(vs) > 1:
                    t += f" (worst of {len(vs)}, sample {sample})"
                if outside(row, v):
                    t += " **outside**"
                cells.append(t)
                if folder is not None:
                    rel = str(folder.relative_to(c["spec"]))
                    folders.append(rel if len(vs) == 1 else re.sub(r"sample_\d+$", "sample_N", rel))
            fold = fold_corners(folders, corners)
            out.append(f"| {name if first else ''} | {limit_text(row) if first else ''} | {cond or '—'} | "
                       + " | ".join(cells) + f" | {', '.join(sorted(marks))} | {fold} | {st if first else ''} |")
            first = False
    return out


# ---- power, area, model ----

def power_section(run, build):
    c = run["configs"]["foyl"]
    spec = c["spec"]
    loop = printed(spec / "loop" / "tt_rate_400" / "command.log")
    total = loop.get("power_mw")
    out = ["## Power", ""]
    if total is not None:
        out.append(f"The closed loop at tt, 400 MHz, locked, buffers and strobe routes included "
                   f"(the loop bench, `{(spec / 'loop' / 'tt_rate_400').relative_to(build.parent)}`): "
                   f"**{fmt(total)} mW**.")
    else:
        out.append("The loop bench's power at tt 400 is not in this run.")
    out += ["",
            "**Power by block: no bench prints it.** The loop bench prints the closed loop's total "
            "alone, and the model bench prints the ring's current only. The block benches print "
            "each block's own power, alone on its bench and at its own conditions (tt; 400 MHz where "
            "the bench has a rate), listed below as they printed it: they are not a split of the "
            "loop's figure, and their sum need not match it.", "",
            "| Block | Figure | tt | Printed by |", "|---|---|---|---|"]
    srcs = [("ring, from vdd (model bench: i_ring_ma × 1.8 V)", spec / "model" / "tt_rate_400" / "command.log",
             "i_ring_ma", 1.8),
            ("ring at 800 MHz and 125 °C (ring bench; it runs at −40 and 125 °C only)", spec / "ring" / "tt_temp_125" / "run.log",
             "ring_p800_mw", 1),
            ("divider, from vdd (ilfd bench)", spec / "ilfd" / "tt_rate_400" / "command.log", "ilfd_power_mw", 1),
            ("one converter (ilfd bench)", spec / "ilfd" / "tt_rate_400" / "command.log", "conv_power_mw", 1),
            ("tap (tap bench)", spec / "tap" / "tt" / "run.log", "tap_power_mw", 1),
            ("one output buffer with its route (obuf bench)", spec / "obuf" / "tt" / "run.log", "obuf_power_mw", 1),
            ("psdiv at S = 2 (psdiv bench)", spec / "psdiv" / "tt" / "run.log", "psdiv_power_mw", 1)]
    for label, path, name, scale in srcs:
        got = printed(path, {name})
        val = f"{fmt(got[name] * scale)} mW" if name in got else "not printed in this run"
        out.append(f"| {label} | `{name}` | {val} | `{path.relative_to(build.parent) if path.is_relative_to(build.parent) else path}` |")
    out.append("")
    return out


def model_section(run, build):
    spec = run["configs"]["foyl"]["spec"] / "model"
    out = ["## The loop model's figures", "",
           "As the model bench printed them, each corner and rate (block figures measured on "
           "transistors at the corner, the divider as extracted; jitter at 400 MHz).", ""]
    names = ("band", "cp_code", "icp_ua", "kvco_mhz_per_v", "bw_mhz", "pm_deg", "lock_us", "jitter_ps")
    rows = []
    for d in sorted(spec.glob("*_rate_*")) if spec.is_dir() else []:
        p = printed(d / "command.log")
        if p:
            rows.append((d.name, p))
    if not rows:
        return out + ["The model bench left no figures in this run.", ""]
    out += ["| Point | " + " | ".join(f"`{n}`" for n in names) + " |", "|---" * (len(names) + 1) + "|"]
    for n, p in rows:
        out.append(f"| {n.replace('_rate_', ' ')} | " + " | ".join(fmt(p.get(k)) for k in names) + " |")
    jit = [(n, p) for n, p in rows if "jit_ring_ps" in p]
    if jit:
        srcs = sorted({k for _, p in jit for k in p if k.startswith("jit_")}, key=lambda k: list(jit[0][1]).index(k)
                      if k in jit[0][1] else 99)
        out += ["", "Jitter of the I clock by source, 10 kHz to 20 MHz, ps rms (model bench; the row is ss 400):", "",
                "| Point | " + " | ".join(s[4:-3].replace("_", " ") for s in srcs) + " | total |",
                "|---" * (len(srcs) + 2) + "|"]
        for n, p in jit:
            out.append(f"| {n.replace('_rate_', ' ')} | " + " | ".join(fmt(p.get(s)) for s in srcs)
                       + f" | {fmt(p.get('jitter_ps'))} |")
    out.append("")
    return out


# ---- the datasheet ----

def what_it_is(root):
    text = (root / "README.md").read_text().split("\n\n")
    return next((p for p in text[1:] if p.strip() and not p.startswith("#")), "").strip()


def build_datasheet(root, build, run_label=None, pending_path=None):
    run = read_run(build, root)
    label = run_label or run["name"]
    pending = load_pending(Path(pending_path) if pending_path else root / "signoff" / "pending")
    f, fi = run["configs"]["foyl"], run["configs"]["foyl_ilfd"]
    L = ["# Foyl datasheet", "",
         f"Generated by `docs/datasheet.py` (`make datasheet`); not edited by hand. From the sign-off "
         f"run **{label}**: `build/signoff/foyl/` (verdict {f['report']['verdict']}) and "
         f"`build/signoff/foyl_ilfd/` (verdict {fi['report']['verdict']}), their `report.json`, "
         f"`values.csv` and run folders, and the model bench's figures in that run.", "",
         "## What it is", "", what_it_is(root), ""]
    # ports and registers
    L += ["## Ports of the analog top (`netlist/foyl_analog.spice`)", "",
          "In the subcircuit's order. The direction is read from the pins each port meets (the "
          "leaves' xschem symbols, `xschem/*.sym`); the logic's side from `rtl/foyl_logic.sv`.", "",
          "| Port | Direction | Meets (instance.pin) |", "|---|---|---|"]
    for p in analog_ports(root):
        note = f" ({p['note']})" if p["note"] else ""
        L.append(f"| `{p['port']}` | {p['role']}{note} | {', '.join(p['meets']) or '—'} |")
    L += ["", "## Registers (APB, `rtl/foyl_regs.sv`)", "",
          "| Register | Offset | Bits | Field | Reset |", "|---|---|---|---|---|"]
    regs, notes = registers(root)
    for r in regs:
        for i, fl in enumerate(r["fields"]):
            L.append(f"| {r['name'] if i == 0 else ''} | {'0x%X' % r['addr'] if i == 0 else ''} | "
                     f"{fl['bits']} | {fl['desc']} | {reset_text(fl['reset'])} |")
    L += [""] + [f"{n[0].upper()}{n[1:]}." for n in notes]
    L += ["", "### The sequencer's constants (`rtl/foyl_pkg.sv`)", "",
          "| Constant | Value | Comment |", "|---|---|---|"]
    for name, val, com in package_constants(root):
        L.append(f"| `{name}` | {val} | {com.replace('|', chr(92) + '|')} |")
    L.append("")
    # rows
    L += ["## Rows", "",
          "Each row's figure at each corner, by condition (temperature or rate where the row has one); "
          "where a point has 30 mismatch samples, the worst of them. Marks: **model** the loop "
          "model's figure (the model bench); **extracted** the run folder's netlist holds the "
          "divider's extraction (its title says \"extracted by Magic\" or \"extracted by the project\"), the other blocks from their "
          "schematics; **schematic** every block from its schematic; **RTL** the logic in Icarus. "
          "The marks are read from the run folders, not from `values.csv`, which labels every "
          "foyl row \"schematic\" (pending `values-netlist-label`, a tool fault). Status and "
          "pending reasons are signoff's and `signoff/pending`'s.", ""]
    spec_rows = [r for r in f["config"]["rows"] if r["source"].endswith("limits.toml")]
    L += ["### The specification's rows (`signoff/foyl.limits.toml`)", ""]
    L += rows_section(run, "foyl", [r for r in spec_rows if not r.get("stretch")], pending, build)
    L += ["", "### The drawn divider's rows (`signoff/foyl_ilfd.limits.toml`)", ""]
    L += rows_section(run, "foyl_ilfd", fi["config"]["rows"], pending, build)
    L += ["", "### Stretch rows (printed, gate nothing)", ""]
    L += rows_section(run, "foyl", [r for r in spec_rows if r.get("stretch")], pending, build)
    L += ["", "### The project's own rows (`signoff/foyl.toml`)", ""]
    L += rows_section(run, "foyl", [r for r in f["config"]["rows"] if not r["source"].endswith("limits.toml")],
                      pending, build)
    L.append("")
    L += power_section(run, build)
    area = fi["report"].get("figures", {}).get("ilfd.area_um2")
    wiring = fi["report"].get("figures", {}).get("ilfd.wiring_fF")
    L += ["## The divider's area", ""]
    L.append(f"`ilfd.area_um2` = **{area:.0f} µm²** ({area / 1e6:.4f} mm²)"
             + (f"; wiring capacitance `ilfd.wiring_fF` = {wiring:.1f} fF" if wiring is not None else "")
             + " (foyl_ilfd's report). The other blocks are not drawn yet." if area is not None
             else "foyl_ilfd's report holds no `ilfd.area_um2` in this run.")
    L.append("")
    L += model_section(run, build)
    L += ["## Plots", ""]
    for name, cap in PLOTS:
        p = root / "docs" / "plots" / name
        L += ([f"{cap} (its caption names the run that drew it):", "", f"![{cap}](plots/{name})", ""]
              if p.exists() else [f"{cap}: `docs/plots/{name}` is not there.", ""])
    open_items = [k for k in pending if ":" not in k]
    L += ["## Not built or not met", "",
          "The parts of the specification not built yet and the design-review targets missed, "
          "as `signoff/pending` lists them (the rows above carry their own):", ""]
    L += [f"- `{k}`: {pending[k]}" for k in open_items]
    L.append("")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default=str(ROOT / "build"), help="the folder the sign-off run left")
    ap.add_argument("--root", default=str(ROOT), help="the project's root (signoff/, rtl/, netlist/)")
    ap.add_argument("--run", default="", help="the run's name for the header (default: build/ci_run.txt)")
    ap.add_argument("--pending", default="", help="the pending list (default: signoff/pending)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    a = ap.parse_args(argv)
    try:
        text = build_datasheet(Path(a.root), Path(a.build).resolve(), a.run or None, a.pending or None)
    except Missing as e:
        print(f"make datasheet: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
