"""Foyl's committed plots, redrawn from the files that a finished run left in build/ (make plots)."""
import argparse
import re
import sys
import textwrap
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import waves  # noqa: E402


class Missing(RuntimeError):
    """A plot's input is not in the run's folders: the plot is not redrawn, and make plots fails."""


# The PNGs are small (480-770 px wide at 80-110 dpi): 10 pt is the least text that reads there
# (11 px at 80 dpi), and the captions, which name the run, 11 pt, wrapped to the figure's width.
MIN_PT = 10
CAPTION_PT = 11


def legible(fig):
    """Every text of a figure at MIN_PT or more, each axes' title and the figure's caption at
    CAPTION_PT, wrapped to the figure's width (about 0.55 em a character), then laid out again."""
    from matplotlib.text import Text
    width_pt = fig.get_figwidth() * 72
    for tx in fig.findobj(Text):
        if tx.get_text() and tx.get_fontsize() < MIN_PT:
            tx.set_fontsize(MIN_PT)
    caps = [ax.title for ax in fig.axes] + ([fig._suptitle] if getattr(fig, "_suptitle", None) is not None else [])
    for tx in caps:
        if not tx.get_text():
            continue
        tx.set_fontsize(CAPTION_PT)
        share = 1.0 if tx is getattr(fig, "_suptitle", None) else fig.axes[0].get_position().width
        chars = max(20, int(width_pt * share / (0.55 * CAPTION_PT)))
        tx.set_text("\n".join(textwrap.fill(line, chars) for line in tx.get_text().split("\n")))
    fig.tight_layout()


DRAWN = []      # the figures saved under legible_saves, for the known-answer tests


@contextmanager
def legible_saves():
    """Every figure saved inside is made legible first (the drawing functions are the benches' own,
    which make loop and make model use at their own sizes)."""
    from matplotlib.figure import Figure
    orig = Figure.savefig

    def save(self, *a, **k):
        legible(self)
        DRAWN.append(self)
        return orig(self, *a, **k)
    Figure.savefig = save
    try:
        yield
    finally:
        Figure.savefig = orig


def run_folder(spec, bench, corner, rate, needs):
    """The run folder of one bench at one corner and rate under a sign-off run's spec/ folder
    (signoff names it CORNER_rate_RATE.0): the one whose path below spec/BENCH names both, and
    which holds every file of needs. spec may be a list of such folders: all that have
    the bench are searched, and one folder must be found in all."""
    specs = [spec] if isinstance(spec, (str, Path)) else list(spec)
    bases = [Path(s) / bench for s in specs if (Path(s) / bench).is_dir()]
    if not bases:
        raise Missing(f"no {bench} bench under {', '.join(map(str, specs))}")
    found = []
    for base in bases:
        for d in sorted(p for p in base.rglob("*") if p.is_dir()):
            words = set(re.split(r"[^A-Za-z0-9]+", str(d.relative_to(base))))
            if corner in words and str(rate) in words and all((d / n).is_file() for n in needs):
                found.append(d)
    if len(found) != 1:
        raise Missing(f"{len(found)} run folders of {bench} at {corner} {rate} under "
                      f"{', '.join(map(str, bases))} holding {', '.join(needs)}, one needed")
    return found[0]


def figures(log):
    """The 'name = number' figures a bench printed in its run's log."""
    out = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = spice.FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def step_table(folder):
    """The loop bench's phase error per cycle (phase_error_per_cycle.csv): ref edge, the
    transistors' and the model's up - dn width, and the same as fb - ref edge times (s)."""
    a = np.loadtxt(folder / "phase_error_per_cycle.csv", delimiter=",", skiprows=1, ndmin=2)
    if a.shape[1] != 5 or len(a) < 3:
        raise Missing(f"{folder}/phase_error_per_cycle.csv: not five columns over three cycles")
    return a


def lock_transient(folder, run, out):
    """The whole transistor run at tt 400: vctrl, vreg and the phase error per cycle."""
    import foyl
    a = step_table(folder)
    w = waves.read_wrdata(folder / "loop.dat", foyl.NAMES)
    foyl.plot_lock(w, {"pe": a[:, 1], "ref_edges": a[:, 0]}, out, "tt", 400, a[:, 2], run=run)


