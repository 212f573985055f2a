import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim_headroom import CONTRIBUTIONS, HEADROOM_DEVICES, POINTS, TEMPERATURES, temperature_label  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
NAMES = {
    "excess_phase": "conveyors' excess phase",
    "x_pole": "x poles",
    "mirror_pole": "mirror poles",
    "z_pole": "z ports (r_z, c_z, g_z)",
    "x_inductance": "x inductance",
    "v1": "non-MIM capacitance on v1",
    "v2": "non-MIM capacitance on v2",
    "bit_nodes": "open bits' capacitance",
    "other": "other conveyor parameters and nodes",
}
MODELS = [("all", "model, all"), ("mim", "model, MIM ratio alone")] + [
    (name, f"without {NAMES[name]}") for name in ("excess_phase",) + CONTRIBUTIONS]


class TableError(RuntimeError):
    pass


class Log:
    def __init__(self, figures):
        self.figures = figures


def read_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise TableError(f"{path}: cannot read {line.strip()!r}") from error
        if not math.isfinite(value):
            raise TableError(f"{path}: {match.group(1)} is not finite")
        if match.group(1) in figures:
            raise TableError(f"{path}: {match.group(1)} is printed twice")
        figures[match.group(1)] = value
    if not figures:
        raise TableError(f"{path} holds no figures")
    return Log(figures)


def figure(logs, corner, name):
    if name not in logs[corner].figures:
        raise TableError(f"{corner} has no {name}")
    return logs[corner].figures[name]


def step_ratio(steps):
    """The largest of the corners' largest steps over the least of them."""
    values = list(steps.values())
    if len(values) < 2 or any(not (math.isfinite(value) and value > 0) for value in values):
        raise TableError(f"the largest steps {steps} must be two or more positive values")
    return max(values) / min(values)


def row(cells, widths):
    return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()


def table(header, rows):
    widths = [max(len(str(line[index])) for line in [header] + rows) for index in range(len(header))]
    return "\n".join([row(header, widths), row(["-" * width for width in widths], widths)] + [row(line, widths) for line in rows])


def trim_table(logs):
    corners = list(logs)
    header = ["case", *[f"{corner} span" for corner in corners], *[f"{corner} step %" for corner in corners], "step ratio"]

    def line(text, span, step):
        steps = {corner: figure(logs, corner, step) for corner in corners}
        return [text, *[f"{figure(logs, corner, span):.4f}" for corner in corners], *[f"{steps[corner]:.3f}" for corner in corners],
                f"{step_ratio(steps):.3f}"]

    rows = [line("transistors", "transistor_span", "transistor_step_pct")]
    rows += [line(text, f"model_{name}_span", f"model_{name}_step_pct") for name, text in MODELS]
    shares = [[f"share of {NAMES[name]}", *[f"{figure(logs, corner, f'share_{name}_span'):+.4f}" for corner in corners],
               *[f"{figure(logs, corner, f'share_{name}_step_pct'):+.3f}" for corner in corners]]
              for name in ("excess_phase",) + CONTRIBUTIONS]
    return "\n\n".join([table(header, rows), table(["contribution", *header[1:-1]], shares)])


def headroom_table(logs, corner):
    labels = [temperature_label(temp) for temp in TEMPERATURES]
    supplies = {figure(logs, corner, f"vdd_{label}_v") for label in labels}
    if len(supplies) != 1:
        raise TableError(f"{corner} ran its headroom at {sorted(supplies)} V")
    columns = [(temp, label, point) for temp, label in zip(TEMPERATURES, labels) for point in POINTS]
    header = ["device", *[f"{temp} C {point.replace('_', ' ')}" for temp, _, point in columns]]

    rows = []
    for block, devices in HEADROOM_DEVICES.items():
        for device in devices:
            key = lambda label, point: f"margin_{block}_{device}_{point}_{label}_mv"  # noqa: E731
            rows.append([f"{block} {device[1:].upper()}",
                         *[f"{figure(logs, corner, key(label, point)):.1f}" for _, label, point in columns]])

    levels = []
    for block in HEADROOM_DEVICES:
        for name, text, digits in (("y_{}_peak_{}_v", "y at its peak, V", 3),
                                   ("g_{}_peak_{}_v", "g at the y peak, V", 3),
                                   ("vgs1_{}_{}_mv", "VGS1 at the y peak, mV", 1),
                                   ("vgs1_tied_{}_{}_mv", "VGS1 with the body on the source, mV", 1),
                                   ("body_share_{}_{}_pct", "body effect in VGS1, %", 1)):
            levels.append([f"{block} {text}", *[f"{figure(logs, corner, name.format(block, label)):.{digits}f}" for label in labels]])
    title = f"{corner} at {supplies.pop():g} V, vds - vdsat in mV"
    parts = [title + "\n" + table(header, rows)]
    parts.append(table(["level", *[f"{temp} C" for temp in TEMPERATURES]], levels))
    return "\n\n".join(parts)


def main(arguments):
    logs = {}
    for argument in arguments:
        corner, _, path = argument.partition("=")
        if corner not in CORNERS or not path:
            raise TableError(f"expected CORNER=PATH with a corner of {CORNERS}, got {argument!r}")
        logs[corner] = read_log(path)
    if sorted(logs) != sorted(CORNERS):
        raise TableError(f"the table needs {CORNERS}, got {sorted(logs)}")
    logs = {corner: logs[corner] for corner in CORNERS}
    print(trim_table(logs))
    for corner in CORNERS:
        print()
        print(headroom_table(logs, corner))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"trim and headroom table failed: {error}", file=sys.stderr)
        raise SystemExit(1)
