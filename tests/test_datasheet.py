import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "datasheet" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ff_cold"

[[spec]]
name = "inl"
figure = "inl.inl_mv"
max = 0.98
unit = "mV"
at = {load = [0.7, 1.3]}

[[spec]]
name = "cal_phases"
figure = "model.cal_phases"
max = 16
unit = "phases"
"""

VALUES = [
    "inl,tt load=0.7,0.20,mV,schematic",
    "inl,tt load=1.3,0.25,mV,schematic",
    "inl,ss_hot load=1.3,0.61,mV,schematic",
    "inl,ff_cold load=0.7,0.05,mV,schematic",
]

CELLS = "* The cells of bench inl\n* ws_ota, extracted by Magic\n.subckt ws_ota A B\n.ends\n" \
        "* ws_bias\n.subckt ws_bias A\n.ends\n"

DATASHEET = f"# whiteslope\n\n{plots.FIGURES_BEGIN}\n{plots.FIGURES_END}\n\n" \
            f"{plots.TABLE_BEGIN}\nold table\n{plots.TABLE_END}\n\nAfter.\n"


def run_folder(tmp_path, lines, ramp=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    text = "\n".join(["row,where,value,unit,netlist", *lines]) + "\n"
    (run / "spec" / "values.csv").write_text(text)
    for corner_load in ("tt_load_0.7", "tt_load_1.3", "ss_hot_load_1.3", "ff_cold_load_0.7"):
        folder = run / "spec" / "inl" / corner_load
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        if ramp is not None:
            np.savetxt(folder / "ramp.txt", np.column_stack(ramp))
    return run


def project(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "datasheet.md").write_text(DATASHEET)
    return plots.read_config(tmp_path / "config.toml", tmp_path)


def table(tmp_path, lines):
    corners, rows, _ = project(tmp_path)
    run = run_folder(tmp_path, lines)
    values = plots.read_values([run], corners, rows)
    return {line[0]: line for line in plots.characteristics(rows, values, corners, [run])}


@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_in_either_order(tmp_path, order):
    row = table(tmp_path, VALUES[::order])[plots.LABELS["inl"]]
    assert row[2:5] == ["0.05", "0.2 to 0.25", "0.61"]
    assert row[1] == "all 3 corners, load 0.7, 1.3"
    assert row[7] == "extracted and schematic"


def test_single_tt_figure_is_typ(tmp_path):
    lines = ["inl,ss_hot load=1.3,0.61,mV,schematic", "inl,tt load=0.7,0.20,mV,schematic"]
    assert table(tmp_path, lines)[plots.LABELS["inl"]][2:5] == ["0.2", "0.2", "0.61"]


def test_row_without_figures_reads_not_run(tmp_path):
    row = table(tmp_path, VALUES)[plots.LABELS["cal_phases"]]
    assert row[2:5] == ["not run"] * 3
    assert row[7] == "model, and one transistor frame for the table check"


def test_missing_values_fail(tmp_path):
    corners, rows, _ = project(tmp_path)
    with pytest.raises(plots.DatasheetError, match="values.csv"):
        plots.read_values([tmp_path / "empty"], corners, rows)


@pytest.mark.parametrize("line", [
    "inl,tt load=0.7,0.2O,mV,schematic",
    "inl,tt load=0.7,0.20,mV",
    "inl,tt load=0.7,nan,mV,schematic",
    "inl,slow load=0.7,0.20,mV,schematic",
    "inl,tt load=0.7,0.20,V,schematic",
    "noise,tt load=0.7,0.20,mV,schematic",
    "inl,tt load=0.7,0.30,mV,schematic",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(plots.DatasheetError, match="line"):
        table(tmp_path, [*VALUES, line])


def test_table_goes_between_the_markers(tmp_path):
    project(tmp_path)
    run = run_folder(tmp_path, VALUES)
    assert plots.main(["plots.py", str(run), "--skip", "ramp,lock,noise,core",
                       "--commit", "abc1234", "--config", str(tmp_path / "config.toml"),
                       "--root", str(tmp_path), "--out", str(tmp_path / "png"),
                       "--datasheet", str(tmp_path / "datasheet.md")]) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "old table" not in text and text.endswith("After.\n")
    assert f"`{run}` (signoff sim, commit abc1234)" in " ".join(text.split())
    assert "| 0.05 | 0.2 to 0.25 | 0.61 | mV | at most 0.98 |" in text


def test_missing_markers_fail(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# whiteslope\n\n{plots.TABLE_END}\n{plots.TABLE_BEGIN}\n")
    with pytest.raises(plots.DatasheetError, match="exactly one"):
        plots.replace_between(path, plots.TABLE_BEGIN, plots.TABLE_END, "table")


def test_plot_needs_its_files_unless_skipped(tmp_path, capsys):
    project(tmp_path)
    run = run_folder(tmp_path, VALUES)
    common = ["--commit", "abc1234", "--config", str(tmp_path / "config.toml"), "--root",
              str(tmp_path), "--out", str(tmp_path / "png"),
              "--datasheet", str(tmp_path / "datasheet.md")]
    assert plots.main(["plots.py", str(run), "--skip", "lock,noise,core", *common]) == 1
    assert "ramp.txt: missing" in capsys.readouterr().err
    assert plots.main(["plots.py", str(run), "--skip", "ramp,noise,core", *common]) == 1
    assert "the lock plot needs the acquire bench" in capsys.readouterr().err
    assert plots.main(["plots.py", str(run), "--skip", "ramp,lock,noise,core,bode", *common]) == 1
    assert "no plot bode" in capsys.readouterr().err


def test_ramp_plot_from_a_bowed_ramp(tmp_path):
    corners, _, _ = project(tmp_path)
    time = np.linspace(0.0, 22.756e-6, 5001)
    voltage = 1.4 - time / 22.756e-6
    x = (voltage - 0.9) / 0.45
    run = run_folder(tmp_path, VALUES, ramp=(time, voltage + 1e-3 * x**2))
    found, source = plots.plot_ramp([run], corners, tmp_path, lambda found: "tt, commit abc1234")
    picture = tmp_path / "ramp_inl.png"
    assert len(found) == 4 and source == "extracted and schematic netlists"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < plots.MAX_PNG_BYTES


def test_lock_plot_with_the_model_record(tmp_path):
    corners, _, _ = project(tmp_path)
    run = run_folder(tmp_path, VALUES)
    acquire = run / "spec" / "acquire" / "tt_load_0.7"
    acquire.mkdir(parents=True)
    (acquire / "cells.spice").write_text(CELLS)
    (acquire / "ramp_ends.txt").write_text("983.2\n-40.9\n-2.6\n-0.5\n")
    model = run / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "lock.txt").write_text("# load phase cal_clocks ramp_end_error_mv vctrl_v\n"
                                    "0.7 0 13200 1000.0 1.80\n0.7 1 7334 -35.0 0.60\n"
                                    "1.3 0 13200 1000.0 1.80\n")
    found, source = plots.plot_lock([run], corners, tmp_path, lambda found: "tt")
    assert source == "extracted and schematic netlists and the model"
    assert plots.read_lock(model / "lock.txt")[0.7] == ([0, 1], [1000.0, -35.0])

    (model / "lock.txt").write_text("# header\n0.7 0 13200 1000.0\n")
    with pytest.raises(plots.DatasheetError, match="line 2"):
        plots.plot_lock([run], corners, tmp_path, lambda found: "tt")
