import json
from pathlib import Path

import pytest

from moulin.datasheet import (DatasheetError, Value, block_areas, block_currents, model_values, read_model_corner, generate, meets, pending_reason, read_model,
                              read_values, worst)

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parent.parent


def values(*numbers):
    return [Value("row", f"corner{index}", number, "dB", "schematic") for index, number in enumerate(numbers)]


# values reader

def test_reads_values_and_corners():
    read = read_values(CASES / "values.csv")
    assert [value.value for value in read] == [31.38, 31.39, 49.07, 0.0]
    assert read[2].corner == "tt" and read[3].corner == "ss_hot"
    assert read[3].netlist == "layout" and read[3].unit == ""


def test_garbled_line_fails_with_its_number():
    with pytest.raises(DatasheetError, match=r"values_garbled.csv:3"):
        read_values(CASES / "values_garbled.csv")


def test_value_that_is_not_finite_fails():
    with pytest.raises(DatasheetError, match=r"values_text.csv:3"):
        read_values(CASES / "values_text.csv")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,where,unit,netlist\ngain,31.38,tt,dB,schematic\n")
    with pytest.raises(DatasheetError, match="first line"):
        read_values(path)


# worst corner

@pytest.mark.parametrize("numbers", [(67.8, 74.4), (74.4, 67.8)])
def test_worst_of_a_lower_bound_is_the_lowest(numbers):
    assert worst(values(*numbers), low=55).value == 67.8


@pytest.mark.parametrize("numbers", [(0.0213, -0.0133), (-0.0133, 0.0213)])
def test_worst_of_an_upper_bound_is_the_highest(numbers):
    assert worst(values(*numbers), high=1).value == 0.0213


@pytest.mark.parametrize("numbers", [(30.18, 32.5), (32.5, 30.18)])
def test_worst_of_a_window_is_nearest_an_edge(numbers):
    # 32.5 lies 1.5 dB under 34, 30.18 lies 2.18 dB over 28
    assert worst(values(*numbers), low=28, high=34).value == 32.5


@pytest.mark.parametrize("numbers", [(27.0, 33.5), (33.5, 27.0)])
def test_worst_of_a_window_outside_it(numbers):
    chosen = worst(values(*numbers), low=28, high=34)
    assert chosen.value == 27.0 and not meets(chosen.value, 28, 34)


def test_worst_without_values_or_bounds_fails():
    with pytest.raises(DatasheetError):
        worst([], low=1)
    with pytest.raises(DatasheetError):
        worst(values(1.0))


# device area

def test_area_of_a_small_netlist():
    # leaf: nmos 2 x (0.5 + 0.5 x 3 / 2) = 2.5, rppd 1 x 10 = 10; pair: leaf and leaf m=2
    areas = block_areas(CASES / "area.sp", "top")
    assert areas["pair"] == pytest.approx(3 * 12.5)
    assert areas["top level"] == pytest.approx(100.0)
    assert set(areas) == {"pair", "top level"}


def test_device_without_an_area_rule_fails():
    with pytest.raises(DatasheetError, match="dantenna"):
        block_areas(CASES / "unknown.sp", "top")


def test_missing_top_cell_fails():
    with pytest.raises(DatasheetError, match="no subcircuit"):
        block_areas(CASES / "area.sp", "moulin_rx")


# model output

def model_case(tmp_path, change):
    model = json.loads((CASES / "model.json").read_text())
    model["seeds"] = {"hrr3_db": [60.0 + index % 20 for index in range(1000)],
                      "hrr5_db": [62.0 + index % 15 for index in range(1000)]}
    change(model)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    return path


def test_reads_a_complete_model(tmp_path):
    model = read_model(model_case(tmp_path, lambda model: None))
    assert model["nf_db"] == 5.6 and len(model["seeds"]["hrr5_db"]) == 1000