def model_step(folders, out, run):
    """The model's phase error per cycle (with the detector's pulse limit) against the
    transistors' after the 1 ns step, one panel a point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, len(folders), figsize=(4 * len(folders), 3.4), squeeze=False)
    for a_x, (label, folder) in zip(ax[0], folders):
        a = step_table(folder)
        k = np.arange(len(a))
        a_x.plot(k, a[:, 1] * 1e12, "o-", ms=3, label="transistors")
        a_x.plot(k, a[:, 2] * 1e12, "s--", ms=3, label="model (model/loop.py)")
        a_x.set_title(label, fontsize=9)
        a_x.set_xlabel("reference cycle after the step")
        a_x.grid(True, alpha=0.3)
    ax[0][0].set_ylabel("up - dn width (ps)")
    ax[0][0].legend(fontsize=7)
    fig.suptitle(f"1 ns step: model with the pulse limit against transistors ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def spur_plot(folder, out, run):
    """The spur bench at tt 400, judged again from its run's waveforms and its printed gain."""
    import spur
    figs = figures(folder / "command.log")
    if "kvco_i_mhz_per_v" not in figs or "ref_spur_dbc" not in figs:
        raise Missing(f"{folder}/command.log: no kvco_i_mhz_per_v or ref_spur_dbc")
    w = waves.read_wrdata(folder / "spur_loop.dat", ["ref", "fb", "vctrl", "pe"])
    vdd = float(spice.corners()["tt"]["vdd"])
    res, ref_e, fb_e, window = spur.judge(w, vdd, figs["kvco_i_mhz_per_v"] * 1e6)
    if abs(res["ref_spur_dbc"] - figs["ref_spur_dbc"]) > 0.05:
        raise Missing(f"{folder}: the spur judged again ({res['ref_spur_dbc']:.2f} dBc) is not "
                      f"the run's ({figs['ref_spur_dbc']:.2f})")
    spur.draw(w, ref_e, fb_e, window, res, "tt", 400, out, run=run)


def noise_plot(folder, out, corner, run):
    """The model bench's phase noise by source (noise_by_source.npz)."""
    import noise
    z = np.load(folder / "noise_by_source.npz")
    names = [str(n) for n in z["names"]]
    parts = dict(zip(names, z["parts"]))
    rows = dict(zip(names + ["total"], z["rows"]))
    noise.plot(z["f"], parts, rows, out, corner, 400, run=run)


def read_tuning(path):
    """The model bench's tuning curves (tuning_curves.npz in its run folder): vctrl (V, [n]),
    f_mhz ([8, n], band by point) and run, a string note; any other shape stops the plot."""
    if not Path(path).is_file():
        raise Missing(f"{path}: not there")
    z = np.load(path, allow_pickle=False)
    for k in ("vctrl", "f_mhz", "run"):
        if k not in z.files:
            raise Missing(f"{path}: no array {k}")
    v, f, run = np.asarray(z["vctrl"], float), np.asarray(z["f_mhz"], float), z["run"]
    if v.ndim != 1 or len(v) < 2 or f.shape != (8, len(v)):
        raise Missing(f"{path}: vctrl {v.shape} and f_mhz {f.shape}, not [n] and [8, n]")
    if run.dtype.kind not in "US" or run.ndim != 0 or not str(run).strip():
        raise Missing(f"{path}: run is not a string note")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise Missing(f"{path}: f_mhz holds a value that is not a frequency")
    return {"vctrl": v, "f_mhz": f, "run": str(run)}


def tuning_plot(folder, out, corner, run):
    """The ring's tuning curves that the model bench measured at the corner, 400 MHz (make model,
    which runs them with its plots; the sign-off run does not)."""
    import measure
    tc = read_tuning(Path(folder) / "tuning_curves.npz")
    measure.plot_tuning(tc, out, corner, run=f"{run}; {tc['run']}")


