import csv
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE_FOLDER = Path(__file__).resolve().parent / "tables"
DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss")
NUMERIC = ["vgs", "id_per_um", "gm_id", "gm", "gds", "gmb", "cgg", "ft_hz", "vth", "vdsat"]

# in weak inversion these grow by up to half over one 10 mV step, so they are interpolated on a log scale
LOG_SCALE = ("id_per_um", "gds", "gmb")
LINEAR_SCALE = ("vgs", "gm_id", "cgg", "vth", "vdsat")


class TableError(ValueError):
    pass


@lru_cache(maxsize=None)
def load_table(device, corner):
    if device not in DEVICES or corner not in CORNERS:
        raise TableError(f"no table for device {device!r} at corner {corner!r}")
    path = TABLE_FOLDER / f"{device}_{corner}.csv"
    if not path.is_file():
        raise TableError(f"missing table {path}; run design/gmid/sweep.py")

    # rows to curves keyed by l, vds, vsb
    with path.open() as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        rows = list(reader)
    if not rows:
        raise TableError(f"{path} has no rows")

    curves = {}
    for number, row in enumerate(rows, start=1):
        try:
            if (row["device"], row["corner"]) != (device, corner):
                raise ValueError(f"holds {row['device']} {row['corner']}")
            key = (float(row["l_um"]), float(row["vds"]), float(row["vsb"]))
            values = [float(row[name]) for name in NUMERIC]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: cannot read data row {number}: {error}") from error
        curve = curves.setdefault(key, {name: [] for name in NUMERIC})
        for name, value in zip(NUMERIC, values):
            curve[name].append(value)

    for key, curve in curves.items():
        for name in NUMERIC:
            curve[name] = np.array(curve[name])
        if np.any(np.diff(curve["vgs"]) <= 0):
            raise TableError(f"{path}: gate voltages at {key} are not in rising order")
    return curves


def table_values(device, corner, name):
    keys = load_table(device, corner).keys()
    position = {"l_um": 0, "vds": 1, "vsb": 2}[name]
    return sorted({key[position] for key in keys})


def find_curve(device, corner, l_um, vds, vsb):
    curves = load_table(device, corner)
    for (length, drain, bulk), curve in curves.items():
        if math.isclose(length, l_um, abs_tol=1e-9) and math.isclose(drain, vds, abs_tol=1e-9) \
                and math.isclose(bulk, vsb, abs_tol=1e-9):
            return curve
    raise TableError(
        f"{device} {corner}: no curve at l={l_um} um, vds={vds} V, vsb={vsb} V; the table holds"
        f" l {table_values(device, corner, 'l_um')}, vds {table_values(device, corner, 'vds')},"
        f" vsb {table_values(device, corner, 'vsb')}"
    )


def falling_tail(values):
    start = len(values) - 1
    while start > 0 and values[start - 1] > values[start]:
        start -= 1
    return start


def locate(axis, target, what):
    if not axis[0] <= target <= axis[-1]:
        raise TableError(f"{what} {target:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    upper = int(np.searchsorted(axis, target, side="left"))
    if upper == 0:
        return 0, 0.0
    lower = upper - 1
    return lower, (target - axis[lower]) / (axis[upper] - axis[lower])


def lookup(device, corner, l_um, vds, vsb, gm_id=None, vgs=None, id_per_um=None):
    given = [name for name, value in (("gm_id", gm_id), ("vgs", vgs), ("id_per_um", id_per_um)) if value is not None]
    if len(given) != 1:
        raise TableError(f"give exactly one of gm_id, vgs, id_per_um (got {given or 'none'})")
    curve = find_curve(device, corner, l_um, vds, vsb)
    where = f"{device} {corner} l={l_um} vds={vds} vsb={vsb}:"

    # gm/ID is only single-valued above its weak-inversion peak
    if gm_id is not None:
        start = falling_tail(curve["gm_id"])
        indices = np.arange(start, len(curve["gm_id"]))[::-1]
        position, fraction = locate(curve["gm_id"][indices], gm_id, f"{where} gm/ID")
    elif vgs is not None:
        indices = np.arange(len(curve["vgs"]))
        position, fraction = locate(curve["vgs"], vgs, f"{where} vgs")
    else:
        indices = np.arange(len(curve["id_per_um"]))
        if np.any(np.diff(curve["id_per_um"]) <= 0):
            raise TableError(f"{where} drain current does not rise with vgs")
        low, high = curve["id_per_um"][0], curve["id_per_um"][-1]
        if not low <= id_per_um <= high:
            raise TableError(f"{where} id_per_um {id_per_um:g} is outside the table ({low:g} to {high:g})")
        position, fraction = locate(np.log(curve["id_per_um"]), math.log(id_per_um), f"{where} log id_per_um")

    # interpolate between the two rows
    first = indices[position]
    second = indices[min(position + 1, len(indices) - 1)]
    point = {}
    for name in LINEAR_SCALE:
        point[name] = float((1 - fraction) * curve[name][first] + fraction * curve[name][second])
    for name in LOG_SCALE:
        low, high = curve[name][first], curve[name][second]
        if low <= 0 or high <= 0:
            raise TableError(f"{where} non-positive {name} near the requested point")
        point[name] = math.exp((1 - fraction) * math.log(low) + fraction * math.log(high))

    # requested value exactly, then derived values
    if gm_id is not None:
        point["gm_id"] = float(gm_id)
    if vgs is not None:
        point["vgs"] = float(vgs)
    if id_per_um is not None:
        point["id_per_um"] = float(id_per_um)
    point["gm"] = point["gm_id"] * point["id_per_um"]
    point["ft_hz"] = point["gm"] / (2 * math.pi * point["cgg"])
    return point
