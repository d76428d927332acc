"""Running ngspice decks for Foyl's command benches and make loop."""
import os
import re
import subprocess
import tomllib
from pathlib import Path

from accounting import cpu_seconds  # noqa: F401  (also records the run's CPU time at exit)
import slots

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LEAVES = ["bias", "pfd", "cp", "lpf", "reg", "ring", "tap", "ilfd", "cml2cmos", "psdiv", "obuf"]
RATES = (320, 360, 400)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# The operating point of a large deck is found by dynamic gmin stepping. On some seeds a step of
# it drives a resistor's body expression out of range ("out of range for ^", seeds 11 and 26 at
# tt 400 on the round-5 re-cut): ngspice prints the error and drops that homotopy, and an
# error voids the run. On another the point it reaches stops the transient at once ("Timestep
# too small; initial timepoint", seed 28's divider-alone trim test at code 8). Such a run is
# repeated once with the operating point found by source stepping (gminsteps = 0), which ran
# each of those decks with no error.
OP_SOURCE = ".options gminsteps=0"

# The matrix solver of every deck a command bench writes: ngspice's KLU, which factors the same
# matrix as its default (Sparse 1.3) solver and gives the same figures to the digit at a fifth to
# a third less CPU (docs/failures.md, CI items). ngspice-45 has no noise analysis with it ("Noise
# simulation is not (yet) supported with 'option KLU'"), so a deck with one keeps the default.
KLU = ".options klu"
NOISE = re.compile(r"^\s*\.?noise\s", re.I | re.M)


def solver(body):
    """The solver line for a deck body: KLU, none (the default solver) where it holds a noise
    analysis."""
    return [] if NOISE.search(body) else [KLU]


def op_stepping_failed(log_text):
    """True where the log shows a failed gmin-stepping homotopy of the operating point, or a
    transient stopped at its first time point."""
    low = log_text.lower()
    return "gmin stepping failed" in low or "timestep too small; initial timepoint" in low


class SimError(RuntimeError):
    """An ngspice run that failed: the bench must exit non-zero."""



def corners():
    """The corners of the specification, by name, as the locked limits give them."""
    with open(ROOT / "signoff/foyl.limits.toml", "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER")) and bool(os.environ.get("SIGNOFF_NETLIST"))


def ngspice_env(folder):
    """A command bench's ngspice environment: under signoff its init (which a deck bench's
    ngspice uses to take a slot for its life, signoff/foyl.toml) without FOYL_SLOT_HOLD, since
    the bench takes a slot a command (benches/slots.py); elsewhere the init in folder."""
    if under_signoff():
        return {k: v for k, v in os.environ.items() if k != "FOYL_SLOT_HOLD"}
    return os.environ | {"SPICE_USERINIT_DIR": str(folder)}


def condition():
    """Corner name, vdd, temperature, rate and seed of this run."""
    if under_signoff():
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rate": int(float(os.environ.get("SIGNOFF_RATE") or 400)),
            "seed": os.environ.get("SIGNOFF_SEED") or "",
        }
    return None