@pytest.mark.parametrize("key", ["nf_db", "hrr5_997_db", "noise_budget"])
def test_model_without_a_key_fails_naming_it(tmp_path, key):
    with pytest.raises(DatasheetError, match=f"missing key {key}"):
        read_model(model_case(tmp_path, lambda model: model.pop(key)))


def test_model_with_too_few_seeds_fails(tmp_path):
    with pytest.raises(DatasheetError, match="1000 values"):
        read_model(model_case(tmp_path, lambda model: model["seeds"]["hrr3_db"].pop()))


def test_missing_model_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_model(tmp_path / "model.json")


# pending list and the whole generator

def test_pending_reason_matches_a_pattern():
    pending = {"lo_core:spec:edge_*": "ring does not start", "moulin_rx:spec:nf": "model not built"}
    assert pending_reason(pending, "lo_core", "edge_hrr3") == "ring does not start"
    assert pending_reason(pending, "moulin_rx", "nf") == "model not built"
    assert pending_reason(pending, "moulin_rx", "edge_hrr3") is None


def test_generator_fails_without_a_run(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        generate(ROOT, tmp_path / "build", tmp_path / "doc")


def write_block_logs(spec, skip=None):
    lines = {
        "model/tt/lnta/run.log": "idd_ma = 2.5e+00\n",
        "startup/tt_release_0.0/run.log": "supply_current = -7.5e-03\nsupply_ma = 7.5\n",
        "model/tt/tia/run.log": "supply_ma = 1.75e+00\n",
        "model/tt/combiner/run.log": "supply_ma = 4.25e+00\n",
        "model/tt/bias/run.log": "idd_ma = 2.0e-01\n",
    }
    for log, text in lines.items():
        if log == skip:
            continue
        path = spec / log
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_block_currents_from_run_logs(tmp_path):
    write_block_logs(tmp_path)
    currents = {block: current for block, _, current, _ in block_currents(tmp_path)}
    assert currents["tia (4)"] == pytest.approx(7.0)
    assert currents["combiner"] == pytest.approx(4.25)
    assert sum(currents.values()) == pytest.approx(2.5 + 7.5 + 7.0 + 4.25 + 0.2)


def test_block_currents_missing_log_fails(tmp_path):
    write_block_logs(tmp_path, skip="model/tt/combiner/run.log")
    with pytest.raises(DatasheetError, match="combiner"):
        block_currents(tmp_path)


def test_block_currents_missing_line_fails(tmp_path):
    write_block_logs(tmp_path)
    (tmp_path / "model/tt/bias/run.log").write_text("vcm3 = 0.3\n")
    with pytest.raises(DatasheetError, match="idd_ma"):
        block_currents(tmp_path)


def test_model_corner_that_stopped_gives_its_error(tmp_path):
    (tmp_path / "command.log").write_text("model: 2.1 CPU minutes\nerror: phase 0 falls 2 clock edges after its rise, expected 1\n")
    assert read_model_corner(tmp_path) == {"error": "phase 0 falls 2 clock edges after its rise, expected 1"}


def test_model_corner_without_output_or_error_fails(tmp_path):
    (tmp_path / "command.log").write_text("model: 2.1 CPU minutes\n")
    with pytest.raises(DatasheetError, match="no error"):
        read_model_corner(tmp_path)


def test_model_values_fill_the_corners_where_the_model_ran():
    specs = [{"name": "nf", "figure": "model.nf_db", "unit": "dB"}, {"name": "gain", "figure": "channel.gain_db"}]
    models = {"tt": {"nf_db": 8.3}, "ss_hot": {"error": "phase 0 does not rise"}, "ff_cold": {"nf_db": 7.4}}
    added = model_values(specs, [], models)
    assert [(value.row, value.corner, value.value) for value in added] == [("nf", "tt", 8.3), ("nf", "ff_cold", 7.4)]
    assert model_values(specs, [Value("nf", "tt", 8.0, "dB", "schematic")], models) == []