def cal_plot(trace, out, run):
    """The cal bench's start-up trace (tb/plot_startup.py), which make plots runs on its own tree."""
    sys.path.insert(0, str(ROOT / "tb"))
    import plot_startup
    if not Path(trace).is_file():
        raise Missing(f"{trace}: not there (the cal bench's trace run failed?)")
    if plot_startup.main(str(trace), str(out), f"cal bench start-up, rate_400 ({run})") != 0:
        raise Missing(f"{trace}: too short to plot")


def run_name(folder, default):
    """The run named in a folder by make loop or make model (run.txt), else default."""
    f = Path(folder) / "run.txt"
    return f.read_text().strip() if f.is_file() else default


def loop_tt_400(spec, a):
    """The whole transistor run at tt 400 and its name: the sign-off run's loop bench, else the
    folder that make loop (CORNER=tt RATE=400) leaves, named by its run.txt."""
    need = ["loop.dat", "phase_error_per_cycle.csv"]
    try:
        return run_folder(spec, "loop", "tt", 400, need), f"loop bench, {a.run}"
    except Missing as e:
        d = Path(a.loop)
        if not all((d / n).is_file() for n in need + ["run.txt"]):
            raise Missing(f"{e}; and {d} holds no finished make loop run") from None
        return d, run_name(d, "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", required=True, help="the sign-off run, as the captions name it")
    ap.add_argument("--spec", action="append", default=None,
                    help="the spec/ folder of a finished signoff run of signoff/foyl.toml, or of "
                    "signoff sim runs (repeat it); default build/signoff/foyl/spec")
    ap.add_argument("--cal-trace", default="",
                    help="the cal bench's start-up trace (build/cal/trace_rate_400.csv), if drawn here")
    ap.add_argument("--cal-run", default="", help="the cal trace's run, as its caption names it")
    ap.add_argument("--loop", default="build/loop/tt_400",
                    help="the folder of make loop (tt 400), if the sign-off run has no loop bench")
    ap.add_argument("--tuning", default="build/model/ss_400",
                    help="the folder of make model (ss 400), whose tuning curves the plot draws")
    ap.add_argument("--to", default="docs/plots")
    a = ap.parse_args(argv)
    if not a.run.strip():
        print("make plots: name the run the plots come from (RUN='...')")
        return 1
    to = Path(a.to)
    to.mkdir(parents=True, exist_ok=True)
    spec = [Path(x) for x in (a.spec or ["build/signoff/foyl/spec"])]
    jobs = {
        "lock_transient_tt_400.png": lambda p: lock_transient(*loop_tt_400(spec, a), p),
        "model_step_pulse_limit.png": lambda p: model_step(
            [(f"{c} 400 MHz ({'whole run' if c == 'tt' else 'ten transistor cycles'})",
              run_folder(spec, "loop", c, 400, ["phase_error_per_cycle.csv"]))
             for c in ("tt", "ff")], p, a.run),
        "spur_tt_400.png": lambda p: spur_plot(
            run_folder(spec, "spur", "tt", 400, ["spur_loop.dat", "command.log"]), p,
            f"spur bench, {a.run}"),
        "phase_noise_by_source.png": lambda p: noise_plot(
            run_folder(spec, "model", "ss", 400, ["noise_by_source.npz"]), p, "ss",
            f"model bench, {a.run}"),
        "tuning_curves.png": lambda p: tuning_plot(
            a.tuning, p, "ss", run_name(a.tuning, "make model CORNER=ss RATE=400")),
    }
    if a.cal_trace:
        jobs["cal_startup_tt_400.png"] = lambda p: cal_plot(a.cal_trace, p, a.cal_run or a.run)
    missed = []
    for name, job in jobs.items():
        try:
            with legible_saves():
                job(to / name)
            print(f"redrawn {to / name}")
        except (Missing, OSError, ValueError, KeyError) as e:
            missed.append(name)
            print(f"not redrawn {name}: {e}")
    if missed:
        print(f"make plots: {len(missed)} plot(s) not redrawn: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
