#!/usr/bin/env python3
"""The crossings' table (docs/design/crossings.md, its generated part) from make crossings' logs."""
import re
import sys
from pathlib import Path

CORNERS = ("ss_cold", "ss_zero", "ff_hot_lowv", "ss_rc_low", "ff_rc_high")
HEADS = {"ss_cold": "ss -40 C 1.71 V, R/C high", "ss_zero": "ss 0 C 1.71 V, R/C high",
         "ff_hot_lowv": "ff 125 C 1.71 V, R/C low",
         "ss_rc_low": "ss 125 C 1.71 V, R/C low", "ff_rc_high": "ff -40 C 1.89 V, R/C high"}
BLOCKS = ("ring", "ilfd", "reg", "pfd", "cp", "tap", "tap_ring", "psdiv", "obuf")
ROW = re.compile(r"^row (\S+), ([^:]+): (.+?) \((.*)\) at (.*)$")
BEGIN, END = "<!-- make crossings: from here -->", "<!-- make crossings: to here -->"


def read_log(text):
    """{row: (status, value, limit)} from signoff sim's 'row NAME, STATUS: VALUE (LIMIT) at WHERE'
    lines, and any other 'row' line kept whole as the status."""
    rows = {}
    for line in text.splitlines():
        m = ROW.match(line)
        if m:
            rows[m.group(1)] = (m.group(2), m.group(3), m.group(4))
        elif line.startswith("row "):
            name = line[4:].split(",")[0]
            rows[name] = (line.split(",", 1)[-1].strip(), "", "")
    return rows


def cell(status, value):
    """The figure; a missed row marked (signoff's 'on the schematic' is left out: every bench here
    holding the divider simulated its extraction)."""
    if status.startswith("met"):
        return value
    return f"**{value or '-'} MISSED**" if status.startswith("missed") else f"**{value or '-'}** ({status})"


def table(folder):
    folder = Path(folder)
    run = (folder / "run.txt").read_text().strip() if (folder / "run.txt").exists() else "(no run.txt)"
    out = [BEGIN, "", f"Run: {run}", "",
           "| Block | Row | Limit | " + " | ".join(HEADS[c] for c in CORNERS) + " |",
           "|---|---|---|" + "---|" * len(CORNERS)]
    cpu_total = 0.0
    cpu, fails = [], []
    for b in BLOCKS:
        per = {}
        for c in CORNERS:
            log = folder / f"{b}.{c}.log"
            per[c] = read_log(log.read_text(errors="replace")) if log.exists() else None
            t = folder / f"{b}.{c}.time"
            if t.exists():
                m = re.search(r"cpu_s = ([\d.]+) ([\d.]+)", t.read_text())
                if m:
                    s = float(m.group(1)) + float(m.group(2))
                    cpu_total += s
                    cpu.append(f"{b} {c} {s / 60:.1f}")
        if all(per[c] is None for c in CORNERS):   # a block this run left out (CROSS_BENCHES)
            continue
        names = []
        for c in CORNERS:
            for n in (per[c] or {}):
                if n not in names:
                    names.append(n)
        for c in CORNERS:          # a run that printed no row: its log's last line, listed
            if per[c] == {}:
                last = [l for l in (folder / f"{b}.{c}.log").read_text(errors="replace").splitlines() if l.strip()]
                fails.append(f"- {b} at {c}: no row printed; its log ends: `{last[-1][:200] if last else ''}`")
        if not names:
            out.append(f"| {b} | (no row printed) | | " + " | ".join(
                "not run" if per[c] is None else "bench failed" for c in CORNERS) + " |")
            continue
        for n in names:
            limit = next((per[c][n][2] for c in CORNERS if per[c] and n in per[c]), "")
            cells = []
            for c in CORNERS:
                if per[c] is None:
                    cells.append("not run")
                elif n not in per[c]:
                    cells.append("no figure")
                else:
                    cells.append(cell(per[c][n][0], per[c][n][1]))
            out.append(f"| {b} | {n} | {limit} | " + " | ".join(cells) + " |")
    if fails:
        out += ["", "Benches that printed no row:"] + fails
    out += ["", f"CPU time (the runs' user + system, /usr/bin/time): {cpu_total / 60:.1f} CPU-minutes "
            f"in all; by bench and crossing: {', '.join(cpu)}.", "", END]
    return "\n".join(out)


def main():
    folder, doc = sys.argv[1], Path(sys.argv[2])
    text = doc.read_text() if doc.exists() else "# Crossings of the specification's ranges\n\n" + BEGIN + "\n" + END + "\n"
    if BEGIN not in text or END not in text:
        text += "\n" + BEGIN + "\n" + END + "\n"
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    doc.write_text(head + table(folder) + tail)
    print(f"written {doc}")


if __name__ == "__main__":
    main()
