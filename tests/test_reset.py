import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import reset  # noqa: E402


def run_reset(rtl, out):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), "--rtl", str(rtl),
                           "--out", str(out)], capture_output=True, text=True)


def unknown_outputs(stdout):
    counts = re.findall(r"^unknown_outputs = (\d+)$", stdout, re.MULTILINE)
    assert len(counts) == 1, stdout
    return int(counts[0])


def test_the_design_has_no_unknown_output(tmp_path):
    result = run_reset(ROOT / "rtl", tmp_path)
    assert result.returncode == 0, result.stderr
    assert unknown_outputs(result.stdout) == 0


@pytest.mark.parametrize("source, reset_line", [
    ("ws_ctrl.sv", "      code_valid <= 1'b0;\n"),
    ("ws_seq.sv", "      phi_cal  <= 1'b0;\n"),
    ("ws_seq.sv", "      phi_idle <= 1'b0;\n"),
])
def test_a_missing_output_reset_is_caught(tmp_path, source, reset_line):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / source).read_text()
    assert text.count(reset_line) == 1
    (rtl / source).write_text(text.replace(reset_line, ""))

    result = run_reset(rtl, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    # The bit stays unknown through the reset in all four runs, at both edges of each clock.
    assert unknown_outputs(result.stdout) >= 4 * 2 * (180 - 4)


def test_missing_rtl_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "ws_seq.sv").unlink()
    result = run_reset(rtl, tmp_path / "out")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "ws_sync.sv").write_text("module ws_sync (\n")
    result = run_reset(rtl, tmp_path / "out")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_a_run_cut_short_fails():
    text = ("acq 1 enable 1: 200 clock edges checked, 0 code_valid pulses, 0 idle clocks\n"
            "unknown output bits: 0\n")
    with pytest.raises(reset.ResetTestError):
        reset.read_run(text, 1)
    with pytest.raises(reset.ResetTestError):
        reset.read_run(text + "reset test complete\n", 1)


def test_a_garbled_summary_fails():
    with pytest.raises(reset.ResetTestError):
        reset.read_run("unknown output bits: many\nreset test complete\n", 0)


def summary(pulses, idle_clocks, enable):
    return (f"acq 0 enable {enable}: 9000 clock edges checked, {pulses} code_valid pulses, "
            f"{idle_clocks} idle clocks\nunknown output bits: 3\nreset test complete\n")


def test_idle_follows_enable():
    assert reset.read_run(summary(1, 4000, 0), 0, 0) == 3
    assert reset.read_run(summary(2, 0, 1), 0, 1) == 3
    with pytest.raises(reset.ResetTestError):
        reset.read_run(summary(1, 0, 0), 0, 0)
    with pytest.raises(reset.ResetTestError):
        reset.read_run(summary(2, 12, 1), 0, 1)


def test_an_idle_that_never_comes_is_caught(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / "ws_seq.sv").read_text()
    assert text.count("          if (enable) begin\n") == 1
    (rtl / "ws_seq.sv").write_text(text.replace("          if (enable) begin\n",
                                                "          if (1'b1) begin\n"))
    result = run_reset(rtl, tmp_path / "out")
    assert result.returncode != 0
    assert "no idle with enable low" in result.stderr
