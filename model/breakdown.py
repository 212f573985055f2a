import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import budget_model  # noqa: E402
import filter_model  # noqa: E402
import lowpass  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from filter_model import Filter  # noqa: E402

# parameters that move together, substituted one group at a time
GROUPS = {
    "tracking": ("epsilon",),
    "x_pole": ("x_pole_hz",),
    "r_x": ("r_x", "l_x"),
    "current_gain": ("alpha",),
    "mirror_pole": ("mirror_pole_hz",),
    "z_port": ("r_z", "c_z", "g_z"),
    "y_port": ("r_y", "c_y", "y_current"),
}
FREQUENCY = np.logspace(5, 8, 601)
SEEDS = 30


def substitute(base, other, conveyor, group):
    fields = {field: getattr(other[conveyor], field) for field in GROUPS[group]}
    return {**base, conveyor: base[conveyor]._replace(**fields)}


def shares(passives, low, high):
    # fc with every parameter at low, then one group at a time from high
    def fc(conveyors, bank=passives[0]):
        return filter_model.response_figures(Filter(bank, **conveyors), FREQUENCY).f3db_hz

    reference = fc(low)
    table = {"all": fc(high, passives[1]) / reference - 1, "passives": fc(low, passives[1]) / reference - 1}
    for conveyor in low:
        for group in GROUPS:
            if conveyor == "buffer" and group in ("current_gain", "mirror_pole", "z_port"):
                continue
            table[f"{conveyor}_{group}"] = fc(substitute(low, high, conveyor, group)) / reference - 1
    return reference, table


def mismatch_header(seed):
    # the kit's mismatch sections, drawn with a seed of the bench's own
    text = lowpass.header(nominal=True)
    text, count = re.subn(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+)$", r"\1_mismatch", text, flags=re.M)
    if count != 5:
        raise lowpass.BenchError(f"the header has {count} library sections with mismatch, not 5")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise lowpass.BenchError("the header has no single seed option")
    return text


def at_point(run, vdd=None, nominal=False, seed=None, temp=None):
    # the model's benches read the header, so each point gets a header of its own
    folder = Path(lowpass.environment("SIGNOFF_DIR"))
    path = folder / f"header_{temp}_{vdd}_{int(nominal)}_{seed}.spice"
    path.write_text(mismatch_header(seed) if seed else lowpass.header(temp=temp, vdd=vdd, nominal=nominal))
    saved = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        return run()
    finally:
        os.environ["SIGNOFF_HEADER"] = saved


def blocks_at(code, centre, swing, vdd=None, nominal=False, seed=None):
    wiring = lowpass.extracted_loads()
    return at_point(lambda: model.run_blocks(code, centre, swing, wiring)[0], vdd, nominal, seed)


def passives_at(circuit, code, loads, vdd=None):
    wiring = lowpass.extracted_loads()
    return at_point(lambda: model.with_wiring(model.run_passives(circuit, [code], *loads)[0], wiring), vdd)


def figures():
    levels = model.parameters((lowpass.ROOT / "benches" / "levels.inc").read_text())
    centre = model.parameter(levels, "vin_dc")
    swing = model.parameter(levels, "vin_pp") / 2

    code, _ = lowpass.search_code()
    lowpass.report("code", code)
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    circuit = model.filter_circuit(budget_model.read_subcircuits(netlist, lowpass.schematic_core(wires=False)), model.SCHEMATIC_CELL)
    loads = model.parameter(levels, "rsource"), model.parameter(levels, "cload")
    passives = {vdd: passives_at(circuit, code, loads, vdd) for vdd in (None, 1.08, 1.32)}

    # supply: from 1.08 V to 1.32 V at the point's temperature
    low = blocks_at(code, centre, swing, vdd=1.08)
    high = blocks_at(code, centre, swing, vdd=1.32)
    reference, table = shares((passives[1.08], passives[1.32]), low, high)
    lowpass.report("supply_fc_low_mhz", reference / 1e6)
    for name, value in table.items():
        lowpass.report(f"supply_{name}_pct", 100 * value)
    for name in low:
        for field in ("epsilon", "x_pole_hz", "r_x", "alpha", "r_y", "r_z"):
            if name == "buffer" and field in ("alpha", "r_z"):
                continue
            for label, conveyors in (("low", low), ("high", high)):
                lowpass.report(f"{name}_{field}_{label}", getattr(conveyors[name], field))

    # mismatch at the typical corner: each seed against the same corner without it
    if lowpass.environment("SIGNOFF_CORNER") != "tt":
        return
    nominal = blocks_at(code, centre, swing, nominal=True)
    spread = {}
    for seed in range(1, SEEDS + 1):
        # The kit's rppd is not reciprocal under mismatch, which the model's
        # passive reading refuses, so the passives stay nominal here.
        sample = blocks_at(code, centre, swing, seed=seed)
        reference, table = shares((passives[None], passives[None]), nominal, sample)
        for name, value in table.items():
            spread.setdefault(name, []).append(100 * value)
    lowpass.report("mismatch_fc_nominal_mhz", reference / 1e6)
    lowpass.report("mismatch_seeds", SEEDS)
    for name, values in spread.items():
        lowpass.report(f"mismatch_{name}_mean_pct", float(np.mean(values)))
        lowpass.report(f"mismatch_{name}_sigma_pct", float(np.std(values, ddof=1)))


if __name__ == "__main__":
    try:
        figures()
    except (lowpass.BenchError, measure.MeasurementError, OSError, KeyError) as error:
        print(f"breakdown bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)
