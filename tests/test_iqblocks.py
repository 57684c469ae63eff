# ------------------------------------------------------------------------------
# test_iqblocks.py  Supply sensing and block currents
# ------------------------------------------------------------------------------
import pytest

from estro import iqblocks, tester

NETLIST = """
.subckt estro_div VDDA VSS TAP BYP_N1 PD_H
X0 VDDA BYP_N1 n11 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
X1 n11 n11 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6
X2 VDDA xhold_d1 xhold_d1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X3 VDDA PD_H pd_on VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X4 VDDA p11 sky130_fd_pr__cap_mim_m3_1 l=2.95 w=2.95
X5 n0 pd_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends estro_div
.subckt estro_hold VDDA VSS IN OUT
Xld1 d1 d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
Xop OUT d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1
+ l=4
.ends estro_hold
.subckt estro_divs VDDA VSS TAP
Xu12 n11 n11 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.6
Xhold VDDA VSS TAP hold estro_hold
.ends estro_divs
.subckt estro_bias VDDA VSS VDRAIN
Xp1 vp vp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
Xp6 cold_s vp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
Xnf VDDA vg VDRAIN VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2
.ends estro_bias
.subckt estro_ref VDDA VSS VDRAIN
xnat VDRAIN VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.5 l=0.9
.ends estro_ref
.subckt estro_lsdn VCORE VDDA VSS IN OUT
Xdn stack VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
.ends estro_lsdn
"""

TOP = """.subckt estro_top VDDA VCORE VSS
* blocks
xbias VDDA VSS VDRAIN estro_bias
xref  VDDA VSS VDRAIN estro_ref
xdiv  VDDA VSS TAP BYP_N1 PD_H estro_div
xlsok VCORE VDDA VSS VDDA VDDA_OK estro_lsdn
cw_tap TAP VSS 6f
.ends estro_top
"""


def device(instance, *path, model="pfet_g5v0d10v5"):
    return "@m." + ".".join(["xtop", instance, *path]) + f".msky130_fd_pr__{model}[id]"


# ------------------------------------------------------------------------------
# Sensed top level
# ------------------------------------------------------------------------------
def test_every_supply_pin_but_the_driver_gets_a_source():
    cells = iqblocks.subcircuits(NETLIST)
    top, instances, sources = iqblocks.sensed_top(TOP, cells)
    assert instances["xdiv"] == "estro_div"
    assert sources == [("vsense_xbias_vdda", "xbias", "VDDA"), ("vsense_xref_vdda", "xref", "VDDA"),
                       ("vsense_xref_vdrain", "xref", "VDRAIN"), ("vsense_xdiv_vdda", "xdiv", "VDDA"),
                       ("vsense_xlsok_vdda", "xlsok", "VDDA")]
    lines = top.splitlines()
    assert "xbias vdda_xbias VSS VDRAIN estro_bias" in lines
    assert "vsense_xref_vdrain VDRAIN vdrain_xref dc 0" in lines
    assert "xref vdda_xref VSS vdrain_xref estro_ref" in lines
    # the shifter's input stays on VDDA; only its supply pin is sensed
    assert "xlsok VCORE vdda_xlsok VSS VDDA VDDA_OK estro_lsdn" in lines
    assert "cw_tap TAP VSS 6f" in lines


def test_top_with_an_undefined_cell_fails():
    with pytest.raises(tester.TesterError):
        iqblocks.sensed_top(TOP.replace("estro_ref\n", "estro_refx\n"), iqblocks.subcircuits(NETLIST))


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
def test_groups_take_the_devices_that_join_vdda_to_their_nets():
    cells = iqblocks.subcircuits(NETLIST)
    probes = iqblocks.channel_probes(cells, {"xdiv": "estro_div", "xbias": "estro_bias"})
    assert probes["string"] == [device("xdiv", "x0"), device("xdiv", "x1", model="pfet_01v8_lvt")]
    assert probes["hold"] == [device("xdiv", "x2")]
    assert probes["cold"] == [device("xbias", "xp6")]


def test_groups_open_a_drawn_or_a_schematic_hold():
    cells = iqblocks.subcircuits(NETLIST)
    probes = iqblocks.channel_probes(cells, {"xdiv": "estro_divs", "xbias": "estro_bias"})
    assert probes["hold"] == [device("xdiv", "xhold", "xld1"), device("xdiv", "xhold", "xop")]
    assert probes["string"] == [device("xdiv", "xu12", model="pfet_01v8_lvt")]


def test_a_group_with_no_device_fails():
    cells = iqblocks.subcircuits(NETLIST.replace("Xp6 cold_s", "Xp6 other"))
    with pytest.raises(tester.TesterError):
        iqblocks.channel_probes(cells, {"xdiv": "estro_div", "xbias": "estro_bias"})


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
PINS = {("xdiv", "VDDA"): 0.32, ("xbias", "VDDA"): 0.33, ("xref", "VDDA"): 0.0, ("xref", "VDRAIN"): 0.21,
        ("xwells", "VDRAIN"): 0.01, ("xcomp", "VDDA"): 0.41, ("xlsbyp1", "VDDA"): 0.001, ("xlsok", "VDDA"): 0.0}
GROUPS = {"string": 0.25, "hold": 0.06, "cold": 0.01}


def test_blocks_split_the_pins_and_close_on_the_total():
    found = iqblocks.blocks(PINS, GROUPS, 1.061)
    assert found["divider_other"] == pytest.approx(0.01)
    assert found["reference"] == pytest.approx(0.22)
    assert found["bias"] == pytest.approx(0.10)
    assert found["comparator"] == pytest.approx(0.41)
    assert found["shifters"] == pytest.approx(0.001)
    assert found["unaccounted"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("pins", [PINS | {("xfoo", "VDDA"): 0.1},
                                  {key: value for key, value in PINS.items() if key[0] != "xcomp"}])
def test_blocks_refuse_an_unknown_or_missing_instance(pins):
    with pytest.raises(tester.TesterError):
        iqblocks.blocks(pins, GROUPS, 1.061)


def test_measures_must_all_be_numbers():
    log = "ivdda               =  -1.055877e-06 from=  5.000000e-03 to=  6.000000e-03\nstring_0 = failed\n"
    assert iqblocks.measured(log, ["ivdda"]) == {"ivdda": pytest.approx(-1.055877e-06)}
    with pytest.raises(tester.TesterError):
        iqblocks.measured(log, ["ivdda", "string_0"])
    with pytest.raises(tester.TesterError):
        iqblocks.measured(log, ["hold_0"])
