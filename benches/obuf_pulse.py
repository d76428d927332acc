#!/usr/bin/env python3
"""The obuf bench's least output pulse."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

T_FROM = 100e-9      # after the first switch settles
PERIOD = 2.5e-9      # the PLL clock's period (400 MHz)


def least_pulse_pct(t, outs, level, t_from=T_FROM, period=PERIOD):
    """Least high or low time over all outputs after t_from, as % of the period."""
    least = float("inf")
    for v in outs:
        r = waves.crossings(t, v, level, True)
        f = waves.crossings(t, v, level, False)
        e = np.sort(np.concatenate([r, f]))
        e = e[e > t_from]
        if len(e) < 3:
            raise ValueError("an output has fewer than three edges after the first switch")
        least = min(least, float(np.min(np.diff(e))))
    return 100.0 * least / period


def main():
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = waves.read_wrdata(d / "obuf_out.dat", ["outp", "outd"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"obuf_min_pulse_pct = {least_pulse_pct(w['time'], [w['outp'], w['outd']], vdd / 2):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
