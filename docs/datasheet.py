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
# every committed plot (docs/plots/), each shown here or in the README (tests/test_plots.py)
PLOTS = (("tuning_curves.png", "Ring tuning curves, every band, ss 400 MHz (the model bench)"),
         ("lock_transient_tt_400.png", "Lock transient, whole loop on transistors, tt 400 MHz"),
         ("model_step_pulse_limit.png", "The 1 ns step: the model with the pulse limit against transistors"),
         ("spur_tt_400.png", "The reference spur at tt 400 MHz (the spur bench)"),
         ("phase_noise_by_source.png", "Phase noise of the I clock by source (model)"),
         ("cal_startup_tt_400.png", "Calibration start-up, the logic around the plant model (the cal bench)"),
         ("ilfd_layout.png", "The divider as drawn"))
# a run folder's cells.spice opens with signoff's title line ("* The cells of bench NAME") and names
# the divider's netlist on a line of its own: "* ilfd, extracted by Magic", or "* ilfd, extracted by
# the project" where the cell's extracted key gives the merged netlist (layout/merge_parallel.py)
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
    conds = lim.get("corner", []) + own.get("corner", [])
    corners = [c["name"] for c in conds]
    return {"name": name, "rows": rows, "corners": corners, "conditions": conds,
            "corner_source": str(inc.relative_to(root)) if inc else str(path.relative_to(root))}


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


# APB's own signals, named as the AMBA APB protocol specification names them, where the RTL
# gives no comment of its own
APB = {"psel": "APB select: this slave is addressed", "penable": "APB enable: the access phase",
       "pwrite": "APB write (1) or read (0)", "pwdata": "APB write data",
       "prdata": "APB read data", "pready": "APB ready (always 1: no wait states)",
       "pslverr": "APB slave error: a refused write"}


def logic_ports(root):
    """The logic top's ports in order (rtl/foyl_logic.sv): direction, width, group (its comment
    line above: from foyl_analog, to foyl_analog, to the PHY) and comment."""
    text = (root / "rtl" / "foyl_logic.sv").read_text()
    head = text[text.index("("):text.index(");")]
    out, group = [], "the register bus and reset"
    for line in head.splitlines():
        g = re.match(r"^\s*//\s*(.*)$", line)
        if g:
            group = g.group(1).strip()
            continue
        m = re.match(r"^\s*(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)\s*,?\s*(?://\s*(.*))?$", line)
        if m:
            out.append({"port": m.group(3), "dir": m.group(1), "width": m.group(2) or "",
                        "group": group, "note": (m.group(4) or "").strip()})
    if not out:
        raise Missing("rtl/foyl_logic.sv: no port read")
    return out


def rate_encoding(root, f_ref_mhz=40):
    """CTRL.rate's values (rtl/foyl_regs.sv): the rate output's comment 'S: 0, 1, 2 for 320, 360,
    400 MHz', the value its write check refuses, and each rate against the reference times 8 + S
    (psdiv's ratio); a value whose rate is not 40 x (8 + S) stops the datasheet."""
    text = (root / "rtl" / "foyl_regs.sv").read_text()
    m = re.search(r"rate,\s*//\s*S:\s*([\d,\s]+?)\s+for\s+([\d,\s]+?)\s*MHz", text)
    if not m:
        raise Missing("rtl/foyl_regs.sv: no 'S: ... for ... MHz' comment on rate")
    codes = [int(x) for x in re.findall(r"\d+", m.group(1))]
    mhz = [int(x) for x in re.findall(r"\d+", m.group(2))]
    if len(codes) != len(mhz):
        raise Missing("rtl/foyl_regs.sv: rate's comment pairs " f"{codes} with {mhz}")
    for s, f in zip(codes, mhz):
        if f_ref_mhz * (8 + s) != f:
            raise Missing(f"rtl/foyl_regs.sv: rate {s} is {f} MHz, not {f_ref_mhz} x (8 + {s})")
    bad = re.search(r"bad_ctrl\s*=.*pwdata\[1:0\]\s*==\s*2'd(\d)", text)
    refused = int(bad.group(1)) if bad else None
    return list(zip(codes, mhz)), refused


