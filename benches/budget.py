from pathlib import Path

import budget_model
import lowpass
from budget_model import BudgetError, Figures

DECK = "budget_conveyors"
CODE = 7
CONVEYORS = {
    "pos": {"bench": "pos_bench", "x_resistor": "xr1", "z": True},
    "neg": {"bench": "neg_bench", "x_resistor": "xr2", "z": True},
    "buffer": {"bench": "buffer_bench", "x_resistor": None, "z": False},
}
FIGURES = {
    "epsilon": ("epsilon", "pct", 100),
    "r_x": ("rx", "ohm", 1),
    "r_y": ("ry", "kohm", 1e-3),
    "r_z": ("rz", "kohm", 1e-3),
    "x_pole_hz": ("xpole", "mhz", 1e-6),
    "mirror_pole_hz": ("mirror_pole", "mhz", 1e-6),
}


def benches(conveyor):
    names = {"drive": f"x{conveyor}_y", "inject": f"x{conveyor}_x"}
    if CONVEYORS[conveyor]["z"]:
        names["hold"] = f"x{conveyor}_z"
    return names


def vector_names(conveyor):
    names = benches(conveyor)
    drive, inject = names["drive"], names["inject"]
    vectors = [f"v({drive}.y)", f"v({drive}.xc)", f"i(v.{drive}.vy)", f"i(v.{drive}.vmx)"]
    vectors += [f"v({inject}.xc)", f"i(v.{inject}.vmx)"]
    if "hold" in names:
        vectors += [f"i(v.{drive}.vmz)", f"v({names['hold']}.zc)", f"i(v.{names['hold']}.vmz)"]
    else:
        vectors.append(f"v({inject}.xc.d4)")
    return vectors


def vector(vectors, name):
    if name not in vectors:
        raise BudgetError(f"no vector {name}")
    return vectors[name]


def conveyor_figures(conveyor, frequency, vectors, injected):
    names = benches(conveyor)
    drive, inject = names["drive"], names["inject"]

    # y driven, x and z loaded
    v_y = vector(vectors, f"v({drive}.y)")
    v_x = vector(vectors, f"v({drive}.xc)")
    i_y = -vector(vectors, f"i(v.{drive}.vy)")
    i_x = vector(vectors, f"i(v.{drive}.vmx)")
    epsilon = budget_model.tracking_error(v_x, v_y)
    r_y = budget_model.parallel_resistance(v_y, i_y, f"{conveyor} y")
    x_pole = budget_model.pole(frequency, v_x / v_y)

    # current into x, y held
    i_in = injected - vector(vectors, f"i(v.{inject}.vmx)")
    r_x = budget_model.parallel_resistance(vector(vectors, f"v({inject}.xc)"), i_in, f"{conveyor} x")

    # source in series with z, y held
    r_z = None
    if "hold" in names:
        hold = names["hold"]
        i_z = -vector(vectors, f"i(v.{hold}.vmz)")
        r_z = budget_model.parallel_resistance(vector(vectors, f"v({hold}.zc)"), i_z, f"{conveyor} z")

    # The buffer has no z, and the current of its 2 pF load vanishes at 100 kHz.
    # Its mirror pole is read at the diode node against a current into x, all
    # of which flows through T2 into that diode at low frequency.
    if "hold" in names:
        mirror = vector(vectors, f"i(v.{drive}.vmz)") / i_x
    else:
        mirror = vector(vectors, f"v({inject}.xc.d4)") / i_in
    mirror_pole = budget_model.pole(frequency, mirror)

    return Figures(epsilon, r_x, r_y, r_z, x_pole, mirror_pole)


def model_vectors(solution):
    vectors = {f"v({name})": values for name, values in solution.voltages.items()}
    vectors.update({f"i({name})": values for name, values in solution.currents.items()})
    return vectors


def figure_name(conveyor, field, kind=""):
    name, unit, _ = FIGURES[field]
    return f"{conveyor}_{name}{kind}_{unit}"


def report(conveyor, figures, kind=""):
    for field, value in figures._asdict().items():
        if value is not None:
            lowpass.report(figure_name(conveyor, field, kind), value * FIGURES[field][2])


def run(text, columns, reads):
    head, end, tail = text.rpartition("\n.endc")
    if not end:
        raise BudgetError(f"{DECK}.sp has no .endc")
    control = [f"wrdata budget_ac.txt {' '.join(columns)}"] + [f"print {read}" for read in reads]
    log = lowpass.ngspice(head + "\n" + "\n".join(control) + end + tail, DECK)
    return log, budget_model.parse_reads(log), lowpass.record("budget_ac.txt", columns)


def conveyor_devices(devices, path):
    prefix = f"{path}."
    return {
        device.path.removeprefix(prefix): device
        for device in devices
        if device.path.startswith(prefix) and device.kind in budget_model.TRANSISTOR_CELLS
    }


def figures():
    text = lowpass.deck(DECK, CODE)
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    subcircuits = budget_model.read_subcircuits(netlist, text)

    # every bench flattened, its ports at AC ground
    devices = {}
    for conveyor, setup in CONVEYORS.items():
        for bench in benches(conveyor).values():
            devices[bench] = budget_model.flatten(subcircuits, setup["bench"], bench)

    # one run for the sweeps and the operating point
    columns = [name for conveyor in CONVEYORS for name in vector_names(conveyor)]
    reads = [read for bench in devices.values() for read in budget_model.operating_point_reads(bench)]
    log, values, record = run(text, columns, reads)
    print(f"operating point at {lowpass.analysis_temperatures(log)} C, trim code {CODE}")

    pairs = {}
    for conveyor, setup in CONVEYORS.items():
        names = benches(conveyor)
        injected = budget_model.value(values, f"@i.{names['inject']}.ix[acmag]")
        measured = conveyor_figures(conveyor, record.scale, record.vectors, injected)

        # nodal equations of each bench, read the same way
        vectors = {}
        for bench in names.values():
            model = budget_model.build_model(devices[bench], values)
            vectors.update(model_vectors(model.solve(record.scale)))
        modelled = conveyor_figures(conveyor, record.scale, vectors, injected)

        # chapter's closed forms
        transistors = {
            name: budget_model.device_values(device, values)
            for name, device in conveyor_devices(devices[names["drive"]], f"{names['drive']}.xc").items()
        }
        x_conductance = 0.0
        if setup["x_resistor"]:
            resistance = budget_model.value(values, f"@n.{names['drive']}.{setup['x_resistor']}.nr1[r_dc]")
            if resistance <= 0:
                raise BudgetError(f"the x resistor of {conveyor} reads {resistance} Ohm")
            x_conductance = 1 / resistance
        chapter = budget_model.chapter_figures(transistors, x_conductance)

        report(conveyor, measured)
        report(conveyor, modelled, "_model")
        report(conveyor, chapter, "_chapter")
        for field in Figures._fields:
            if getattr(measured, field) is None:
                continue
            name = f"{conveyor}_{FIGURES[field][0]}"
            pairs[name] = (getattr(modelled, field), getattr(measured, field))
            lowpass.report(f"{name}_error_pct", budget_model.relative_error_pct(*pairs[name], name))

    # worst of the model against ngspice
    name, error = budget_model.worst_error(pairs)
    print(f"worst error in {name}")
    lowpass.report("worst_error_pct", error)


if __name__ == "__main__":
    lowpass.main(figures)
