"""Known-answer test of the ISF run's settling window (measure.ISF_T0) on a saved run."""
import json
from pathlib import Path

import numpy as np
import pytest

import measure
from spice import SimError

CASE = Path(__file__).parent / "cases" / "model" / "isf_unkicked_ss400.json"


def unkicked_reading(z, t_ring, kicks):
    """What the ISF arithmetic reads (rad) at kicks that were never made: the ring's own drift
    and cycle-to-cycle pattern as the kick's line and zeros see them."""
    _, dphi, _ = measure.isf_from_zeros(z, kicks, t_ring)
    return np.abs(dphi)


def settled_from(z, t_ring, t_from, t_late, margin=0.2e-3):
    """True when the unkicked reading at kicks from t_from + 4 cycles is no larger than from
    t_late on (within margin rad): waiting longer would buy nothing."""
    last = z[-1] - 5.6 * t_ring
    early = np.arange(t_from + 4 * t_ring, t_late, 1e-9)
    late = np.arange(t_late, last, 1e-9)
    if len(early) < 3 or len(late) < 3:
        raise ValueError("settled_from: too short a record for both sets of kicks")
    return bool(np.max(unkicked_reading(z, t_ring, early))
                <= np.max(unkicked_reading(z, t_ring, late)) + margin)


def case():
    d = json.loads(CASE.read_text())
    return np.array(d["zeros_s"]), d["t_ring_s"]


def test_the_ring_is_as_settled_at_30_ns_as_at_46():
    z, t_ring = case()
    assert z[0] < measure.ISF_T0 + t_ring      # the saved run holds every zero from the new t0
    assert settled_from(z, t_ring, measure.ISF_T0, 46e-9)


def test_the_reading_is_small_against_the_kicks():
    # run M's kicks at ss 400 read up to 9.9 mrad/fC, 5 mrad at 0.5 fC; unkicked, under 2 mrad
    z, t_ring = case()
    r = unkicked_reading(z, t_ring, np.arange(measure.ISF_T0 + 4 * t_ring, z[-1] - 5.6 * t_ring, 1e-9))
    assert np.max(r) < 2e-3


def test_a_settling_ring_is_refused():
    # the saved ring's zeros with a period still 0.5 % long at 30 ns, settling with 10 ns
    z, t_ring = case()
    per = np.diff(z)
    tt = z[1:]
    per = per * (1 + 5e-3 * np.exp(-(tt - z[0]) / 10e-9))
    zs = np.concatenate([[z[0]], z[0] + np.cumsum(per)])
    assert not settled_from(zs, t_ring, measure.ISF_T0, 46e-9)


def test_too_short_or_broken_records_raise():
    z, t_ring = case()
    with pytest.raises(ValueError):
        settled_from(z[:10], t_ring, measure.ISF_T0, 46e-9)
    with pytest.raises(SimError):
        measure.isf_from_zeros(z[:3], [z[2] + 0.1e-9], t_ring)
