"""Datasheet curves and characteristics table from signoff run folders."""

import argparse
import csv
import io
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from meas import inl, noise  # noqa: E402

PLOTS = ("ramp", "lock", "noise", "core")
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
MAX_PNG_BYTES = 100_000
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")

TABLE_BEGIN = "<!-- characteristics: written by doc/datasheet/plots.py -->"
TABLE_END = "<!-- end of characteristics -->"
FIGURES_BEGIN = "<!-- figures: written by doc/datasheet/plots.py -->"
FIGURES_END = "<!-- end of figures -->"

# Benches that simulate no transistors of their own, and what their figures come from.
OTHER_SOURCES = {
    "model": "model, and one transistor frame for the table check",
    "match": "model and transistors",
    "logic": "logic, Icarus",
    "reset": "logic, Icarus",
    "flow": "routed logic, OpenROAD",
}

# TABLE ORDER AND WORDING
# A row missing here is printed after these, under the words of its own about key.
LABELS = {
    "function_typical": "Ramp end less target, whole circuit and logic",
    "function_corners": "Ramp end less target, whole circuit and logic",
    "code_span_even": "Code span of two inputs 0.8 V apart, even column",
    "code_span_odd": "Code span of two inputs 0.8 V apart, odd column",
    "power": "Analog supply power, two columns",
    "idle_power": "Analog supply power in idle, two columns",
    "idle_first_end": "First ramp end after 10 ms of idle, less target",
    "idle_recovery_phases": "Phases after idle until the ramp end is within 1 mV of the lock",
    "idle_bias_return": "Bias lines and column supply at the first reset after idle",
    "bottom_error": "Ramp end less target after calibration, core",
    "bottom_error_mismatch": "Ramp end less target after calibration, core, mismatch",
    "loop_stability": "Error ratio over one calibration phase",
    "loop_stability_mismatch_least_gain": "Error ratio over one calibration phase, mismatch, least loop gain",
    "loop_stability_mismatch_most_gain": "Error ratio over one calibration phase, mismatch, most loop gain",
    "noise": "Ramp-end noise, estimate from .noise",
    "inl": "Ramp INL against a best-fit line, dark frame",
    "inl_bright": "Ramp INL against a best-fit line, flat bright frame",
    "bank_dark_shift": "Dark-column code shift in a half-bright frame",
    "acquisition": "Ramp end after acquisition from a discharged C_CAL",
    "acquisition_phases": "Phases until the ramp end stays in the band, transistors",
    "cal_phases": "Phases until the ramp end stays in the band, model",
    "model_match": "Calibrated ramp end, model against transistors",
    "model_loop_ratio": "Error ratio after a step, model less transistors",
    "model_locked_vctrl": "Locked VCTRL, model less transistors",
    "model_acquisition": "Phases into the band, model less transistors",
    "model_table_check": "Open-loop ramp, transistors against the model's tables",
    "dnl": "DNL over all 4096 codes",
    "vctrl_window": "Locked VCTRL inside the OTA's 52 dB range, margin",
    "ota_sign": "OTA sign (1: sinks while the held ramp is above the target)",
    "supply_step": "Ramp-end shift for a 10 mV VDDA step after calibration",
    "start_dnl": "DNL of the first 512 codes, transistors",
    "charge_per_phase": "Charge moved onto C_CAL by S_CAL",
    "charge_per_phase_mismatch": "Charge moved onto C_CAL by S_CAL, mismatch",
    "park_offset": "Park follower, VPARK less VCTRL",
    "park_phase_margin": "Park follower phase margin",
    "sink_output_resistance": "Sink output resistance, 1.35 to 0.45 V",
    "sink_headroom": "Lowest RAMP with the sink current within 1%",
    "booster_phase_margin": "Sink booster phase margin, I_R 1 and 5.2 uA",
    "booster_start": "Sink booster start from VCG at VSSA, to 1% of the current",
    "phase_input_current": "Extra VDDA current, phases high 0.18 V off VDDA",
    "phase_drive": "Switch gate drive off its rail, phases high 0.18 V off VDDA",
    "comp_delay_difference": "Comparator delay at 1.30 V less that at 0.50 V",
    "comp_input_flatness": "Comparator RAMP-side capacitance, span over the ramp",
    "comp_image_charge": "Charge of a bright column less a dark one",
    "logic_bench": "Logic bench failures",
    "logic_reset": "Unknown outputs after reset",
    "flow_setup": "Setup slack, slow and fast corners, 5% derate",
    "flow_hold": "Hold slack, slow and fast corners, 5% derate",
    "flow_violations": "Route violations and unrouted nets",
}


