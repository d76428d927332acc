"""Runs a bench's .control block on a test deck and reads the figures it prints."""
import re
import subprocess


def deck_figures(tmp_path, name, text):
    """{figure: value} of the 'name = number' lines that ngspice printed for this deck; the run
    must exit 0 and print no nan."""
    sp = tmp_path / f"{name}.sp"
    sp.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=tmp_path, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-3000:]
    assert "nan" not in out.lower()
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", out, re.M)}
