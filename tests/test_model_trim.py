"""Known-answer tests of the trim rule's guessed runs (model/trim.py Guessed) and the loop's guesses."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import foyl  # noqa: E402
import trim  # noqa: E402


def fake(lo, hi, guess):
    """Guessed on a divider that locks at codes lo..hi; its runs are counted, not simulated."""
    runs = []

    def run(code):
        runs.append(code)
        return lo <= code <= hi

    return trim.Guessed(run, guess), runs


@pytest.mark.parametrize("guess", [(2, 8), (0, 15), (5, 12), (None, None), (0, 0), (15, 15), (None, 9)])
def test_guessed_gives_the_rule_its_answers_for_every_contiguous_run(guess):
    for lo in range(16):
        for hi in range(lo, 16):
            want = trim.trim_pick(lambda c: lo <= c <= hi)
            tests, runs = fake(lo, hi, guess)
            assert trim.trim_pick(tests) == want, (lo, hi, guess)
            assert len(runs) == len(set(runs))                   # no code run twice
            if lo <= trim.MIDDLE <= hi:                          # the design case
                assert len(runs) <= len(want[1]) + 2 * trim.GUESS_RUNS


def test_the_loop_guesses_save_runs_at_their_own_ranges():
    # each CI point's guess is its range in CI run J: the same code in fewer runs than the rule's tests
    for (corner, rate), (lo, hi) in foyl.TRIM_GUESS.items():
        code, tested = trim.trim_pick(lambda c: lo <= c <= hi)
        tests, runs = fake(lo, hi, (lo, hi))
        assert trim.trim_pick(tests) == (code, tested)
        assert len(runs) < len(tested), (corner, rate, runs, tested)


def test_tt_400_takes_four_runs_for_seven_tests():
    tests, runs = fake(4, 12, (4, 12))
    code, tested = trim.trim_pick(tests)
    assert code == 8 and tested == [8, 3, 5, 4, 12, 14, 13]
    assert runs == [4, 12, 3, 13]                  # code 8, the first question, lies between


def test_the_first_question_at_a_guessed_end_is_that_run():
    tests, runs = fake(2, 8, (2, 8))
    code, tested = trim.trim_pick(tests)
    assert code == 5 and tested == [8, 3, 1, 2, 12, 10, 9]
    assert runs == [2, 8, 1, 9]


def test_a_failed_guessed_end_leaves_the_first_question_to_its_own_run():
    tests, runs = fake(5, 12, (4, 12))
    assert trim.trim_pick(tests) == trim.trim_pick(lambda c: 5 <= c <= 12)
    assert runs == [4, 8, 5, 12, 13]


def test_a_wrong_guess_costs_runs_not_the_answer():
    tests, runs = fake(5, 11, (2, 8))
    assert trim.trim_pick(tests)[0] == 8
    assert len(runs) > 4


def test_no_match_is_a_calibration_failure():
    tests, runs = fake(16, 16, (2, 8))         # nothing locks
    assert trim.trim_pick(tests)[0] is None
    assert sorted(runs) == list(range(16))


@pytest.mark.parametrize("guess", [(-1, 8), (2, 16), (9, 2), (2,), (2.5, 8)])
def test_a_broken_guess_is_refused(guess):
    with pytest.raises(ValueError):
        trim.Guessed(lambda c: True, guess)