class DatasheetError(Exception):
    pass


# CONFIGURATION
def read_config(path, root=ROOT):
    """Corner names and [[spec]] rows of a configuration and the files it includes."""
    corners, rows, cells = [], [], []
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{current}: {error}") from error
        include = data.get("include", [])
        pending[:0] = [root / name for name in ([include] if isinstance(include, str) else include)]
        corners += [corner["name"] for corner in data.get("corner", [])]
        cells += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
                raise DatasheetError(f"{current}: a [[spec]] needs a name and a figure BENCH.NAME")
            rows.append(spec)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")
    return corners, rows, cells


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = "no limit"
    return text + " (stretch)" * bool(row.get("stretch"))


def number(value):
    return f"{value:.4g}"


# RUN FOLDERS
def split_where(where, corners):
    """Corner, load (or None) and the words after the conditions, from a values.csv place."""
    head, _, tail = where.partition(", ")
    words = head.split()
    if not words or words[0] not in corners:
        raise ValueError(f"unknown corner in {where!r}")
    load = None
    for word in words[1:]:
        name, separator, value = word.partition("=")
        if separator and name == "load":
            load = float(value)
        elif not separator and word != "sample" and not word.isdigit():
            raise ValueError(f"cannot read {where!r}")
    return words[0], load, tail


def read_values(runs, corners, rows):
    """{row: [(corner, load, tail, value)]} from each run's spec/values.csv."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    values, places, seen = {}, {}, set()
    for run in runs:
        path = Path(run) / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing; give the folder of a signoff run or sim")
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
        if not lines or lines[0] != HEADER:
            raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}")
        for count, fields in enumerate(lines[1:], start=2):
            try:
                if len(fields) != len(HEADER):
                    raise ValueError(f"{len(fields)} fields, expected {len(HEADER)}")
                name, where, text, unit, netlist = fields
                if name not in units:
                    raise ValueError(f"row {name!r} is not in the configuration")
                if unit != units[name]:
                    raise ValueError(f"unit {unit!r}, the configuration says {units[name]!r}")
                if netlist not in NETLISTS:
                    raise ValueError(f"netlist {netlist!r}")
                value = float(text)
                if not math.isfinite(value):
                    raise ValueError(f"value {text!r}")
                corner, load, tail = split_where(where, corners)
            except ValueError as error:
                raise DatasheetError(f"{path}, line {count}: {error}") from error
            # a statistic row gives two figures at one place, its lower and upper bound
            earlier = places.setdefault((name, where), path)
            if earlier != path or not tail and (name, where) in seen:
                raise DatasheetError(f"{path}, line {count}: {name} at {where} is also in "
                                     f"{earlier}")
            seen.add((name, where))
            values.setdefault(name, []).append((corner, load, tail, value))
    return values


def run_folders(runs, bench, corners):
    """(corner, load, folder) of a bench's nominal runs, samples left out, in corner order."""
    found = []
    for run in runs:
        base = Path(run) / "spec" / bench
        if not base.is_dir():
            continue
        for folder in base.iterdir():
            if not folder.is_dir() or "_sample_" in folder.name:
                continue
            matches = [corner for corner in corners
                       if folder.name == corner or folder.name.startswith(corner + "_")]
            if not matches:
                continue
            corner = max(matches, key=len)
            load = re.search(r"_load_([0-9.]+)", folder.name[len(corner):])
            found.append((corner, float(load.group(1)) if load else None, folder))
    return sorted(found, key=lambda item: (corners.index(item[0]), item[1] or 0.0))


def bench_cells(runs, bench):
    """Cells a bench simulated from extracted layouts and from schematics, from cells.spice."""
    extracted, schematic = set(), set()
    for run in runs:
        for path in (Path(run) / "spec" / bench).glob("*/cells.spice"):
            # each cell opens with '* NAME' or '* NAME, extracted by Magic' above its .subckt
            lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
            for line, after in zip(lines, lines[1:]):
                match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line)
                if match and after.split()[:2] == [".subckt", match.group(1)]:
                    (extracted if match.group(2) else schematic).add(match.group(1))
    return extracted, schematic


def source_of(runs, bench):
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    extracted, schematic = bench_cells(runs, bench)
    if not extracted and not schematic:
        raise DatasheetError(f"spec/{bench}: no cells.spice in any run folder, so schematic "
                             "and extracted cannot be told apart")
    if extracted and schematic:
        return "extracted and schematic"
    return "extracted" if extracted else "schematic"


