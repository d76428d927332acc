"""One ngspice process for the many runs of a bench: a circuit sourced once, each run's sources altered."""
import os
import re
import subprocess
from pathlib import Path

import slots
import spice

MARK = "@@foyl-session-run-done@@"
PROMPT = re.compile(r"^ngspice \d+ -> ")
# An independent voltage source with a plain value: the only line a run may change in place. Its
# value is set by `alter`, which parses the number as the netlist does (a source altered to
# 0.974526 V and one written so give the same operating point to the last bit).
PLAIN_V = re.compile(r"^(v\w*)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$",
                     re.I)


class SessionError(spice.SimError):
    """A run in the session printed an error or the process ended: it is made again as a deck.
    cpu: the process's CPU seconds in that run."""
    cpu = 0.0


def split_deck(body):
    """(circuit lines, control lines) of a deck body: the lines outside .control ... .endc, and
    those inside it but for `quit` (a session's run ends with its last command)."""
    circ, ctl, inside = [], [], False
    for line in body.strip().splitlines():
        low = line.strip().lower()
        if low == ".control":
            inside = True
        elif low == ".endc":
            inside = False
        elif inside:
            if low != "quit":
                ctl.append(line)
        else:
            circ.append(line)
    return circ, ctl


def alters(old, new):
    """The `alter` commands that make circuit `old` into `new` (lists of lines), or None where
    they differ in anything but the value of a plain voltage source (name and nodes kept)."""
    if old is None or len(old) != len(new):
        return None
    out = []
    for a, b in zip(old, new):
        if a == b:
            continue
        ma, mb = PLAIN_V.match(a.strip()), PLAIN_V.match(b.strip())
        if not (ma and mb and ma.group(1, 2, 3) == mb.group(1, 2, 3)):
            return None
        out.append(f"alter {mb.group(1).lower()} dc = {mb.group(4)}")
    return out


def bad_lines(text):
    """Lines of a session's output that void a run: Sim.run's rule (an 'error' that is not 'no
    error'), a command ngspice did not know, and a transient stopped at its first time point
    (which a deck of its own repeats with the operating point by source stepping, spice.Sim.run);
    the echoed commands are not read."""
    bad = []
    for line in text.splitlines():
        if PROMPT.match(line):
            continue
        low = line.lower()
        if ((re.search(r"\berror\b", low) and "no error" not in low) or "no such command" in low
                or spice.op_stepping_failed(low)):
            bad.append(line)
    return bad


def figures(text):
    """The 'name = number' lines of a run's output, as Sim.run reads them."""
    figs = {}
    for line in text.splitlines():
        m = spice.FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


class Session:
    """An ngspice process in pipe mode, in a Sim's folder with Sim.run's environment. run() takes
    what Sim.run takes: a deck whose circuit is the one sourced last, but for plain voltage
    sources, is run on it after `alter`s; any other circuit is sourced in place of it (the
    mismatch is drawn again from the header's seed, device by device, as in a fresh process)."""

    def __init__(self, sim, tag="s"):
        self.sim, self.tag, self.proc, self.circuit, self.sources = sim, tag, None, None, 0

    def _start(self):
        env = spice.ngspice_env(self.sim.dir / "spiceinit")
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.sim.dir, env=env, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.circuit = None

    def cpu(self):
        """CPU seconds the process has used so far (0 before it starts)."""
        if self.proc is None:
            return 0.0
        try:
            f = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return 0.0
        return (int(f[11]) + int(f[12])) / os.sysconf("SC_CLK_TCK")

    def _do(self, lines):
        """Send lines and wait until ngspice has answered them all; returns what it printed.
        Each call holds one of make test's slots while ngspice works on it (benches/slots.py),
        none while the session waits between runs, so a session kept for later holds none."""
        if self.proc is None or self.proc.poll() is not None:
            raise SessionError("the session's ngspice is not running")
        with slots.slot(None if getattr(self.sim, "pooled", True) else 0):
            try:
                self.proc.stdin.write("\n".join(lines) + f"\necho {MARK}\n")
                self.proc.stdin.flush()
            except OSError as e:
                raise SessionError(f"the session's ngspice took no input ({e})") from e
            out = []
            for line in self.proc.stdout:
                if line.strip() == MARK:
                    return "".join(out)
                out.append(line)
        raise SessionError("the session's ngspice ended: " + "".join(out[-3:]).strip())

    def run(self, name, body, levels, netlist):
        """One run; returns (figures, CPU seconds of the process in it). SessionError where it
        printed an error or the process ended: the session is then closed."""
        inc = [f".include {self.sim.header}", f".include {netlist or self.sim.netlist}"]
        inc += [f".include {spice.ROOT / lv}" for lv in levels] + spice.solver(body)
        circ, ctl = split_deck(body)
        circ = inc + circ
        # the deck this run is, for reading and for running alone
        (self.sim.dir / f"{name}.sp").write_text(f"* Foyl {name}\n" + "\n".join(inc) + "\n"
                                                 + body.strip() + "\n.end\n")
        if self.proc is None:
            self._start()
        c0 = self.cpu()
        try:
            head = alters(self.circuit, circ)
            if head is None:
                self.sources += 1
                # each session its own file: two sessions in one folder never source each other's
                src = self.sim.dir / f"session_{self.tag}_{self.sources}.sp"
                src.write_text(f"* Foyl session circuit for {name}\n" + "\n".join(circ) + "\n.end\n")
                head = (["destroy all", "remcirc"] if self.circuit is not None else []) + [f"source {src}"]
                self.circuit = None
            text = self._do(head + ["delete all"] + ctl + ["destroy all"])
            self.circuit = circ
            (self.sim.dir / f"{name}.log").write_text(text)
            self.sim.runs += 1
            bad = bad_lines(text)
            if bad:
                raise SessionError(f"{name}: ngspice printed an error in the session; see "
                                   f"{self.sim.dir / name}.log: " + "; ".join(bad[:3]))
            return figures(text), self.cpu() - c0
        except SessionError as e:
            e.cpu = self.cpu() - c0
            self.close()
            raise

    def close(self):
        """Quit and wait for the process (its CPU time then counts among the children's)."""
        if self.proc is None:
            return
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.stdin.close()
        except OSError:
            pass
        try:
            self.proc.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.proc.kill()
            self.proc.wait()
        self.proc, self.circuit = None, None
