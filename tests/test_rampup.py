# ------------------------------------------------------------------------------
# test_rampup.py  Power-up ramp readings
# ------------------------------------------------------------------------------
import pytest

from estro import rampup, tester, wholedeck

VCORE = 1.8


class Run:
    """A ramp of VDDA from zero at slew V/s, with RESETN and DEC_L rising at moment."""

    def __init__(self, moment, slew=1.1e3, end=3e-3, points=3001, start=0.0):
        self.times = [end * index / (points - 1) for index in range(points)]
        self.vdda = [slew * time for time in self.times]
        self.resetn = [start if time < moment else VCORE for time in self.times]
        self.dec_l = list(self.resetn)


def test_release_is_read_on_vdda_at_the_first_rise():
    run = Run(2.4e-3)
    rise = rampup.first_rise(run, VCORE / 2)
    assert rise == pytest.approx(2.4e-3, abs=1e-6)
    release, state = tester.read_trip(run.times, run.vdda, run.resetn, VCORE / 2, falling=False)
    assert (release, state) == (pytest.approx(2.64, abs=2e-3), "crossed")


def test_no_rise_is_none():
    assert rampup.first_rise(Run(1.0), VCORE / 2) is None


@pytest.mark.parametrize("signal", ["resetn", "dec_l"])
def test_a_signal_high_at_zero_fails(signal):
    with pytest.raises(tester.TesterError):
        rampup.first_rise(Run(1.0, start=VCORE), VCORE / 2, signal)


def test_low_seeds_leave_the_decision_alone():
    seeds = rampup.low_seeds(2.5608, cold=True)
    assert seeds["xtop.bias_ok"] == pytest.approx(2.5608)
    assert seeds["xtop.tap"] == pytest.approx(2.5608 * 2 / 11, rel=1e-5)
    assert not any(node.startswith("xtop.xcomp") or node == "xtop.dec_h" for node in seeds)


def test_an_empty_seed_set_writes_no_nodeset():
    class Bench:
        fixture = "vlvl0 lvl0_src 0 dc 0\nxtop vdda"
        header_text = "* header"
        temp = -40.0
        netlist = "cells.spice"
        cosim = "* cosim"
        vcore = VCORE

    text = wholedeck.deck(Bench(), "ramp", [(0, 0), (3e-3, 3.3)], [(0, 1)], [], [], seeds={})
    assert ".nodeset" not in text
    assert "vtest test_src 0 dc 1.8" in text
    text = wholedeck.deck(Bench(), "band", [(0, 0), (3e-3, 3.3)], [(0, 1)], [], [], seeds={}, test=False)
    assert "vtest test_src 0 dc 0" in text