def cell_note(runs, benches):
    """Sentences that name the extracted and schematic cells of each bench."""
    groups = {}
    for bench in benches:
        if bench in OTHER_SOURCES:
            continue
        extracted, schematic = bench_cells(runs, bench)
        groups.setdefault((tuple(sorted(extracted)), tuple(sorted(schematic))), []).append(bench)
    sentences = []
    for (extracted, schematic), names in groups.items():
        parts = []
        if extracted:
            parts.append(f"{words(extracted)} from {'its' if len(extracted) == 1 else 'their'} "
                         "extracted layouts")
        if schematic:
            parts.append(f"{words(schematic)} from {'its' if len(schematic) == 1 else 'their'} "
                         "schematics")
        verb = "bench simulates" if len(names) == 1 else "benches simulate"
        sentences.append(f"The {words(names)} {verb} {' and '.join(parts)}.")
    return " ".join(sentences)


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# CHARACTERISTICS
def conditions(entries, corners):
    ran = [corner for corner in corners if any(entry[0] == corner for entry in entries)]
    ran += [entry[0] for entry in entries if entry[0] not in corners]
    every = len(ran) == len(corners) and len(ran) > 1
    text = f"all {len(corners)} corners" if every else ", ".join(ran)
    loads = sorted({entry[1] for entry in entries if entry[1] is not None})
    if loads:
        text += ", load " + ", ".join(number(load) for load in loads)
    tails = sorted({entry[2] for entry in entries if entry[2]})
    if tails:
        text += ", " + ", ".join(tail.replace("3sigma", "mean +- 3 sigma")
                                 .replace("worst", "every one") for tail in tails)
    return text


def characteristics(rows, values, corners, runs):
    """Table lines: characteristic, conditions, min, typ, max, unit, limit, source, bench."""
    order = {name: index for index, name in enumerate(LABELS)}
    ranked = sorted(rows, key=lambda row: order.get(row["name"], len(order)))
    lines = []
    for row in ranked:
        bench = row["figure"].split(".")[0]
        label = LABELS.get(row["name"], row.get("about", row["name"]))
        entries = values.get(row["name"], [])
        if entries:
            numbers = [entry[3] for entry in entries]
            typical = sorted(entry[3] for entry in entries if entry[0] == "tt")
            if not typical:
                typ = "no tt run"
            elif typical[0] == typical[-1]:
                typ = number(typical[0])
            else:
                typ = f"{number(typical[0])} to {number(typical[-1])}"
            figures = [number(min(numbers)), typ, number(max(numbers))]
            where, source = conditions(entries, corners), source_of(runs, bench)
        else:
            figures = ["not run"] * 3
            statistic = ""
            if row.get("samples"):
                statistic = f"{row.get('statistic', 'worst')} of {row['samples']} samples"
            planned = [(corner, load, statistic) for corner in row.get("corners", corners)
                       for load in row.get("at", {}).get("load", [None])]
            where, source = conditions(planned, corners), OTHER_SOURCES.get(bench, "")
        lines.append([label, where, *figures, row.get("unit", ""), limit_text(row), source,
                      bench])
    return lines


def run_kind(runs):
    whole = all((Path(run) / "report.json").is_file() for run in runs)
    return "signoff run" if whole else "signoff sim"


def table_text(lines, runs, commit, note, ran):
    kind = run_kind(runs)
    caption = (f"Written by doc/datasheet/plots.py from {words(f'`{run}`' for run in runs)} "
               f"({kind}, commit {commit}), which cover the corner{'s' * (len(ran) > 1)} "
               f"{words(ran) if ran else 'none'}. Min and max are over every figure of the row "
               "in these runs. Typ is the tt figure, or the range of the tt figures where there "
               "are several (loads, or the two bounds of a mismatch statistic). A row with no "
               "figure in these runs reads not run, and its conditions are those it is meant "
               f"for. {note}").strip()
    head = ["characteristic", "conditions", "min", "typ", "max", "unit", "limit", "source", "bench"]
    table = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    table += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return paragraph(caption) + "\n\n" + "\n".join(table) + "\n"


def paragraph(text):
    return textwrap.fill(text, width=95, break_on_hyphens=False, break_long_words=False)


