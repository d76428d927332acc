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


def test_broken_and_missing_logs_are_shown_not_dropped(tmp_path):
    # a bench that crashed (no row line), one crossing's log missing, and an odd row line
    (tmp_path / "ring.ss_cold.log").write_text("ngspice: error: could not find a valid modelname\n")
    (tmp_path / "tap.ss_cold.log").write_text("row tap_ratio, could not be judged\n")
    (tmp_path / "tap.ss_cold.time").write_text("Command exited with non-zero status 1\ncpu_s = 90.00 6.00\n")
    text = crossings.table(tmp_path)
    assert "| ring | (no row printed) | | bench failed | not run | not run | not run | not run |" in text
    assert "- ring at ss_cold: no row printed; its log ends: `ngspice: error" in text
    assert "| tap | tap_ratio |  | **-** (could not be judged) | not run |" in text
    assert "(no run.txt)" in text
    assert "1.6 CPU-minutes in all; by bench and crossing: tap ss_cold 1.6." in text
    # a block with no log at any crossing was not in the run (CROSS_BENCHES): no row for it
    assert "| psdiv |" not in text
