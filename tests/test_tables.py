# ------------------------------------------------------------------------------
# test_tables.py  Datasheet tables from a run folder
# ------------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "doc/tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

HYST_ABOUT = "Rising minus falling trip at the 2.64 V level"


def make_run(folder, values, verdict="OPEN", not_run=(), status="met on the schematic"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "not_run": list(not_run)}))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     + "".join(f"{row},{where},{value},mV,schematic\n" for row, where, value in values))
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   + "|---" * 8 + "|\n"
                                   + f"| {HYST_ABOUT} | at least 30, at most 90 | 37.3 | mV | ss_cold | 37.3 | 59.3 | {status} |\n")
    return folder


def test_results_table_takes_each_corner_apart(tmp_path):
    run = make_run(tmp_path, [("hysteresis", "tt", 49.1), ("hysteresis", "ss_cold", 37.3),
                              ("hysteresis", "ff_hot", 59.3), ("hysteresis", "ff_hot", 58.0)])
    corners, rows = tables.load_rows()
    text = tables.results_table(corners, rows, tables.load_values(run), tables.load_statuses(run, rows))
    line = next(line for line in text.splitlines() if line.startswith("hysteresis"))
    assert line.split()[5:] == ["49.1", "37.3", "58", "to", "59.3", "met"]


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_spread_is_least_to_greatest_in_either_order(order):
    assert tables.spread(list(order)) == "1 to 2"


def test_ss_cold_values_are_not_read_as_another_corner(tmp_path):
    run = make_run(tmp_path, [("hysteresis", "ss_cold temp=-40", 37.3), ("hysteresis", "ss", 99.0)])
    corners, rows = tables.load_rows()
    text = tables.results_table(corners, rows, tables.load_values(run), {})
    line = next(line for line in text.splitlines() if line.startswith("hysteresis"))
    assert "37.3" in line and "99" not in line


def test_partial_run_fails(tmp_path):
    run = make_run(tmp_path, [("hysteresis", "tt", 49.1)], verdict="PARTIAL", not_run=["drc"])
    with pytest.raises(tables.TableError):
        tables.load_report(run)


def test_garbled_or_missing_values_fail(tmp_path):
    run = make_run(tmp_path / "a", [("hysteresis", "tt", "4x9")])
    with pytest.raises(tables.TableError):
        tables.load_values(run)
    with pytest.raises(tables.TableError):
        tables.load_values(tmp_path / "none")


def test_unknown_row_in_the_table_fails(tmp_path):
    run = make_run(tmp_path, [("hysteresis", "tt", 49.1)])
    (run / "spec" / "table.md").write_text((run / "spec" / "table.md").read_text().replace(HYST_ABOUT, "no such row"))
    with pytest.raises(tables.TableError):
        tables.load_statuses(run, tables.load_rows()[1])


def test_trip_table_needs_every_level(tmp_path):
    found = {"trim_code": [9.0], **{f"trip_lvl{lvl}_v": [level] for lvl, level in tables.LEVELS.items()}}
    text = tables.trip_table([("tt", 27.0, found, "tt_temp_27")], ["tt"])
    assert "2.6400 (+0.00)" in text
    del found["trip_lvl3_v"]
    with pytest.raises(tables.TableError):
        tables.trip_table([("tt", 27.0, found, "tt_temp_27")], ["tt"])


def test_rampup_table_needs_every_ramp():
    found = {"rise_slow_v": [2.6368], "band_vdda_v": [2.6218], "band_decl_v": [0.0],
             **{f"rise_{ramp}ms_v": [2.7] for ramp in tables.RAMPS}}
    text = tables.rampup_table([("ss_cold", -40.0, found, "ss_cold")], ["tt", "ss_cold"])
    assert "2.6368" in text and "1.5 ms (V)" in text
    del found["rise_10ms_v"]
    with pytest.raises(tables.TableError):
        tables.rampup_table([("ss_cold", -40.0, found, "ss_cold")], ["tt", "ss_cold"])


# ------------------------------------------------------------------------------
# Review records
# ------------------------------------------------------------------------------
SPAN_LINE = ("ref_span {corner} temp=27.0: vref0_mv=436.22, vref8_mv=481.03, vref15_mv=520.21, "
             "span_down_pct=-9.3154, span_up_pct=8.1447, step_down_mv=5.6013, step_up_mv=5.597\n")


def test_span_table_reads_each_corner(tmp_path):
    (tmp_path / "ref_span.txt").write_text(SPAN_LINE.format(corner="ff_hot") + SPAN_LINE.format(corner="tt"))
    text = tables.span_table(tmp_path, ["tt", "ff_hot"])
    rows = [line.split() for line in text.splitlines() if line.startswith(("tt", "ff_hot"))]
    assert rows[0] == ["tt", "436.2", "481.0", "520.2", "-9.32", "+8.14", "5.60", "5.60"]
    assert rows[1][0] == "ff_hot"


def test_span_table_refuses_a_missing_corner_or_figure(tmp_path):
    (tmp_path / "ref_span.txt").write_text(SPAN_LINE.format(corner="tt"))
    with pytest.raises(tables.TableError):
        tables.span_table(tmp_path, ["tt", "ss_cold"])
    (tmp_path / "ref_span.txt").write_text(SPAN_LINE.format(corner="tt").replace("vref15_mv=520.21, ", ""))
    with pytest.raises(tables.TableError):
        tables.span_table(tmp_path, ["tt"])


def glitch_row(corner, bottom, passed, reset):
    return {"corner": corner, "temp": "27", "bottom_v": bottom, "pass_us": passed, "reset_us": reset}


def test_glitch_table_keeps_each_bottom_in_its_column():
    rows = [glitch_row("tt", "2.376", "3.051", "3.162"), glitch_row("tt", "2", "2.642", "2.738")]
    line = next(line for line in tables.glitch_table(rows).splitlines() if line.startswith("tt"))
    assert line.split() == ["tt", "27", "2.64", "/", "2.74", "3.05", "/", "3.16"]
    with pytest.raises(tables.TableError):
        tables.glitch_table(rows[:1])


def test_blocks_table_needs_every_block_at_every_corner():
    rows = [{"corner": "tt", "block": block, "ua": "0.1", "share_pct": "12.5", "total_ua": "0.8"}
            for block in tables.BLOCK_NAMES]
    text = tables.blocks_table(rows)
    assert "Total" in text and "0.100 (12%)" in text
    with pytest.raises(tables.TableError):
        tables.blocks_table(rows[1:])
