"""A bench's ngspice runs counted by kind, and a deck run twice in one bench run once."""
import re

import spice

# The kind of a run from its deck name (benches/measure.py and benches/spur.py name them).
KINDS = (("ring_", "ring run (40 ns)"), ("isf_", "ISF kicks"), ("ringnoise_", "ring .noise"),
         ("pump_", "pump op/.noise"), ("lpf", "filter ac/.noise"), ("reg", "regulator op/ac/.noise"),
         ("pfd_reset", "detector reset"), ("pfd_limit", "detector limit"),
         ("tuning", "tuning curves"), ("spur_loop", "spur loop"))


def kind(name):
    for prefix, k in KINDS:
        if name.startswith(prefix):
            return k
    return re.sub(r"\d+$", "", name)


class CountedSim(spice.Sim):
    """spice.Sim that records each run's CPU seconds (ngspice and this process, from
    getrusage around the run) and answers a deck it has already run, the same name, text,
    levels and cells, from the first run's figures: a deck's figures hang on its text alone
    (one thread, fixed seeds), so the repeat is not run again."""

    def __init__(self, *a, csv=None, **k):
        super().__init__(*a, **k)
        self.done = {}
        self.log = []        # (name, kind, cpu_s, repeat answered from the first run)
        self.csv = csv       # written after every run, so a run that fails leaves its count

    def run(self, name, body, levels=("netlist/foyl_analog.spice",), netlist=None):
        key = (name, body, tuple(levels), netlist)
        if key in self.done:
            self.log.append((name, kind(name), 0.0, True))
            return dict(self.done[key])
        t0 = spice.cpu_seconds()
        try:
            figs = super().run(name, body, levels, netlist)
        except spice.SimError:
            self.log.append((name, kind(name), spice.cpu_seconds() - t0, False))
            if self.csv:
                self.write(self.csv)
            raise
        self.log.append((name, kind(name), spice.cpu_seconds() - t0, False))
        self.done[key] = dict(figs)
        if self.csv:
            self.write(self.csv)
        return figs

    def by_kind(self):
        """{kind: (runs, repeats answered, CPU seconds)} in the order first met."""
        out = {}
        for _, k, s, rep in self.log:
            n, r, c = out.get(k, (0, 0, 0.0))
            out[k] = (n + (not rep), r + rep, c + s)
        return out

    def write(self, path):
        """The runs, one a line (name, kind, cpu_s, repeat), as CSV."""
        lines = ["name,kind,cpu_s,repeat"]
        lines += [f"{n},{k},{s:.2f},{int(r)}" for n, k, s, r in self.log]
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
