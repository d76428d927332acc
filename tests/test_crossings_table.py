"""Known answers for the crossings' table reader (benches/crossings.py): signoff sim's row lines."""
import crossings

LOG = """psdiv ss_cold temp=-40.0: ratio_s0=8
row ilfd_lock_below, met on the schematic: 16.25 % (at least 12) at ss_cold rate=400.0 temp=-40.0
row tap_ratio, missed on the schematic: 0 (at least 1.99, at most 2.01) at ss_cold temp=-40.0
Not a sign-off."""


def test_read_log():
    rows = crossings.read_log(LOG)
    assert rows == {"ilfd_lock_below": ("met on the schematic", "16.25 %", "at least 12"),
                    "tap_ratio": ("missed on the schematic", "0", "at least 1.99, at most 2.01")}


def test_cell_marks_a_miss():
    assert crossings.cell("met on the schematic", "16.25 %") == "16.25 %"
    assert crossings.cell("missed on the schematic", "0") == "**0 MISSED**"