def replace_between(path, begin, end, text):
    try:
        document = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if (document.count(begin) != 1 or document.count(end) != 1
            or document.index(begin) > document.index(end)):
        raise DatasheetError(f"{path}: needs exactly one {begin!r} followed by one {end!r}")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    Path(path).write_text(f"{head}{begin}\n\n{text}\n{end}{tail}")


# FIGURES
def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def save(figure, path, footer, palette=False):
    figure.text(0.01, 0.01, f"{footer}, by doc/datasheet/plots.py", fontsize=7, color="0.35",
                ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    data = buffer.getvalue()
    if palette:
        from PIL import Image

        image = Image.open(io.BytesIO(data)).convert("RGB").quantize(colors=128)
        buffer = io.BytesIO()
        image.save(buffer, format="png", optimize=True)
        data = buffer.getvalue()
    if len(data) > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {len(data)} bytes, more than {MAX_PNG_BYTES}")
    Path(path).write_bytes(data)


def run_label(corner, load):
    return corner if load is None else f"{corner}, load {number(load)}"


def colours(corners):
    palette = plt.get_cmap("tab10")
    return {corner: palette(index % 10) for index, corner in enumerate(corners)}


def need(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing")
    return path


def folders_of(runs, bench, corners, plot):
    found = run_folders(runs, bench, corners)
    if not found:
        raise DatasheetError(f"no spec/{bench}/ run folder in {words(str(run) for run in runs)}; "
                             f"the {plot} plot needs the {bench} bench (or --skip {plot})")
    return found


def plot_ramp(runs, corners, out, stamp):
    found = folders_of(runs, "inl", corners, "ramp")
    hue = colours(corners)
    figure, (top, bottom) = new_figure(2, 1, height_ratios=[1, 1.3])
    for corner, load, folder in found:
        try:
            time, voltage = inl.read_ramp(need(folder / "ramp.txt"))
            _, level, residual = inl.residual(time, voltage)
        except ValueError as error:
            raise DatasheetError(f"{folder / 'ramp.txt'}: {error}") from error
        style = "-" if load is None or load <= 1.0 else "--"
        top.plot(time * 1e6, voltage, style, color=hue[corner], linewidth=1)
        bottom.plot(level, residual * 1e3, style, color=hue[corner], linewidth=1,
                    label=run_label(corner, load))
    top.set_ylabel("RAMP (V)")
    top.set_xlabel("time in the frame (us)")
    top.grid(alpha=0.3)
    bottom.set_xlim(inl.FIT_HIGH_V, inl.FIT_LOW_V)
    bottom.set_xlabel("RAMP (V), falling")
    bottom.set_ylabel("INL (mV)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    source = source_of(runs, "inl")
    save(figure, out / "ramp_inl.png", f"{source} netlists, inl bench, {stamp(found)}")
    return found, f"{source} netlists"


def read_lock(path):
    """Model record: {load: (phases, ramp-end errors in mV)} from lock.txt."""
    lines = Path(need(path)).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must be a # header")
    record = {}
    for count, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError(f"{len(fields)} fields, expected 5")
            load, phase, _, error, _ = (float(field) for field in fields)
            if not all(map(math.isfinite, (load, phase, error))) or phase != int(phase):
                raise ValueError("not finite, or a phase that is no whole number")
        except ValueError as problem:
            raise DatasheetError(f"{path}, line {count}: {problem}") from problem
        phases, errors = record.setdefault(load, ([], []))
        phases.append(int(phase))
        errors.append(error)
    if not record:
        raise DatasheetError(f"{path}: no lines after the header")
    return record


def read_ramp_ends(path):
    try:
        errors = [float(line) for line in Path(need(path)).read_text().splitlines() if line.strip()]
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not errors or not all(math.isfinite(error) for error in errors):
        raise DatasheetError(f"{path}: no ramp ends, or one that is not finite")
    return errors


def plot_lock(runs, corners, out, stamp):
    found = folders_of(runs, "acquire", corners, "lock")
    model = [(corner, read_lock(folder / "lock.txt"))
             for corner, _, folder in run_folders(runs, "model", corners)]
    # With transistor runs present, the model is drawn at their loads and over their phases
    # only, which keeps the picture readable and small.
    loads = sorted({load for _, load, _ in found}
                   or {load for _, record in model for load in record})
    last_phase = max((len(read_ramp_ends(folder / "ramp_ends.txt")) for _, _, folder in found),
                     default=None)
    hue = colours(corners)
    figure, axes = new_figure(1, len(loads), sharey=True, squeeze=False)
    for axis, load in zip(axes[0], loads):
        axis.axhspan(-8, 8, color="0.9", label="8 mV band")
        for corner, run_load, folder in found:
            if run_load == load:
                errors = read_ramp_ends(folder / "ramp_ends.txt")
                axis.plot(range(len(errors)), errors, "o-", color=hue[corner], markersize=3,
                          linewidth=1, label=f"{corner}, transistors")
        for corner, record in model:
            if load in record:
                phases, errors = record[load]
                if last_phase is not None:
                    kept = [index for index, phase in enumerate(phases) if phase < last_phase]
                    phases = [phases[index] for index in kept]
                    errors = [errors[index] for index in kept]
                axis.plot(phases, errors, "--", color=hue[corner], linewidth=1,
                          label=f"{corner}, model")
        axis.set_yscale("symlog", linthresh=1.0)
        axis.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        axis.set_title(f"load {number(load)}", fontsize=9)
        axis.set_xlabel("calibration phases")
        axis.grid(alpha=0.3)
    axes[0][0].legend(fontsize=6, ncol=2)
    axes[0][0].set_ylabel("ramp end less target (mV)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    source = f"{source_of(runs, 'acquire')} netlists" + " and the model" * bool(model)
    footer = f"{source}, acquire bench" + " and model bench" * bool(model)
    save(figure, out / "lock.png", f"{footer}, {stamp(found)}", palette=True)
    return found, source


def noise_terms(folder):
    files = [need(folder / name) for name in ("ramp_noise.txt", "ota_noise.txt",
                                              "noise_parameters.txt")]
    try:
        parameters = noise.read_parameters(files[2])
        return noise.ramp_end_noise(noise.read_spectrum(files[0]), noise.read_spectrum(files[1]),
                                    parameters)
    except ValueError as error:
        raise DatasheetError(str(error)) from error


def plot_noise(runs, corners, out, stamp):
    found = folders_of(runs, "noise", corners, "noise")
    terms = [noise_terms(folder) for _, _, folder in found]
    figure, axis = new_figure()
    place = np.arange(len(found))
    width = 0.27
    for offset, key, name in ((-width, "ramp_term", "ramp and reset"),
                              (0.0, "ccal_term", "OTA onto C_CAL"),
                              (width, "total", "total")):
        axis.bar(place + offset, [term[key] * 1e6 for term in terms], width, label=name)
    axis.set_xticks(place, [f"{corner}\n" + ("" if load is None else f"load {number(load)}\n")
                            + f"K {term['loop_gain_k']:.2f}"
                            for (corner, load, _), term in zip(found, terms)], fontsize=6)
    axis.set_ylabel("ramp-end noise (uV rms)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    source = source_of(runs, "noise")
    save(figure, out / "noise.png",
         f"{source} netlists, noise bench, estimate from .noise, {stamp(found)}")
    return found, f"{source} netlists"


def plot_core(cells, layout, out, commit):
    pictures = [need(Path(layout) / f"{cell}.png") for cell in cells]
    figure, axes = new_figure(math.ceil(len(cells) / 3), 3, squeeze=False)
    for axis in axes.flat:
        axis.axis("off")
    for axis, cell, picture in zip(axes.flat, cells, pictures):
        axis.imshow(mpimg.imread(picture))
        axis.set_title(cell, fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "core.png", f"drawn layout from layout/*.tcl, pictures of commit {commit}, "
         "not to one scale", palette=True)
    return cells


# CAPTIONS
def figure_text(drawn, commit, pictures):
    text = []

    def conditions_of(found):
        corners = list(dict.fromkeys(corner for corner, _, _ in found))
        loads = sorted({load for _, load, _ in found if load is not None})
        text = ", ".join(corners)
        return text + ", load " + ", ".join(number(load) for load in loads) if loads else text

    captions = {
        "ramp": ("ramp_inl.png", "Ramp and INL",
                 "Ramp of the inl bench (top) and its deviation from the least-squares line "
                 "between 1.35 and 0.45 V (bottom), as meas/inl.py fits it. Dashed lines are "
                 "the heavier load."),
        "lock": ("lock.png", "Lock from a discharged C_CAL",
                 "Ramp end less the target after each calibration phase, from VCTRL at VDDA "
                 "through the seven acquisition phases and the normal ones (acquire bench, "
                 "points). The band is 8 mV."),
        "noise": ("noise.png", "Ramp-end noise terms",
                  "Ramp-end noise estimated from .noise by meas/noise.py: the ramp's own term "
                  "with the reset kT/C, the OTA charge sampled onto C_CAL, and their total, "
                  "with the loop gain K of each run."),
    }
    for number_, plot in enumerate(PLOTS, start=1):
        if plot == "core":
            if "core" in drawn:
                text.append("![Drawn blocks](datasheet/core.png)")
                text.append(f"*Figure {number_}. The drawn blocks: {words(drawn['core'])}, each "
                            "by its own Magic script and rendered by layout/render.py (pictures "
                            f"of commit {pictures}), not to one scale.*")
            else:
                text.append(f"*Figure {number_}, the drawn blocks, was skipped in this run of "
                            "plots.py; the pictures are in doc/layout.*")
            continue
        name, title, words_ = captions[plot]
        if plot in drawn:
            found, source, cells = drawn[plot]
            if plot == "lock":
                words_ += (" Dashed lines are the model bench's record." if "model" in source
                           else " The model bench is not in these runs.")
            runs = list(dict.fromkeys(folder.parents[2] for _, _, folder in found))
            places = words(f"`{run}`" for run in runs)
            text.append(f"![{title}](datasheet/{name})")
            text.append(f"*Figure {number_}. {words_} "
                        f"Source: {source}, at {conditions_of(found)}, from the {run_kind(runs)} "
                        f"folder {places}, commit {commit}. {cells}*")
        else:
            text.append(f"*Figure {number_}, {title.lower()}, was skipped in this run of "
                        "plots.py.*")
    return "\n\n".join(paragraph(part) for part in text) + "\n"


def git(root, *arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=root, check=True, capture_output=True,
                              text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)}: {error}") from error


def current_commit(root):
    """Short hash of HEAD, marked when files other than the datasheet's own differ from it."""
    changes = git(root, "status", "--porcelain", "--", ".", ":!doc/datasheet.md",
                  ":!doc/datasheet")
    return git(root, "rev-parse", "--short", "HEAD") + " with uncommitted changes" * bool(changes)


def layout_commit(root, layout):
    commit = git(root, "log", "-1", "--format=%h", "--", str(layout))
    if not commit:
        raise DatasheetError(f"{layout}: no commit holds these pictures")
    return commit


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("runs", nargs="+", metavar="RUN",
                        help="build/signoff/whiteslope, or a signoff sim --out folder")
    parser.add_argument("--skip", default="", help=f"plots to leave out: {', '.join(PLOTS)}")
    parser.add_argument("--commit", help="commit that made the runs (default: HEAD)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "whiteslope.toml"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--layout", default=str(ROOT / "doc" / "layout"))
    args = parser.parse_args(argv[1:])
    skip = {name for name in args.skip.split(",") if name}
    try:
        if unknown := skip - set(PLOTS):
            raise DatasheetError(f"--skip names no plot {words(sorted(unknown))}; there are "
                                 f"{words(PLOTS)}")
        corners, rows, cells = read_config(args.config, Path(args.root))
        values = read_values(args.runs, corners, rows)
        commit = args.commit or current_commit(Path(args.root))
        pictures = None if "core" in skip else layout_commit(Path(args.root), args.layout)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)

        def stamp(found):
            conditions_ = list(dict.fromkeys(corner for corner, _, _ in found))
            return f"{', '.join(conditions_)}, commit {commit}"

        drawn = {}
        for plot, draw in (("ramp", plot_ramp), ("lock", plot_lock), ("noise", plot_noise)):
            if plot not in skip:
                bench = {"ramp": "inl", "lock": "acquire", "noise": "noise"}[plot]
                drawn[plot] = (*draw(args.runs, corners, out, stamp), cell_note(args.runs, [bench]))
        if "core" not in skip:
            drawn["core"] = plot_core(cells, args.layout, out, pictures)

        lines = characteristics(rows, values, corners, args.runs)
        benches = list(dict.fromkeys(line[-1] for line in lines if line[2] != "not run"))
        note = cell_note(args.runs, benches)
        ran = [corner for corner in corners
               if any(entry[0] == corner for entries in values.values() for entry in entries)]
        replace_between(args.datasheet, TABLE_BEGIN, TABLE_END,
                        table_text(lines, args.runs, commit, note, ran))
        replace_between(args.datasheet, FIGURES_BEGIN, FIGURES_END,
                        figure_text(drawn, commit, pictures))
    except DatasheetError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    measured = sum(line[2] != "not run" for line in lines)
    print(f"{args.datasheet}: {measured} of {len(lines)} rows from {words(args.runs)}, "
          f"plots {words([plot for plot in PLOTS if plot in drawn]) if drawn else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
