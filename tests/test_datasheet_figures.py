import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "datasheet_figures", Path(__file__).resolve().parents[1] / "doc" / "datasheet_figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def test_least_typical_greatest_in_either_order():
    points = [("slow", 10.4), ("tt", 12.0), ("fast", 13.3)]
    assert figures.summary(points) == (10.4, 12.0, 13.3)
    assert figures.summary(points[::-1]) == (10.4, 12.0, 13.3)


def test_typical_of_samples_is_their_mean():
    points = [("tt sample 1", 23.0), ("tt sample 2", 25.0)]
    assert figures.summary(points) == (23.0, 24.0, 25.0)


def test_no_typical_where_tt_is_not_run():
    assert figures.summary([("slow", 0.4), ("slow_cold", 0.5)])[1] is None


def test_garbled_or_missing_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ns21_min,tt,twelve,dB,schematic\n")
    with pytest.raises(figures.BadRun):
        figures.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("s21_min,tt,12,dB\n")
    with pytest.raises(figures.BadRun):
        figures.read_values(headless)
    with pytest.raises(FileNotFoundError):
        figures.read_values(tmp_path / "absent.csv")
    with pytest.raises(figures.BadRun):
        figures.summary([])


def test_table_from_the_last_run(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "s21_min,tt,12.0,dB,schematic\ns21_min,slow,10.4,dB,schematic\n")
    lines = figures.table(figures.read_rows("signoff/dpa.toml"), figures.read_values(values))
    assert lines == [["S21, least from 3 to 10 GHz, extracted cells", "at least 8", "10.4", "12",
                      "12", "dB", "extracted core"]]


parameters_spec = importlib.util.spec_from_file_location(
    "model_parameters", Path(__file__).resolve().parents[1] / "doc" / "model_parameters.py")
parameters = importlib.util.module_from_spec(parameters_spec)
parameters_spec.loader.exec_module(parameters)


def test_parameter_table_keeps_corner_order(tmp_path):
    values = {name: 1.0 for name in parameters.PARAMETERS}
    corners = {"tt": dict(values, gain_db=12.5), "slow": dict(values, gain_db=11.25)}
    text = parameters.table("a run", corners)
    gain = text.split("(``gain_db``)")[1].splitlines()
    assert gain[1:4] == ["     - dB", "     - 12.5", "     - 11.25"]


def test_parameter_file_missing_or_garbled(tmp_path):
    model, codes, linearity, modes = (tmp_path / bench / "tt" for bench in
                                      ("model", "model_codes", "model_linearity", "model_modes"))
    for folder in (model, codes, linearity):
        folder.mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        parameters.read_corner(model)
    (model / "parameters.json").write_text('{"gain_db": 12')
    with pytest.raises(parameters.BadRun):
        parameters.read_corner(model)

    # each bench gives its own part
    values = {name: 1.0 for name in parameters.PARAMETERS}
    bias = {name: value for name, value in values.items() if name.startswith(("icq_", "vcc_", "vddl_", "replica_", "threshold_"))}
    limits = {name: value for name, value in values.items() if name.startswith("compression_")}
    off = {name: value for name, value in values.items() if name in parameters.MODES}
    small_signal = {name: value for name, value in values.items() if name not in bias | limits | off}
    (model / "parameters.json").write_text(json.dumps(small_signal))
    with pytest.raises(FileNotFoundError):
        parameters.read_corner(model)
    (codes / "parameters.json").write_text(json.dumps(bias))
    (linearity / "parameters.json").write_text(json.dumps({"compression_soft_ma": 150.0}))
    with pytest.raises(parameters.BadRun):
        parameters.read_corner(model)
    (linearity / "parameters.json").write_text(json.dumps(dict(limits, compression_pole_ghz=20.0)))
    found = parameters.read_corner(model)
    assert found["compression_pole_ghz"] == 20.0 and found["icq_fixed_lsb"] == 1.0 and found["gain_db"] == 1.0
    assert found["wake_tau_ns"] is None

    # a power-down bench that ran must give all of its part
    modes.mkdir(parents=True)
    (modes / "parameters.json").write_text(json.dumps(dict(off, wake_tau_ns=None)))
    with pytest.raises(parameters.BadRun):
        parameters.read_corner(model)
    (modes / "parameters.json").write_text(json.dumps(dict(off, wake_tau_ns=45.0)))
    assert parameters.read_corner(model)["wake_tau_ns"] == 45.0
    small_signal["pole_q"] = "high"
    (model / "parameters.json").write_text(json.dumps(small_signal))
    with pytest.raises(parameters.BadRun):
        parameters.read_corner(model)


def test_linearity_not_run_at_a_corner(tmp_path):
    model, codes = (tmp_path / bench / "slow" for bench in ("model", "model_codes"))
    model.mkdir(parents=True)
    values = {name: 2.0 for name in parameters.PARAMETERS if name not in parameters.LINEARITY + parameters.MODES}
    (model / "parameters.json").write_text(json.dumps(values))
    with pytest.raises(FileNotFoundError):
        parameters.read_corner(model)
    codes.mkdir(parents=True)
    (codes / "parameters.json").write_text("{}")
    found = parameters.read_corner(model)
    assert found["compression_isat_ma"] is None and found["gain_db"] == 2.0
    text = parameters.table("a run", {"slow": found})
    assert text.split("(``compression_isat_ma``)")[1].splitlines()[2] == "     - not run"
    assert text.split("(``gain_db``)")[1].splitlines()[2] == "     - 2"


modes_spec = importlib.util.spec_from_file_location(
    "modes_table", Path(__file__).resolve().parents[1] / "doc" / "modes_table.py")
modes_table = importlib.util.module_from_spec(modes_spec)
modes_spec.loader.exec_module(modes_table)


def test_modes_table_picks_each_corner_and_scales_the_wake(tmp_path):
    points = [("slow", 0.31), ("tt", 0.35)]
    assert modes_table.cell(points, "tt", "1000") == "350"
    assert modes_table.cell(points[::-1], "slow", "1000") == "310"
    assert modes_table.cell([("fast temp=85", 0.1288)], "fast", ".3f") == "0.129"
    assert modes_table.cell([("tt", 0.0343)], "tt", "1000.1") == "34.3"


def test_modes_table_refuses_a_missing_or_doubled_corner():
    with pytest.raises(modes_table.figures.BadRun):
        modes_table.cell([("tt", 0.35)], "fast", ".3f")
    with pytest.raises(modes_table.figures.BadRun):
        modes_table.cell([("tt", 0.35), ("tt", 0.36)], "tt", ".3f")


def test_modes_table_refuses_a_run_without_a_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ns21_min,tt,12,dB,schematic\n")
    with pytest.raises(modes_table.figures.BadRun):
        modes_table.main(["modes_table.py", "CI RUN", str(tmp_path / "out.rst"), str(values)])
