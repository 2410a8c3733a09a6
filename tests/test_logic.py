import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

FRAMES = """frame 0: inputs 1.30 1.30 V, codes 4095 4095, ramp end +963.6675 mV, VCTRL 1.799742 V
frame 1: inputs 1.30 1.30 V, codes 761 761, ramp end +433.3778 mV, VCTRL 0.733255 V
"""


def test_failures_of_a_finished_run():
    text = FRAMES + "logic bench complete: 24 frames\nfailures = 0\n"
    assert logic.read_log(text) == 0
    text = (FRAMES + "FAIL at 162721.350 ns: frame 1: even code 760 at 1.300 V, expected 761\n"
            + "logic bench complete: 24 frames\nfailures = 13\n")
    assert logic.read_log(text) == 13


def test_a_time_out_counts_as_a_failure():
    text = FRAMES + "FAIL at 2000000.000 ns: time-out\nfailures = 1\n"
    assert logic.read_log(text) == 1


def test_a_run_cut_short_fails():
    with pytest.raises(logic.LogicBenchError):
        logic.read_log(FRAMES)
    with pytest.raises(logic.LogicBenchError):
        logic.read_log(FRAMES + "failures = 0\n")


@pytest.mark.parametrize("tail", [
    "logic bench complete: 24 frames\nfailures = many\n",
    "logic bench complete: 24 frames\nfailures = -1\n",
    "logic bench complete: 24 frames\nfailures = 0\nfailures = 0\n",
    "logic bench complete: 24 frames\nfailures: 0\n",
])
def test_a_garbled_count_fails(tail):
    with pytest.raises(logic.LogicBenchError):
        logic.read_log(FRAMES + tail)


def copy_sources(folder):
    for name in logic.blocks.MODEL_SOURCES + [logic.TESTBENCH]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)


def test_a_missing_source_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "rtl" / "ws_sync.sv").unlink()
    with pytest.raises(logic.LogicBenchError, match="ws_sync.sv"):
        logic.compile_bench(tmp_path, root=tmp_path)


def test_a_source_that_does_not_compile_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "rtl" / "ws_sync.sv").write_text("module ws_sync (\n")
    with pytest.raises(logic.LogicBenchError, match="iverilog"):
        logic.compile_bench(tmp_path, root=tmp_path)


def test_missing_tables_fail(tmp_path):
    program = logic.compile_bench(tmp_path)
    (tmp_path / "tables").mkdir()
    with pytest.raises(logic.LogicBenchError, match="vvp"):
        logic.run_bench(tmp_path, program, tmp_path / "tables")