# Under signoff a bench gets its corner as $SIGNOFF_HEADER (models, temperature, .param vdd and
# rate) and the leaf cells as $SIGNOFF_NETLIST. Outside signoff (make loop, make ilfd) the same
# two files are written here from the corner table of the locked limits and from the exported
# schematics in build/netlist/, in the same form, so a deck reads alike either way.
def write_header(path, corner, rate, temp=None, seed=""):
    """The corner's models in the same form as signoff's header (combined, continuous models)."""
    table = corners()
    if corner not in table:
        raise SystemExit(f"unknown corner '{corner}': valid corners are {', '.join(table)}")
    c = table[corner]
    res, cap = c.get("res", "typical"), c.get("cap", "typical")
    rpar = {"typical": "nom"}.get(res, res)
    cpar = {"typical": "nom"}.get(cap, cap)
    proc = c["process"] + ("_mm" if seed else "")
    lines = [f"* {corner} rate={rate} (written by benches/spice.py)"]
    mm = 1 if seed else 0
    lines += [f".param MC_MM_SWITCH={mm}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    cont = KIT / "continuous"
    lines += [f".include {cont}/parameters_fet_{c['process']}.spice",
              f".include {cont}/parameters_res_{rpar}.spice",
              f".include {cont}/parameters_cap_{cpar}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{m}.spice")
    lines += [f".include {KIT}/corners/{c['process']}.spice",
              f".include {KIT}/corners/{c['process']}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".option seed={seed or 1}",
              f".temp {c['temp'] if temp is None else temp}",
              f".param vdd={c['vdd']}",
              f".param rate={rate}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return {"corner": corner, "vdd": c["vdd"], "temp": c["temp"] if temp is None else temp,
            "rate": rate, "seed": seed}


def write_netlist(path, cells=LEAVES, extracted=()):
    """The exported leaf schematics, one after another (what signoff gives as $SIGNOFF_NETLIST);
    a cell in extracted is taken from its drawn layout's extraction with parallel devices merged
    (build/extracted/CELL_merged.spice, make layout), as signoff's `extracted` key gives it."""
    out = ["* leaf cells from build/netlist (written by benches/spice.py)"]
    for cell in cells:
        f = (ROOT / "build/extracted" / f"{cell}_merged.spice" if cell in extracted
             else ROOT / "build/netlist" / f"{cell}.spice")
        if not f.exists():
            raise SystemExit(f"{f} is missing: run 'make {'layout' if cell in extracted else 'netlists'}' first")
        out.append(f.read_text())
    Path(path).write_text("\n".join(out) + "\n")


def write_spiceinit(folder):
    """The start-up file that signoff gives ngspice for this kit, so that a run outside signoff
    (make loop, make ilfd) reads expressions and models as the signed-off run does."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


class Sim:
    """One corner's simulations in one work folder: each deck gets the header, cells and levels."""

    def __init__(self, workdir, corner=None, rate=None, temp=None, cells=LEAVES, extracted=()):
        self.dir = Path(workdir).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        cond = condition()
        if cond:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.cond = cond
        else:
            self.header = str(self.dir / "header.spice")
            self.netlist = str(self.dir / "cells.spice")
            self.cond = write_header(self.header, corner or "tt", rate or 400, temp)
            write_netlist(self.netlist, cells, extracted)
            write_spiceinit(self.dir / "spiceinit")
        self.runs = 0
        self.pooled = True      # its ngspice runs take a slot under make test (benches/slots.py)

    def run(self, name, body, levels=("netlist/foyl_analog.spice",), netlist=None):
        """Run a deck body (elements, .tran/.control); return its printed 'name = number' figures.

        The body's .control block must print figures with echo/print; a failed ngspice run or
        an 'Error' line raises SimError. No run is stopped by a clock: a long run is waited for.
        netlist replaces the leaf cells (a mixed view for the settling run).
        """
        inc = [f".include {self.header}", f".include {netlist or self.netlist}"]
        inc += [f".include {ROOT / lv}" for lv in levels]
        sp = self.dir / f"{name}.sp"
        log = self.dir / f"{name}.log"
        env = ngspice_env(self.dir / "spiceinit")
        op, klu = [], solver(body)
        while True:
            deck = (f"* Foyl {name}\n" + "\n".join(inc + klu + op) + "\n" + body.strip()
                    + "\n.end\n")
            sp.write_text(deck)
            with slots.slot(None if self.pooled else 0):
                p = subprocess.run(["ngspice", "-b", str(sp)], cwd=self.dir, capture_output=True,
                                   text=True, env=env)
            log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
            self.runs += 1
            bad = [l for l in (p.stdout + p.stderr).splitlines()
                   if re.search(r"\berror\b", l, re.I) and "no error" not in l.lower()]
            if (p.returncode != 0 or bad) and not op and op_stepping_failed(p.stdout + p.stderr):
                op = [OP_SOURCE]        # once, with the operating point by source stepping
                # the failed run's deck and log stay beside the repeat's, for reading
                tag = "_gmin" if klu else "_default_gmin"
                sp.replace(sp.with_name(f"{name}{tag}.sp"))
                log.replace(log.with_name(f"{name}{tag}.log"))
                continue
            if (p.returncode != 0 or bad) and klu:
                # KLU failed by both homotopies, or past its operating point (a seed's ring run
                # at tt 400 stopped in its transient on "2.57335e+163, 2 out of range for ^"):
                # the deck again on the default solver, whose figures are KLU's to a few digits,
                # with its own gmin and source stepping
                op, klu = [], []
                sp.replace(sp.with_name(f"{name}_klu.sp"))
                log.replace(log.with_name(f"{name}_klu.log"))
                continue
            break
        if p.returncode != 0 or bad:
            raise SimError(f"{name}: ngspice failed (exit {p.returncode}); see {log}: "
                           + "; ".join(bad[:3]))
        figs = {}
        for line in p.stdout.splitlines():
            m = FIGURE.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
        return figs