def sv_value(expr, env):
    """A SystemVerilog expression of the sequencer's output block, evaluated in env (st the
    state's name; the registers' bits 0 or 1)."""
    e = expr.replace("1'b1", "1").replace("1'b0", "0")
    e = re.sub(r"\(st == (\w+)\)", r"(st == '\1')", e)
    e = re.sub(r"\bst == (\w+)", r"st == '\1'", e)
    e = e.replace("||", " or ").replace("&&", " and ")
    e = re.sub(r"!(?!=)", " not ", e)
    m = re.match(r"^\s*(\w+)\s*\?\s*(.+?)\s*:\s*(.+)$", e)
    if m:
        e = f"(({m.group(2)}) if {m.group(1)} else ({m.group(3)}))"
    return int(bool(eval(e, {"__builtins__": {}}, env)))


# the analog ports that the sequencer's outputs drive in standby (rtl/foyl_logic.sv): en_cp is
# en_cp_p moved to ref's falling edge, rst_div is hold_ref or the tap's hold, en_o follows want_o
STANDBY_PORTS = (("pd", "pd"), ("preset", "preset"), ("sel_tap", "sel_tap"), ("en_cp", "en_cp_p"),
                 ("rst_div", "hold_ref"), ("en_o", "want_o"))


def standby_levels(root):
    """Each analog enable in standby: its level from the sequencer's output block (rtl/foyl_seq.sv,
    state STANDBY, standby set, bypass clear) against the standby bench's source on that net
    (benches/standby.sp)."""
    seq = (root / "rtl" / "foyl_seq.sv").read_text()
    block = seq[seq.index("end else begin", seq.index("always_ff @(posedge ref_clk or negedge ref_rst_n)\n    if (!ref_rst_n) begin")):]
    bench = (root / "benches" / "standby.sp").read_text()
    env = {"st": "STANDBY", "standby_r": 1, "bypass_r": 0}
    out = []
    for port, sig in STANDBY_PORTS:
        m = re.search(rf"^\s*{sig}\s*<=\s*(.+?);", block, re.M | re.S)
        if not m:
            raise Missing(f"rtl/foyl_seq.sv: no assignment of {sig} in the output block")
        want = sv_value(" ".join(m.group(1).split()), env)
        v = re.search(rf"^V{port}\s+{port}\s+0\s+(\S+)", bench, re.M)
        held = None if not v else (1 if v.group(1) == "{vdd}" else 0 if v.group(1) == "0" else None)
        out.append({"port": port, "rtl": want, "bench": held, "from": sig})
    return out


def crossings_state(root):
    """The crossings' table of docs/design/crossings.md (between its make crossings marks): its Run
    line, the figures, each missed one, and each one the run printed but did not judge (a bold
    cell that is not MISSED: benches/crossings.py's cell for any other status)."""
    f = root / "docs" / "design" / "crossings.md"
    text = f.read_text() if f.exists() else ""
    a, b = "<!-- make crossings: from here -->", "<!-- make crossings: to here -->"
    if a not in text or b not in text:
        raise Missing("docs/design/crossings.md: no table between its make crossings marks")
    part = text[text.index(a) + len(a):text.index(b)]
    run = next((l[len("Run: "):].strip() for l in part.splitlines() if l.startswith("Run: ")), None)
    rows = [l for l in part.splitlines() if l.startswith("| ") and not l.startswith("| Block")]
    head = next(l for l in part.splitlines() if l.startswith("| Block"))
    cols = [c.strip() for c in head.strip("|").split("|")][3:]
    n, missed, unjudged = 0, [], []
    for l in rows:
        c = [x.strip() for x in l.strip("|").split("|")]
        for name, cell in zip(cols, c[3:]):
            n += 1
            if "MISSED" in cell:
                missed.append((c[0], c[1], c[2], name, cell.replace("**", "").replace(" MISSED", "")))
            elif cell.startswith("**"):
                unjudged.append((c[0], c[1], c[2], name, cell.replace("**", "")))
    return {"run": run, "figures": n, "missed": missed, "unjudged": unjudged}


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
    if not parts:
        return "none (printed)"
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

def power_window(p):
    """Which part of the loop bench's run its power_mw averages, from the figures it printed."""
    if "tencyc_rest_ok" in p:
        return "the ten transistor cycles after the 1 ns step (its reference edge to the run's end)"
    if any(k.startswith("tencyc_") for k in p):
        return "the ten-cycle run's second half"
    if "quad_err_deg" in p:
        return "the whole transistor run's last 0.5 µs"
    return "not named by the run's log"


def point_key(where):
    """'tt rate=400' -> ('tt', 400.0)."""
    corner, cond, _ = split_where(where)
    m = re.match(r"rate=(\d+(?:\.\d+)?)$", cond)
    return corner, float(m.group(1)) if m else None


