# ------------------------------------------------------------------------------
# test_lvlsettle.py  LVL pin sources and settling times
# ------------------------------------------------------------------------------
import pytest

from estro import lvlsettle, tester, wholedeck

VCORE = 1.8
CHANGE = 20e-6


class Run:
    """Waves of a run whose RESETN and DEC_L step from start to the other rail at moment."""

    def __init__(self, moment, start, end=60e-6, points=601):
        self.times = [end * index / (points - 1) for index in range(points)]
        other = VCORE - start
        self.resetn = [start if time < moment else other for time in self.times]
        self.dec_l = list(self.resetn)


def test_lvl_sources_step_each_bit_with_its_edge():
    lines = wholedeck.lvl_sources([(0, 2), (CHANGE, 1)])
    edge = f"{CHANGE:.12g}", f"{CHANGE + wholedeck.EDGE:.12g}"
    assert lines[0] == f"vlvl0 lvl0_src 0 pwl(0 {{vdd*0}} {edge[0]} {{vdd*0}} {edge[1]} {{vdd*1}})"
    assert lines[1] == f"vlvl1 lvl1_src 0 pwl(0 {{vdd*1}} {edge[0]} {{vdd*1}} {edge[1]} {{vdd*0}})"
    assert lines[2].startswith("vlvl2 lvl2_src 0 pwl(0 {vdd*0} ")
    assert "{vdd*1}" not in lines[2]


def test_fall_is_timed_from_the_edge():
    run = Run(CHANGE + 3e-6, VCORE)
    assert lvlsettle.changed(run, CHANGE, VCORE / 2, False) == pytest.approx(3e-6, abs=0.1e-6)


def test_rise_is_timed_on_the_signal_asked_for():
    run = Run(CHANGE + 2.5e-6, 0.0)
    run.dec_l = Run(CHANGE + 1.5e-6, 0.0).dec_l
    assert lvlsettle.changed(run, CHANGE, VCORE / 2, True) == pytest.approx(2.5e-6, abs=0.1e-6)
    assert lvlsettle.changed(run, CHANGE, VCORE / 2, True, "dec_l") == pytest.approx(1.5e-6, abs=0.1e-6)


@pytest.mark.parametrize("moment, rising", [(10e-6, False), (None, False), (10e-6, True)])
def test_change_before_the_edge_or_never_fails(moment, rising):
    start = 0.0 if rising else VCORE
    run = Run(moment if moment is not None else 1.0, start)
    with pytest.raises(tester.TesterError):
        lvlsettle.changed(run, CHANGE, VCORE / 2, rising)


def test_run_halted_before_the_edge_fails():
    run = Run(CHANGE + 3e-6, VCORE, end=15e-6)
    with pytest.raises(tester.TesterError):
        lvlsettle.changed(run, CHANGE, VCORE / 2, False)


def test_lowest_covers_its_window_only():
    run = Run(CHANGE + 3e-6, VCORE)
    assert lvlsettle.lowest(run, 0, CHANGE, run.resetn) == VCORE
    assert lvlsettle.lowest(run, CHANGE, 40e-6, run.resetn) == 0.0
    with pytest.raises(tester.TesterError):
        lvlsettle.lowest(run, CHANGE, 80e-6, run.resetn)
