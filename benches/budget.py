from pathlib import Path

import budget_model
import lowpass
from budget_model import BudgetError, Figures, Loads

DECK = "budget_conveyors"
CODE = 7
CONVEYORS = {
    "pos": {"cell": "ccii_pos", "z": True, "x_resistor": ("xr1a", "xr1b", "xr1c"), "x_load": ("cparasitic", "xw1"),
            "z_load": (("xrqa", "xrqb"), "xc1")},
    "neg": {"cell": "ccii_neg", "z": True, "x_resistor": ("xr2a", "xr2b", "xr2c"), "x_load": ("cparasitic", "xw1")},
    "buffer": {"cell": "ccii_buffer", "z": False, "x_load": ("c", "cload"), "compensation": "xcc"},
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


def passive_read(kind, path):
    if kind == "rppd":
        return f"@n.{path}.nr1[r_dc]"
    if kind in ("cparasitic", "cap_cmim"):
        return f"@c.{path}.c1[capacitance]"
    if kind == "c":
        return f"@c.{path}[capacitance]"
    raise BudgetError(f"no read for a {kind}")


class Setup:
    def __init__(self, conveyor, subcircuits):
        setup = CONVEYORS[conveyor]
        self.conveyor = conveyor
        self.drive = benches(conveyor)["drive"]
        self.devices = budget_model.transistors(subcircuits, setup["cell"])
        self.bias = {
            name: found
            for name, found in budget_model.transistors(subcircuits, "bias_tree").items()
            if name in budget_model.BIAS_DEVICES
        }
        self.wiring = budget_model.wiring(self.devices)

        # passives on the conveyor's pins, each with the read ngspice answers
        self.passives = {}
        if "x_resistor" in setup:
            self.passives["r_x"] = [passive_read("rppd", f"{self.drive}.{unit}") for unit in setup["x_resistor"]]
        kind, name = setup["x_load"]
        self.passives["c_x"] = [passive_read(kind, f"{self.drive}.{name}")]
        if "compensation" in setup:
            self.passives["c_comp"] = [passive_read("cap_cmim", f"{self.drive}.xc.{setup['compensation']}")]
        if "z_load" in setup:
            units, bank = setup["z_load"]
            self.passives["r_q"] = [passive_read("rppd", f"{self.drive}.{unit}") for unit in units]
            capacitors = budget_model.instances(subcircuits, "trim_bank", {"cap_cmim"})
            if not capacitors:
                raise BudgetError("trim_bank holds no capacitor")
            self.passives["c_q"] = [passive_read("cap_cmim", f"{self.drive}.{bank}.{name}") for name in capacitors]

    def reads(self):
        reads = budget_model.operating_point_reads(f"{self.drive}.xc", self.devices)
        reads += budget_model.operating_point_reads(f"{self.drive}.xbias", self.bias)
        return reads + [read for group in self.passives.values() for read in group]

    def loads(self, values):
        found = {key: sum(budget_model.value(values, read) for read in group) for key, group in self.passives.items()}
        for key, amount in found.items():
            if amount <= 0:
                raise BudgetError(f"{self.conveyor} reads {key} = {amount}")
        return Loads(
            g_x=1 / found["r_x"] if "r_x" in found else 0.0,
            c_x=found["c_x"],
            c_comp=found.get("c_comp", 0.0),
            r_q=found.get("r_q", 0.0),
            c_q=found.get("c_q", 0.0),
        )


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


def figures():
    text = lowpass.deck(DECK, CODE)
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    subcircuits = budget_model.read_subcircuits(netlist, text)
    setups = {conveyor: Setup(conveyor, subcircuits) for conveyor in CONVEYORS}

    # one run for the sweeps and the operating point
    columns = [name for conveyor in CONVEYORS for name in vector_names(conveyor)]
    reads = [f"@i.{benches(conveyor)['inject']}.ix[acmag]" for conveyor in CONVEYORS]
    reads += [read for setup in setups.values() for read in setup.reads()]
    log, values, record = run(text, columns, reads)
    print(f"operating point at {lowpass.analysis_temperatures(log)} C, trim code {CODE}")

    pairs = {}
    for conveyor, setup in setups.items():
        injected = budget_model.value(values, f"@i.{benches(conveyor)['inject']}.ix[acmag]")
        measured = conveyor_figures(conveyor, record.scale, record.vectors, injected)

        devices = budget_model.operating_point(values, f"{setup.drive}.xc", setup.devices)
        bias = budget_model.operating_point(values, f"{setup.drive}.xbias", setup.bias)
        loads = setup.loads(values)
        design = budget_model.design_figures(conveyor, devices, bias, setup.wiring, loads, record.scale)
        chapter = budget_model.chapter_figures(devices, loads.g_x)

        report(conveyor, measured)
        report(conveyor, design, "_design")
        report(conveyor, chapter, "_chapter")
        for field in Figures._fields:
            if getattr(measured, field) is None:
                continue
            name = f"{conveyor}_{FIGURES[field][0]}"
            pairs[name] = (getattr(design, field), getattr(measured, field))
            lowpass.report(f"{name}_error_pct", budget_model.relative_error_pct(*pairs[name], name))

    # worst of the design equations against ngspice
    name, error = budget_model.worst_error(pairs)
    print(f"worst error in {name}")
    lowpass.report("worst_error_pct", error)


if __name__ == "__main__":
    lowpass.main(figures)