def loop_power(run):
    """loop.power_mw at every point the loop bench ran: from values.csv where a row reads it
    (power, power_stretch), from the point's command.log elsewhere; each with its window."""
    c = run["configs"]["foyl"]
    spec = c["spec"]
    names = {r["name"] for r in c["config"]["rows"] if r["figure"] == "loop.power_mw"}
    csv = {point_key(v["where"]): v["value"] for v in c["values"] if v["row"] in names}
    logs = {}
    base = spec / "loop"
    for d in sorted(base.glob("*_rate_*")) if base.is_dir() else []:
        m = re.match(r"^(\w+?)_rate_(\d+(?:\.\d+)?)$", d.name)
        if m:
            logs[(m.group(1), float(m.group(2)))] = (d, printed(d / "command.log"))
    order = {n: i for i, n in enumerate(c["config"]["corners"])}
    out = []
    for key in sorted(set(csv) | set(logs), key=lambda k: (order.get(k[0], 99), k[1] or 0)):
        d, p = logs.get(key, (None, {}))
        v_csv, v_log = csv.get(key), p.get("power_mw")
        if v_csv is not None and v_log is not None and abs(v_csv - v_log) > 1e-3 * max(abs(v_csv), 1e-9):
            text, src = f"{fmt(v_csv)} (values.csv) / {fmt(v_log)} (log) **differ**", "both"
        elif v_csv is not None:
            text, src = f"{fmt(v_csv)}", "values.csv"
        elif v_log is not None:
            text, src = f"{fmt(v_log)}", "command.log"
        else:
            text, src = "not printed in this run", "—"
        out.append({"corner": key[0], "rate": key[1], "text": text, "source": src,
                    "window": power_window(p) if p else "no run folder",
                    "folder": d.relative_to(spec) if d is not None else None})
    return out


def standby_section(run, root):
    c = run["configs"]["foyl"]
    spec = c["spec"]
    out = ["### Standby", "",
           "CTRL's standby bit: the sequencer's state STANDBY (`rtl/foyl_seq.sv`). The analog's "
           "enables there, read from the sequencer's output block, against the levels the standby "
           "bench (`benches/standby.sp`) holds on the analog top:", "",
           "| Port of the analog top | In standby (RTL) | Standby bench | |", "|---|---|---|---|"]
    for s in standby_levels(root):
        ok = "agree" if s["rtl"] == s["bench"] else "**differ**"
        bench = "not driven" if s["bench"] is None else str(s["bench"])
        out.append(f"| `{s['port']}` | {s['rtl']} (from `{s['from']}`) | {bench} | {ok} |")
    names = {r["name"] for r in c["config"]["rows"] if r["figure"] == "standby.standby_power_uw"}
    vals = {split_where(v["where"])[0]: v["value"] for v in c["values"] if v["row"] in names}
    out += ["", "The band, trim, pump and swallow codes are held as they were (off, they set leakage "
            "only). Supply power from vdd with the reference still running, over one reference cycle "
            "(13-38 ns from the operating point; the bench's comment says why that window):", "",
            "| Corner | `standby_power_uw` | vreg (mV) | clk_i swing (mV) | Run folder |",
            "|---|---|---|---|---|"]
    for corner in c["config"]["corners"]:
        d = spec / "standby" / corner
        p = printed(d / "run.log")
        v = vals.get(corner)
        out.append(f"| {corner} | {fmt(v) + ' µW' if v is not None else 'not in this run'} | "
                   f"{fmt(p.get('standby_vreg_mv'))} | {fmt(p.get('standby_clk_i_mv'))} | "
                   f"{'`standby/' + corner + '`' if d.is_dir() else '—'} |")
    out += ["", "**Wake-up.** " + wake_text(run, root), ""]
    wake = wake_rows(root)
    if wake:
        out += ["| Corner | First back, 100 ns held (µs after pd falls) | Back to the run's end (µs) | "
                "Run length | Run |", "|---|---|---|---|---|"]
        out += [f"| {w['corner']} | {w['first_us']} | {w['wake_us']} | {w['length']} | {w['run']} |"
                for w in wake]
    else:
        out.append("No wake run is recorded in docs/design/standby.md.")
    out.append("")
    return out


def wait_us(root):
    """The sequencer's bias and preset waits after a wake (rtl/foyl_pkg.sv), in us, or None."""
    k = {n: v for n, v, _c in package_constants(root)}
    try:
        return (int(k["T_BIAS"]) + int(k["T_PRESET"])) * 0.025
    except (KeyError, ValueError):
        return None


