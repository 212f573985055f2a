import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import psrr  # noqa: E402

BUILD = ROOT / "build"
FC_RUN = BUILD / "signoff" / "conveyor_lowpass" / "spec" / "fc"
STEP_RUN = BUILD / "step" / "spec" / "step"
PSRR_RUN = BUILD / "psrr" / "spec" / "psrr"
RECORDS = ROOT / "model" / "records.csv"
LAYOUT = BUILD / "layout" / "filter_core.gds"
LAYOUT_CELL = "filter_core"
LAYER_PROPERTIES = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = 16
FC_LIMITS_MHZ = (9.4, 10.6)
THD_LIMIT_DB = -45
SIZE_INCHES = (6, 3.6)
DPI = 100


class PlotError(Exception):
    pass


class Records(NamedTuple):
    source: str
    values: dict
    missed: dict


class Series(NamedTuple):
    points: list
    missed: list


# readers


def chosen_code(run, corner):
    log = Path(run, corner, "command.log")
    if not log.is_file():
        raise PlotError(f"no log {log}")
    codes = re.findall(r"^code = (\d+)", log.read_text(), flags=re.M)
    if len(codes) != 1:
        raise PlotError(f"no single trim code in {log}")
    return int(codes[0])


def search_sweep(run, corner, code):
    try:
        record = measure.read_wrdata(Path(run, corner, f"search_{code}"), ["v(out)"])
    except measure.MeasurementError as error:
        raise PlotError(str(error)) from error
    return record.scale, record.vectors["v(out)"]


def finished_record(run, corner, name, columns, last_figure):
    # a record is drawn only when its run printed its last figure
    folder = Path(run, corner)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"no log {log}")
    if not re.search(rf"^{last_figure} = \S+", log.read_text(), flags=re.M):
        raise PlotError(f"{log} has no {last_figure}, so the run did not finish")
    try:
        return measure.read_wrdata(folder / name, columns)
    except measure.MeasurementError as error:
        raise PlotError(str(error)) from error


def step_record(run, corner):
    return finished_record(run, corner, "step.txt", ["v(out)", "v(in)"], "settle_ns")


def psrr_record(run, corner):
    record = finished_record(run, corner, "psrr.txt", psrr.COLUMNS, "psrr_worst_db")
    try:
        rejection = psrr.rejection_db(record.scale, record.vectors["v(out)"], record.vectors["v(vdd)"])
    except measure.MeasurementError as error:
        raise PlotError(f"{Path(run, corner, 'psrr.txt')}: {error}") from error
    return record.scale, rejection


def read_records(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no model records {path}; make model-records writes them")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path} does not begin with its comment line")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != ["corner", "figure", "value"]:
        raise PlotError(f"{path} has no corner,figure,value header")

    values, missed = {}, {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != 3:
            raise PlotError(f"{path}:{number}: {len(row)} fields where 3 are expected")
        corner, figure, value = row
        if corner not in CORNERS:
            raise PlotError(f"{path}:{number}: unknown corner {corner!r}")
        if (corner, figure) in values or (corner, figure) in missed:
            raise PlotError(f"{path}:{number}: {figure} at {corner} repeats")
        if value.startswith("missed:"):
            missed[corner, figure] = value.removeprefix("missed:").strip()
            continue
        try:
            number_value = float(value)
        except ValueError as error:
            raise PlotError(f"{path}:{number}: cannot read {value!r}") from error
        if not math.isfinite(number_value):
            raise PlotError(f"{path}:{number}: {value!r} is not finite")
        values[corner, figure] = number_value
    source = lines[0].lstrip("#").strip().removeprefix("written by model/records.py from ")
    return Records(source, values, missed)


def record_series(records, corner, pattern, scale=1.0):
    # figures named by one number each, as (number times scale, value), with the missed numbers apart
    name = re.compile(pattern)
    points, missed = [], []
    for (row_corner, figure), value in records.values.items():
        found = name.fullmatch(figure)
        if row_corner == corner and found:
            points.append((int(found.group(1)) * scale, value))
    for row_corner, figure in records.missed:
        found = name.fullmatch(figure)
        if row_corner == corner and found:
            missed.append(int(found.group(1)) * scale)
    if not points and not missed:
        raise PlotError(f"the model records hold no {pattern} at {corner}")
    return Series(sorted(points), sorted(missed))


def model_codes(records, corner):
    series = record_series(records, corner, r"fc_model_code(\d\d)_mhz")
    codes = [int(code) for code, _ in series.points]
    if codes != list(range(CODES)) or series.missed:
        raise PlotError(f"the model records lack codes at {corner}: found {codes}, missed {series.missed}")
    return [value for _, value in series.points]


# plots


def new_axis():
    return plt.subplots(figsize=SIZE_INCHES, dpi=DPI)


def finish(figure, axis, title, target):
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def response_plot(run, title, target):
    figure, axis = new_axis()
    for corner in CORNERS:
        code = chosen_code(run, corner)
        frequency, gain = search_sweep(run, corner, code)
        axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{corner}, code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-50, 3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, axis, title, target)


