import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BenchError = logic_bench.BenchError


def test_counts_listed_failures():
    assert logic_bench.parse_failures("cases = 3\nfailures = 0\n") == 0
    text = "FAIL a: final code\nFAIL b: reset value\ncases = 7\nfailures = 2\n"
    assert logic_bench.parse_failures(text) == 2


def test_count_must_match_fail_lines():
    with pytest.raises(BenchError):
        logic_bench.parse_failures("FAIL a: final code\nfailures = 0\n")
    with pytest.raises(BenchError):
        logic_bench.parse_failures("FAIL a: final code\nfailures = 2\n")


@pytest.mark.parametrize("text", [
    "",
    "cases = 3\n",
    "failures = 0\nfailures = 0\n",
    "failures = two\n",
    "failures = -1\n",
    "failures = \n",
    "failures = 1.5\n",
])
def test_missing_or_garbled_count(text):
    with pytest.raises(BenchError):
        logic_bench.parse_failures(text)


def bench(tmp_path, body):
    source = tmp_path / "bench.sv"
    source.write_text(f"`timescale 1ns / 1ps\nmodule bench;\ninitial begin\n{body}\nend\nendmodule\n")
    return source


def test_runs_a_bench(tmp_path):
    source = bench(tmp_path, '#5 $display("FAIL one");\n$display("failures = 1");\n$finish;')
    assert logic_bench.run_bench("probe", source, tmp_path) == 1


def test_compile_error_fails(tmp_path):
    source = bench(tmp_path, "this is not verilog;")
    with pytest.raises(BenchError):
        logic_bench.run_bench("probe", source, tmp_path)


def test_unfinished_and_fatal_benches_fail(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.run_bench("probe", bench(tmp_path, "#5;"), tmp_path)
    fatal = '$display("failures = 0");\n$fatal(1, "watchdog");'
    with pytest.raises(BenchError):
        logic_bench.run_bench("probe", bench(tmp_path, fatal), tmp_path)


def test_missing_tool_or_file_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError):
        logic_bench.run_bench("probe", tmp_path / "absent.sv", tmp_path)
    monkeypatch.setattr(logic_bench.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        logic_bench.run_bench("probe", bench(tmp_path, "$finish;"), tmp_path)
