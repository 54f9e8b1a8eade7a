"""clkgen bench: figures read from the testbenches' output, and its failures"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clkgen  # noqa: E402
import measure  # noqa: E402

GOOD = """reset released 13.001 ns after a clk edge: ph1 on E3, ready on E1160 (slow) and E1160 (fast)
failed check: dead_time (2 times)
failures = 0
ready_us = 60.404
clkgen_tb.sv:351: $finish called at 713275638 (1ps)
"""

icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                            reason="Icarus Verilog not installed")


def test_good_output_parses():
    print("figures: failures and ready_us from a testbench's output")
    assert clkgen.figures(GOOD, ["failures", "ready_us"]) == {"failures": 0.0, "ready_us": pytest.approx(60.404)}


def test_missing_figure_line_fails():
    print("figures: no 'unknown_outputs = N' line")
    with pytest.raises(measure.MeasureError, match="unknown_outputs"):
        clkgen.figures(GOOD, ["failures", "unknown_outputs"])


def test_echoed_line_is_not_a_figure():
    """The bench's echo marks each line, so that a marked line cannot stand for a missing one."""
    print("figures: '[clkgen_tb] failures = 0' only")
    with pytest.raises(measure.MeasureError, match="no line"):
        clkgen.figure("[clkgen_tb] failures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = three", "failures = nan", "failures = 1 2"])
def test_unparsable_figure_fails(line):
    print(f"figures: '{line}'")
    with pytest.raises(measure.MeasureError):
        clkgen.figure(GOOD.replace("failures = 0", line), "failures")


def test_repeated_figure_fails():
    print("figures: two 'failures = ...' lines")
    with pytest.raises(measure.MeasureError, match="2 lines"):
        clkgen.figure(GOOD + "failures = 3\n", "failures")


def test_missing_tool_fails(monkeypatch, tmp_path):
    print("tools: iverilog absent")
    monkeypatch.setattr(clkgen.shutil, "which", lambda name: None)
    with pytest.raises(measure.MeasureError, match="iverilog not found"):
        clkgen.main(str(tmp_path))


def test_missing_tool_exits_non_zero(monkeypatch, tmp_path):
    print("tools: iverilog absent, through measure.main")
    monkeypatch.setattr(clkgen.shutil, "which", lambda name: None)
    monkeypatch.setattr(sys, "argv", ["clkgen.py", str(tmp_path)])
    with pytest.raises(SystemExit) as exit_info:
        measure.main(clkgen.main)
    assert exit_info.value.code == 1


@icarus
def test_compile_failure_fails(tmp_path):
    print("iverilog: a source with a syntax error")
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(measure.MeasureError, match="iverilog failed"):
        clkgen.simulate(str(tmp_path), "broken", [str(source)], ["failures"])


@icarus
def test_vvp_failure_fails(tmp_path):
    print("vvp: a testbench that stops on $fatal")
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(measure.MeasureError, match="vvp failed"):
        clkgen.simulate(str(tmp_path), "fatal", [str(source)], ["failures"])


@icarus
def test_figure_absent_from_a_run_fails(tmp_path):
    print("vvp: a testbench that prints no figure")
    source = tmp_path / "silent.sv"
    source.write_text("module silent; initial $display(\"done\"); endmodule\n")
    with pytest.raises(measure.MeasureError, match="silent: no line 'failures"):
        clkgen.simulate(str(tmp_path), "silent", [str(source)], ["failures"])


@icarus
def test_reset_bench_runs_clean(tmp_path):
    """The reset testbench on the clean design, a run of well under a second."""
    print("clkgen_reset_tb on rtl/clkgen.sv")
    top, sources, names = clkgen.BENCHES[1]
    assert clkgen.simulate(str(tmp_path), top, sources, names) == {"unknown_outputs": 0.0}
