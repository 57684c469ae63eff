# ------------------------------------------------------------------------------
# test_glitch.py  Dip bisection, dip runs and their files
# ------------------------------------------------------------------------------
import math

import pytest

from estro import glitch, spice, tester, wholedeck

VCORE = 1.8
SHORTEST, LONGEST, STEPS = 100e-9, 1e-3, 8
RATIO = (LONGEST / SHORTEST) ** (1 / 2 ** STEPS)   # bracket left after STEPS halvings on a log scale


class Part:
    """A part that resets on every dip longer than limit, counting the dips tried."""

    def __init__(self, limit):
        self.limit, self.tried = limit, []

    def resets(self, duration):
        self.tried.append(duration)
        return duration > self.limit


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("limit", [0.15e-6, 2.2e-6, 3.7e-6, 120e-6, 0.9e-3])
def test_bisection_brackets_the_limit_to_its_last_step(limit):
    part = Part(limit)
    passed, failed = glitch.bisect(part.resets, SHORTEST, LONGEST, STEPS)
    assert passed <= limit < failed
    assert failed / passed == pytest.approx(RATIO, rel=1e-9)
    assert passed in part.tried
    assert failed in part.tried or failed == LONGEST


def test_bisection_runs_the_shortest_then_its_steps():
    part = Part(2.2e-6)
    glitch.bisect(part.resets, SHORTEST, LONGEST, STEPS)
    assert part.tried[0] == SHORTEST
    assert part.tried[1] == pytest.approx(math.sqrt(SHORTEST * LONGEST))
    assert len(part.tried) == 1 + STEPS


def test_bisection_steps_on_a_log_scale():
    # 0.1 us (high), 10 us (reset), 1 us (high), 3.16 us (reset)
    part = Part(2.0e-6)
    glitch.bisect(part.resets, SHORTEST, LONGEST, STEPS)
    assert [round(duration * 1e8) for duration in part.tried[:4]] == [10, 1000, 100, 316]


def test_shortest_dip_that_resets_filters_nothing():
    part = Part(0.05e-6)
    assert glitch.bisect(part.resets, SHORTEST, LONGEST, STEPS) == (None, SHORTEST)
    assert part.tried == [SHORTEST]


def test_longest_is_tried_only_when_no_step_reset():
    part = Part(LONGEST / RATIO ** 0.5)
    passed, failed = glitch.bisect(part.resets, SHORTEST, LONGEST, STEPS)
    assert failed == LONGEST
    assert passed == pytest.approx(LONGEST / RATIO)
    assert part.tried[-1] == LONGEST
    assert len(part.tried) == 2 + STEPS


def test_a_part_that_never_resets_fails():
    with pytest.raises(tester.TesterError):
        glitch.bisect(Part(1.0).resets, SHORTEST, LONGEST, STEPS)


# ------------------------------------------------------------------------------
# One dip run
# ------------------------------------------------------------------------------
def dip(fall=None, bottom=2.0, start=2e-6, duration=3e-6, end=15e-6, points=1501):
    """VDDA from 3.3 V to bottom and back; RESETN falls at fall, and the run halts just after it."""
    times = [end * index / (points - 1) for index in range(points)]
    vdda = [bottom if start <= time <= start + duration else 3.3 for time in times]
    resetn = [0.0 if fall is not None and time >= fall else VCORE for time in times]
    if fall is not None:
        cut = next(index for index, time in enumerate(times) if time >= fall) + 1
        times, vdda, resetn = times[:cut], vdda[:cut], resetn[:cut]
    return times, vdda, resetn


def test_dip_that_resets_gives_its_fall():
    fall = glitch.read_dip(*dip(fall=4.5e-6), 2e-6, 15e-6, 2.0, VCORE / 2)
    assert fall == pytest.approx(4.5e-6, abs=1e-8)


def test_dip_that_stays_high_reads_none():
    assert glitch.read_dip(*dip(), 2e-6, 15e-6, 2.0, VCORE / 2) is None


def test_run_cut_short_without_a_fall_fails():
    times, vdda, resetn = dip()
    with pytest.raises(tester.TesterError):
        glitch.read_dip(times[:900], vdda[:900], resetn[:900], 2e-6, 15e-6, 2.0, VCORE / 2)


def test_dip_that_missed_its_bottom_fails():
    with pytest.raises(tester.TesterError):
        glitch.read_dip(*dip(bottom=2.5), 2e-6, 15e-6, 2.0, VCORE / 2)


def test_resetn_low_before_the_dip_fails():
    times, vdda, _ = dip()
    with pytest.raises(tester.TesterError):
        glitch.read_dip(times, vdda, [0.0] * len(times), 2e-6, 15e-6, 2.0, VCORE / 2)


def test_nan_in_the_wave_fails():
    times, vdda, resetn = dip()
    resetn[700] = math.nan
    with pytest.raises(tester.TesterError):
        glitch.read_dip(times, vdda, resetn, 2e-6, 15e-6, 2.0, VCORE / 2)


# ------------------------------------------------------------------------------
# Wave and operating point files
# ------------------------------------------------------------------------------
def wave_text(rows=3):
    columns = len(wholedeck.SIGNALS)
    return "\n".join(" ".join(f"{1e-6 * row:g} {value:g}" for value in range(columns)) for row in range(rows)) + "\n"


def test_wave_file_is_read_by_signal(tmp_path):
    (tmp_path / "wave.txt").write_text(wave_text())
    waves = wholedeck.read_waves(tmp_path / "wave.txt")
    assert waves.times == [0.0, 1e-6, 2e-6]
    assert waves.resetn == [1.0, 1.0, 1.0]
    assert waves.vref == [4.0, 4.0, 4.0]


@pytest.mark.parametrize("text", ["", "0 3.3 0 1.8\n", wave_text().replace("1e-06 0", "1e-06 zero")])
def test_missing_short_or_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text:
        path.write_text(text)
    with pytest.raises((tester.TesterError, spice.SimulationError)):
        wholedeck.read_waves(path)


def test_operating_point_keeps_nodes_only():
    text = "vdda = 3.3\nxtop.tap = 0.6\nxtop.vref = 0.48\nxtop.dec_h = 3.3\nvvdda#branch = -1e-6\n"
    assert wholedeck.read_nodes(text) == {"vdda": 3.3, "xtop.tap": 0.6, "xtop.vref": 0.48, "xtop.dec_h": 3.3}


@pytest.mark.parametrize("text", ["", "vdda = 3.3\nxtop.vref = 0.48\nxtop.dec_h = 3.3\n",
                                  "vdda = 3.3\nxtop.tap = 0.6\nxtop.vref = 0.48\nxtop.dec_h = nan\n",
                                  "vdda = 3.3\nxtop.tap = 0.6 V\nxtop.vref = 0.48\nxtop.dec_h = 3.3\n"])
def test_incomplete_or_garbled_operating_point_fails(text):
    with pytest.raises(tester.TesterError):
        wholedeck.read_nodes(text)
