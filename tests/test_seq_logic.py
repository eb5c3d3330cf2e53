"""Tests of the log parsing and failure handling in benches/seq_logic.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq_logic  # noqa: E402
from seq_logic import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# Known answers from real runs
def test_bench_known_answer():
    assert seq_logic.parse("bench", case("seq_bench_log.txt")) == {"scenarios": 11, "failures": 0}


def test_bench_fault_known_answer():
    assert seq_logic.parse("bench", case("seq_bench_fault_log.txt")) == {"scenarios": 11, "failures": 129}


def test_reset_known_answer():
    assert seq_logic.parse("reset", case("seq_reset_log.txt")) == {"unknown_outputs": 0}


def test_reset_count_read_as_printed():
    text = replaced(case("seq_reset_log.txt"), "unknown_outputs = 0", "unknown_outputs = 42")
    assert seq_logic.parse("reset", text) == {"unknown_outputs": 42}


def test_other_figures_ignored():
    text = case("seq_reset_log.txt") + "samples = 79\n"
    assert seq_logic.parse("reset", text) == {"unknown_outputs": 0}


# Missing lines
@pytest.mark.parametrize("kind, prefix", [
    ("bench", "scenarios ="),
    ("bench", "failures ="),
    ("reset", "unknown_outputs ="),
])
def test_missing_figure_raises(kind, prefix):
    name = "seq_bench_log.txt" if kind == "bench" else "seq_reset_log.txt"
    with pytest.raises(BenchError):
        seq_logic.parse(kind, without(case(name), prefix))


@pytest.mark.parametrize("kind", ["bench", "reset"])
def test_empty_log_raises(kind):
    with pytest.raises(BenchError):
        seq_logic.parse(kind, "")


def test_reset_figures_do_not_answer_for_bench():
    with pytest.raises(BenchError):
        seq_logic.parse("bench", case("seq_reset_log.txt"))


# Garbled values
@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "0x3", "3 4", "nan", "1e3"])
def test_garbled_count_raises(value):
    text = replaced(case("seq_reset_log.txt"), "unknown_outputs = 0", f"unknown_outputs = {value}")
    with pytest.raises(BenchError):
        seq_logic.parse("reset", text)


def test_figure_printed_twice_raises():
    text = case("seq_bench_log.txt") + "failures = 0\n"
    with pytest.raises(BenchError):
        seq_logic.parse("bench", text)


# Verdicts against the figures
def test_missing_verdict_raises():
    text = without(case("seq_bench_log.txt"), "seq_bench: PASS wake")
    with pytest.raises(BenchError):
        seq_logic.parse("bench", text)


def test_fail_verdict_with_no_failures_raises():
    text = replaced(case("seq_bench_log.txt"), "seq_bench: PASS wake", "seq_bench: FAIL wake: 1 checks failed")
    with pytest.raises(BenchError):
        seq_logic.parse("bench", text)


def test_failures_with_every_verdict_pass_raises():
    text = replaced(case("seq_bench_log.txt"), "failures = 0", "failures = 3")
    with pytest.raises(BenchError):
        seq_logic.parse("bench", text)


# Simulator errors in the log
@pytest.mark.parametrize("line", [
    "FATAL: model/tb_seq.sv:250: tb_seq: time limit reached in wake",
    "ERROR: model/tb_seq.sv:12: array index out of bounds",
    "VVP error: out of memory",
])
def test_simulator_error_raises(line):
    text = case("seq_bench_log.txt") + line + "\n"
    with pytest.raises(BenchError):
        seq_logic.parse("bench", text)


# Runs that cannot complete
def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_seq; initial begin nonsense; end\n")
    bench = dict(seq_logic.BENCHES["bench"], sources=[str(broken)])
    monkeypatch.setitem(seq_logic.BENCHES, "bench", bench)
    with pytest.raises(BenchError, match="iverilog"):
        seq_logic.simulate("bench", tmp_path / "run")


def test_fatal_exit_raises(tmp_path, monkeypatch):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text('module tb_seq; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n')
    bench = dict(seq_logic.BENCHES["bench"], sources=[str(fatal)])
    monkeypatch.setitem(seq_logic.BENCHES, "bench", bench)
    with pytest.raises(BenchError, match="vvp"):
        seq_logic.simulate("bench", tmp_path / "run")


def test_time_out_raises(tmp_path, monkeypatch):
    endless = tmp_path / "endless.sv"
    endless.write_text("module tb_seq; reg clk = 0; always #1 clk = ~clk; endmodule\n")
    bench = dict(seq_logic.BENCHES["bench"], sources=[str(endless)])
    monkeypatch.setitem(seq_logic.BENCHES, "bench", bench)
    monkeypatch.setattr(seq_logic, "RUN_SECONDS", 1)
    with pytest.raises(BenchError, match="longer"):
        seq_logic.simulate("bench", tmp_path / "run")


def test_main_prints_no_figure_it_did_not_read(tmp_path, monkeypatch, capsys):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text('module tb_seq; initial begin $display("scenarios = 11"); $finish; end endmodule\n')
    bench = dict(seq_logic.BENCHES["bench"], sources=[str(quiet)])
    monkeypatch.setitem(seq_logic.BENCHES, "bench", bench)
    with pytest.raises(BenchError):
        seq_logic.main(["bench", "--out", str(tmp_path / "run")])
    assert "= " not in capsys.readouterr().out