def trim_plot(run, records_path, title, target):
    records = None
    if Path(records_path).exists():
        records = read_records(records_path)
    else:
        print(f"trim: no model records at {records_path}, so the model's codes are left out")

    figure, axis = new_axis()
    codes = np.arange(CODES)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        cutoff = []
        for code in codes:
            frequency, gain = search_sweep(run, corner, code)
            cutoff.append(measure.ac_figures(frequency, gain).f3db_hz / 1e6)
        axis.plot(codes, cutoff, marker="o", color=colour, label=f"{corner}, 27 C, 1.2 V")
        if records is not None:
            axis.plot(codes, model_codes(records, corner), linestyle="none", marker="x", color=colour,
                      label=f"{corner}, model at the corner's point")
    axis.axhspan(*FC_LIMITS_MHZ, color="green", alpha=0.1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2 if records is not None else 1)
    if records is not None:
        title = f"{title}\nmodel: {records.source}"
    finish(figure, axis, title, target)


def thd_plot(records_path, pattern, scale, xlabel, logarithmic, target):
    records = read_records(records_path)
    figure, axis = new_axis()
    missed_points = []
    for index, corner in enumerate(CORNERS):
        series = record_series(records, corner, pattern, scale)
        if series.points:
            x, y = zip(*series.points)
            axis.plot(x, y, marker="o", color=f"C{index}", label=corner)
        missed_points += [(corner, x) for x in series.missed]

        # a missed point sits on the top edge, in its corner's colour
        if series.missed:
            axis.plot(series.missed, [1.0] * len(series.missed), linestyle="none", marker="v", color=f"C{index}",
                      clip_on=False, transform=axis.get_xaxis_transform())
    axis.axhline(THD_LIMIT_DB, color="red", linestyle="--", label=f"limit, {THD_LIMIT_DB} dB")
    if missed_points:
        axis.plot([], [], linestyle="none", marker="v", color="grey", label="missed, on the top edge")
        print(f"{Path(target).name}: missed " + ", ".join(f"{corner} at {x:g}" for corner, x in missed_points))
    if logarithmic:
        axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("THD (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, axis, f"model, {records.source}", target)


def thd_amplitude_plot(records_path, target):
    thd_plot(records_path, r"thd_(\d{3})mvpp_db", 1, "amplitude at 1 MHz (mVpp)", False, target)


def thd_frequency_plot(records_path, target):
    thd_plot(records_path, r"thd_(\d{5})khz_db", 1e-3, "frequency at 200 mVpp (MHz)", True, target)


def step_plot(run, title, target):
    figure, axis = new_axis()
    for index, corner in enumerate(CORNERS):
        record = step_record(run, corner)
        time = record.scale * 1e6
        axis.plot(time, record.vectors["v(out)"], color=f"C{index}", label=f"{corner}, out")
        axis.plot(time, record.vectors["v(in)"], color=f"C{index}", linestyle=":", linewidth=0.8)
    axis.plot([], [], color="grey", linestyle=":", label="in, behind 50 Ohm")
    axis.set_xlim(1.5, 8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, axis, title, target)


def psrr_plot(run, title, target):
    figure, axis = new_axis()
    for corner in CORNERS:
        frequency, rejection = psrr_record(run, corner)
        axis.semilogx(frequency, rejection, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, axis, title, target)


def layout_plot(gds, cell_name, title, target):
    gds = Path(gds)
    if not gds.is_file():
        print(f"layout: no {gds}, so no layout plot")
        return False
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise PlotError(f"no layer properties {properties}")
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise PlotError(f"the klayout module cannot be imported: {error}") from error

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise PlotError(f"{gds} has no cell {cell_name}")
    view.select_cell(cell.cell_index(), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # KLayout draws the picture and matplotlib adds the title and the scale
    box = cell.dbbox()
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder, "layout.png")
        view.save_image(str(picture), 560, 300)
        image = plt.imread(picture)
    figure, axis = new_axis()
    axis.imshow(image)
    axis.set_axis_off()
    axis.text(0.0, -0.04, f"{cell_name}, {box.width():.1f} um x {box.height():.1f} um", transform=axis.transAxes,
              fontsize=8, va="top")
    finish(figure, axis, title, target)
    return True


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(arguments):
    if len(arguments) > 1:
        print("usage: plots.py [OUTPUT_FOLDER]", file=sys.stderr)
        return 2
    output = Path(arguments[0]) if arguments else ROOT / "doc"
    revision = commit()
    signoff = f"signoff run, extracted core, commit {revision}, 27 C and 1.2 V"
    plots = {
        "response.png": lambda target: response_plot(FC_RUN, signoff, target),
        "trim.png": lambda target: trim_plot(FC_RUN, RECORDS, signoff, target),
        "thd_amplitude.png": lambda target: thd_amplitude_plot(RECORDS, target),
        "thd_frequency.png": lambda target: thd_frequency_plot(RECORDS, target),
        "step.png": lambda target: step_plot(STEP_RUN, f"make step, extracted core, commit {revision}", target),
        "psrr.png": lambda target: psrr_plot(PSRR_RUN, f"make psrr, extracted core, commit {revision}", target),
        "layout.png": lambda target: layout_plot(LAYOUT, LAYOUT_CELL, f"{LAYOUT.relative_to(ROOT)}, commit {revision}", target),
    }

    failed = []
    for name, plot in plots.items():
        try:
            written = plot(output / name)
        except (PlotError, measure.MeasurementError, OSError) as error:
            print(f"{name} failed: {error}", file=sys.stderr)
            failed.append(name)
            continue
        if written is not False:
            print(f"wrote {output / name}")
    if failed:
        print(f"not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