def wake_text(run, root):
    """What the sequencer does on a wake, and the cal bench's standby case from this run."""
    c = run["configs"]["foyl"]
    logs = sorted((c["spec"] / "cal").glob("*/command.log")) if (c["spec"] / "cal").is_dir() else []
    cal = printed(logs[0]).get("wake_us") if logs else None
    w = wait_us(root)
    txt = ("Standby keeps band, trim and the pump code. Leaving it, the sequencer waits for the bias and "
           "the regulator (`T_BIAS` and `T_PRESET`, "
           f"{fmt(w) + ' µs' if w is not None else 'not found in rtl/foyl_pkg.sv'} in all), with "
           "`preset` driving vctrl to vmid, then aligns the tap and closes the loop on the kept codes "
           "(steps 3 and 5, no search). The cal bench's standby case, wake to lock: "
           f"{fmt(cal) + ' µs' if cal is not None else 'not printed in this run'}. "
           "The converters and the tap against that wait: I and Q within 50 ± 2 % duty and 3° of "
           "quadrature at the converters' outputs (the buffers are gated until lock), from the analog "
           "top's wake runs (`make wake`, outside CI; docs/design/standby.md, Wake, which says why "
           "ss leaves the limits again at vmid):")
    return txt


def wake_rows(root):
    """The wake runs recorded in docs/design/standby.md's Wake table."""
    f = root / "docs" / "design" / "standby.md"
    if not f.exists():
        return []
    text = f.read_text()
    if "## Wake" not in text:
        return []
    rows = []
    for line in text.split("## Wake", 1)[1].splitlines():
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(cells) >= 9 and cells[0] in ("tt", "ss", "ff") and re.match(r"^[0-9.]+$", cells[1]):
            rows.append({"corner": cells[0], "first_us": cells[1], "wake_us": cells[2],
                         "length": cells[3], "run": cells[-1]})
    return rows


