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