def power_section(run, build, root):
    c = run["configs"]["foyl"]
    spec = c["spec"]
    conds = {k["name"]: k for k in c["config"]["conditions"]}
    out = ["## Power", "",
           "The closed loop, locked, buffers and strobe routes included: `loop.power_mw` at every "
           "point the loop bench ran (the row `power` holds it at tt 400 MHz alone), from the run's "
           f"`values.csv` where a row reads it and from the point's `command.log` elsewhere. Run "
           f"folders under `{spec.relative_to(build.parent) if spec.is_relative_to(build.parent) else spec}/`.", "",
           "| Corner | vdd, temp | Rate | `power_mw` (mW) | Read from | Window of the run | Run folder |",
           "|---|---|---|---|---|---|---|"]
    pts = loop_power(run)
    if not pts:
        out.append("| — | — | — | the loop bench left no figure in this run | — | — | — |")
    for q in pts:
        k = conds.get(q["corner"], {})
        out.append(f"| {q['corner']} | {fmt(k.get('vdd'))} V, {fmt(k.get('temp'))} °C | "
                   f"{fmt(q['rate']) if q['rate'] is not None else '—'} | {q['text']} | {q['source']} | "
                   f"{q['window']} | {'`' + str(q['folder']) + '`' if q['folder'] else '—'} |")
    out.append("")
    out += standby_section(run, root)
    out += ["### By block",  "",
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
    L += ["", "## Ports of the logic (`rtl/foyl_logic.sv`)", "",
          "In the module's order, each with its comment in the RTL; the register bus's own signals, "
          "which the RTL leaves uncommented, as the AMBA APB protocol specification names them. "
          "The ports to and from the analog top meet its port of the same name.", "",
          "| Port | Direction | Width | Group | What it is |", "|---|---|---|---|---|"]
    regs_text = (root / "rtl" / "foyl_regs.sv").read_text()
    logic_text = (root / "rtl" / "foyl_logic.sv").read_text()
    analog = {a["port"]: a for a in analog_ports(root)}
    for p in logic_ports(root):
        # the comment in foyl_logic.sv, else the register block's on the same port, else APB's name
        m = re.search(rf"^[ \t]*(?:input|output)[ \t]+logic[ \t]*(?:\[[^\]]*\])?[ \t]*{p['port']}[ \t]*,?[ \t]*//[ \t]*(.*)$",
                      regs_text, re.M)
        note = p["note"] or (m.group(1).strip() if m else "") or APB.get(p["port"], "")
        # no comment anywhere: the port's assignment in the logic top, as it reads
        a = re.search(rf"^[ \t]*assign[ \t]+{p['port']}[ \t]*=[ \t]*([^;]+);", logic_text, re.M)
        if not note and a and not ("foyl_analog" in p["group"] and p["port"] in analog):
            note = f"`assign {p['port']} = {' '.join(a.group(1).split())}`"
        if p["port"] in analog and "foyl_analog" in p["group"]:
            meets = ", ".join(analog[p["port"]]["meets"])
            note = (note + "; " if note else "") + f"the analog top's `{p['port']}` ({meets})"
        L.append(f"| `{p['port']}` | {p['dir']} | {p['width'] or '1'} | {p['group']} | {note or '—'} |")
    L += ["", "## Registers (APB, `rtl/foyl_regs.sv`)", "",
          "| Register | Offset | Bits | Field | Reset |", "|---|---|---|---|---|"]
    regs, notes = registers(root)
    for r in regs:
        for i, fl in enumerate(r["fields"]):
            L.append(f"| {r['name'] if i == 0 else ''} | {'0x%X' % r['addr'] if i == 0 else ''} | "
                     f"{fl['bits']} | {fl['desc']} | {reset_text(fl['reset'])} |")
    L += [""] + [f"{n[0].upper()}{n[1:]}." for n in notes]
    enc, refused = rate_encoding(root)
    L += ["", "### CTRL.rate (`rtl/foyl_regs.sv`)", "",
          "The value is psdiv's swallow count S: the I clock is the 40 MHz reference times 8 + S.", "",
          "| rate | I and Q clocks | psdiv ratio |", "|---|---|---|"]
    L += [f"| {s} | {f} MHz | {8 + s} |" for s, f in enc]
    L.append(f"| {refused} | refused: the write is answered with pslverr and changes nothing | — |"
             if refused is not None else "| 3 | the RTL's write check names no refused value |  — |")
    L += ["", "### The sequencer's constants (`rtl/foyl_pkg.sv`)", "",
          "| Constant | Value | Comment |", "|---|---|---|"]
    for name, val, com in package_constants(root):
        L.append(f"| `{name}` | {val} | {com.replace('|', chr(92) + '|')} |")
    L.append("")
    # corners
    L += ["## Corners (`" + f["config"]["corner_source"] + "`)", "",
          "| Corner | Process | vdd | Temperature | Resistors, capacitors |", "|---|---|---|---|---|"]
    for k in f["config"]["conditions"]:
        rc = f"{k['res']}, {k['cap']}" if "res" in k else "typical"
        L.append(f"| {k['name']} | {k['process']} | {fmt(k['vdd'])} V | {fmt(k['temp'])} °C | {rc} |")
    L.append("")
    # rows
    L += ["## Rows", "",
          "Each row's figure at each corner, by condition (temperature or rate where the row has one); "
          "where a point has 30 mismatch samples, the worst of them. Marks: **model** the loop "
          "model's figure (the model bench); **extracted** the run folder's netlist holds the "
          "divider's extraction (its `cells.spice`, under signoff's title line \"* The cells of bench NAME\", "
          "reads \"* ilfd, extracted by the project\", or \"* ilfd, extracted by Magic\"), the other blocks from their "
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
    L += power_section(run, build, root)
    area = fi["report"].get("figures", {}).get("ilfd.area_um2")
    wiring = fi["report"].get("figures", {}).get("ilfd.wiring_fF")
    L += ["## The divider's area", ""]
    L.append(f"`ilfd.area_um2` = **{area:.0f} µm²** ({area / 1e6:.4f} mm²)"
             + (f"; wiring capacitance `ilfd.wiring_fF` = {wiring:.1f} fF" if wiring is not None else "")
             + " (foyl_ilfd's report). The other blocks are not drawn yet." if area is not None
             else "foyl_ilfd's report holds no `ilfd.area_um2` in this run.")
    L.append("")
    L += model_section(run, build)
    cs = crossings_state(root)
    L += ["## The crossings (docs/design/crossings.md)", "",
          f"Outside CI, each block's bench at five crossings: the four pairings of the specification's "
          f"ranges that the corners do not hold, and ss at 1.71 V and 0 C. Run: {cs['run']}. "
          f"{len(cs['missed'])} of {cs['figures']} figures miss" + (f" and {len(cs['unjudged'])} were not judged" if cs["unjudged"] else "")
          + (":" if cs["missed"] or cs["unjudged"] else "."), ""]
    L += [f"- {b} `{r}` at {x}: {v} ({lim})" for b, r, lim, x, v in cs["missed"]]
    L += [f"- {b} `{r}` at {x}, not judged: {v} ({lim})" for b, r, lim, x, v in cs["unjudged"]]
    L.append("")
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
