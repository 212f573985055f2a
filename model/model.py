import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import budget_model  # noqa: E402
import filter_model  # noqa: E402
import lowpass  # noqa: E402
import measure  # noqa: E402
from filter_model import Conveyor, ConveyorNoise, Filter, ModelError, Passives  # noqa: E402

ROOT = lowpass.ROOT

# reactances of the conveyors and passives are read at the filter's corner
READ_HZ = 10e6

THD_HZ = 1e6
AMPLITUDES_VPP = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4)
THD_FREQUENCIES_HZ = (0.5e6, 1e6, 2e6, 3e6, 5e6, 7e6, 10e6)
SWEEP_STEP = 2e-3
NOISE_BAND_HZ = (100e3, 20e6)

FILTER_CELL = "conveyor_lowpass"
SCHEMATIC_CELL = "conveyor_lowpass_schematic"
CONVEYOR_CELLS = {"ccii_pos": "pos", "ccii_neg": "neg", "ccii_buffer": "buffer"}
PASSIVE_CELLS = {"rppd", "cparasitic", "trim_bank", "trim_bank_grounded"}
BIAS_CELLS = {"bias_tree"}
TRIM_PINS = ("t3", "t2", "t1", "t0")
GROUND = "vss"

ROLES = {
    ("rppd", frozenset({"x1", "in"})): "r1",
    ("rppd", frozenset({"z1", "in"})): "rq",
    ("rppd", frozenset({"x2", "in"})): "r2",
    ("trim_bank", frozenset({"z1", "in"})): "c1",
    ("trim_bank_grounded", frozenset({"z2"})): "c2",
}
SHUNTS = {"in": "c_in", "x1": "c_x1", "z1": "c_z1", "x2": "c_x2", "z2": "c_z2"}
EXTRACTED_NETS = {"in": "in", "x1": "xlossy_x1", "z1": "v1", "x2": "xintegrator_x2", "z2": "v2"}
CONVEYOR_NETS = {"pos": "xlossy_xconveyor_", "neg": "xintegrator_xconveyor_"}

BLOCK_DECK = "budget_conveyors"
DRIVES = {"pos": ("y", "x", "z"), "neg": ("y", "x", "z"), "buffer": ("y", "x")}
NOISE_PINS = {"pos": ("x", "y", "z"), "neg": ("x", "y", "z"), "buffer": ("x", "y")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Element(NamedTuple):
    cell: str
    path: str
    nets: list[str]
    settings: list[str]


class Network(NamedTuple):
    cell: str
    path: str
    nets: list[str]
    elements: list[Element]


class Circuit(NamedTuple):
    nodes: dict[str, str]
    passives: list[tuple[Element, str | None, tuple[str, ...]]]


def spice_number(text):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
    match = re.fullmatch(rf"({number})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameters(text):
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, flags=re.M | re.I):
        values[name.lower()] = spice_number(value)
    return values


def parameter(values, name):
    if name not in values:
        raise ModelError(f"no parameter {name}")
    return values[name]


def insert(text, marker, lines):
    head, found, tail = text.rpartition(marker)
    if not found:
        raise ModelError(f"the deck has no {marker.strip()}")
    return head + "\n" + "\n".join(lines) + found + tail


def compose(name):
    title, _, body = (ROOT / "model" / f"{name}.sp").read_text().partition("\n")
    netlist = lowpass.environment("SIGNOFF_NETLIST")
    return f"{title}\n{lowpass.header()}\n.include {netlist}\n{lowpass.expand(body)}"


def filter_elements(subcircuits, top=FILTER_CELL):
    if top not in subcircuits:
        raise ModelError(f"no subcircuit {top}")
    ports = subcircuits[top].ports
    return list(_walk(subcircuits, top, "", {port: port for port in ports}))


def _walk(subcircuits, cell, path, nets):
    def net(name):
        return nets.get(name, f"{path}.{name}" if path else name)

    for words in subcircuits[cell].elements:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if not name.startswith("x") or len(positional) < 2:
            raise ModelError(f"{cell} holds {name}, which the model cannot place")
        inner = positional[-1]
        instance = f"{path}.{name}" if path else name
        nodes = [net(word) for word in positional[:-1]]

        # bias lines are AC ground to the model
        if inner in BIAS_CELLS:
            continue
        if inner in CONVEYOR_CELLS or inner in PASSIVE_CELLS:
            yield Element(inner, instance, nodes, [word for word in words[1:] if "=" in word])
        elif inner in subcircuits:
            inner_ports = subcircuits[inner].ports
            if len(inner_ports) != len(nodes):
                raise ModelError(f"{instance} has {len(nodes)} nodes for {len(inner_ports)} ports")
            yield from _walk(subcircuits, inner, instance, dict(zip(inner_ports, nodes)))
        else:
            raise ModelError(f"{instance} is a {inner}, which the model has no place for")


def filter_circuit(subcircuits, top=FILTER_CELL):
    elements = filter_elements(subcircuits, top)

    # model nodes from the conveyors' pins
    pins = {}
    for element in elements:
        if element.cell in CONVEYOR_CELLS:
            name = CONVEYOR_CELLS[element.cell]
            if name in pins:
                raise ModelError(f"more than one {element.cell}")
            pins[name] = dict(zip(subcircuits[element.cell].ports, element.nets))
    if set(pins) != set(CONVEYOR_CELLS.values()):
        raise ModelError(f"the filter holds conveyors {sorted(pins)}")
    ports = subcircuits[top].ports
    if "in" not in ports or "out" not in ports:
        raise ModelError(f"{top} has no in or out port")
    nodes = {
        "in": "in",
        "out": "out",
        "x1": pins["pos"]["x"],
        "z1": pins["pos"]["z"],
        "x2": pins["neg"]["x"],
        "z2": pins["neg"]["z"],
    }
    if len(set(nodes.values())) != len(nodes):
        raise ModelError(f"model nodes share a net: {nodes}")

    # the loop: y1 and y3 on z2, y2 on z1, x3 is out
    wiring = {
        "pos y": (pins["pos"]["y"], nodes["z2"]),
        "neg y": (pins["neg"]["y"], nodes["z1"]),
        "buffer y": (pins["buffer"]["y"], nodes["z2"]),
        "buffer x": (pins["buffer"]["x"], nodes["out"]),
    }
    for pin, (found, expected) in wiring.items():
        if found != expected:
            raise ModelError(f"{pin} sits on {found}, not on {expected}")

    # every passive network between model nodes, ground and the trim pins
    names = {net: node for node, net in nodes.items()}
    placed = []
    for network in passive_networks([element for element in elements if element.cell not in CONVEYOR_CELLS], names):
        signal = signal_nets(network)
        if not 1 <= len(signal) <= 2:
            raise ModelError(f"{network.path} ({network.cell}) on {network.nets} has no place in the model")
        terminals = tuple(names[net] for net in signal)
        role = ROLES.get((network.cell, frozenset(terminals)))
        if role is None and not (network.cell == "cparasitic" and len(terminals) == 1):
            raise ModelError(f"{network.path} ({network.cell}) between {terminals} has no place in the model")
        placed.append((network, role, terminals))

    roles = [role for _, role, _ in placed if role]
    if sorted(roles) != sorted(set(ROLES.values())):
        raise ModelError(f"the filter's passives fill roles {sorted(roles)}")
    return Circuit(nodes, placed)


def outer(net, names):
    return net in names or net == GROUND or net in TRIM_PINS


def passive_networks(elements, names):
    """Passives joined through nets that are no model node, such as the units of a resistor, as one network each."""
    groups = []
    for element in elements:
        inner = {net for net in element.nets if not outer(net, names)}
        joined = [group for group in groups if inner & group[1]]
        merged = ([element], set(inner))
        for group in joined:
            groups.remove(group)
            merged = (group[0] + merged[0], group[1] | merged[1])
        groups.append(merged)

    networks = []
    for members, inner in sorted(groups, key=lambda group: elements.index(group[0][0])):
        members.sort(key=elements.index)
        kinds = {element.cell for element in members}
        if len(kinds) != 1:
            raise ModelError(f"{members[0].path} joins {sorted(kinds)} through an inner net")
        for net in inner:
            if sum(element.nets.count(net) for element in members) < 2:
                raise ModelError(f"{members[0].path} ({members[0].cell}) leaves {net} open")
        nets = []
        for element in members:
            nets += [net for net in element.nets if outer(net, names) and net not in nets]
        networks.append(Network(members[0].cell, members[0].path, nets, members))
    return networks


def trimmed(network):
    return any(net in TRIM_PINS for net in network.nets)


def signal_nets(network):
    return [net for net in network.nets if net != GROUND and net not in TRIM_PINS]


def passive_benches(circuit, codes):
    lines = []
    for code in codes:
        for bit, pin in enumerate(TRIM_PINS):
            level = (code >> (len(TRIM_PINS) - 1 - bit)) & 1
            lines.append(f"v{pin}_{code} {pin}_{code} 0 {{vdd*{level}}}")

    # one bench for each passive network, code and driven net
    columns = []
    for index, (network, _, _) in enumerate(circuit.passives):
        signal = signal_nets(network)
        for code in codes if trimmed(network) else [None]:
            for drive in range(len(signal)):
                tag = f"{index}_{code}_{drive}"

                def node(net):
                    if net == GROUND:
                        return "0"
                    if net in TRIM_PINS:
                        return f"{net}_{code}"
                    if net in signal:
                        return f"p{tag}_{signal.index(net)}"
                    return f"n{tag}_{re.sub(r'[^a-z0-9_]', '_', net)}"

                for unit, element in enumerate(network.elements):
                    nodes = " ".join(node(net) for net in element.nets)
                    lines.append(f"x{tag}_{unit} {nodes} {element.cell} {' '.join(element.settings)}")
                for port in range(len(signal)):
                    lines.append(f"vm{tag}_{port} p{tag}_{port} 0 dc {{vin_dc}} ac {int(port == drive)}")
                    columns.append(f"i(vm{tag}_{port})")
    return lines, columns


def passive_admittances(circuit, codes, record):
    if record.scale.size != 1:
        raise ModelError(f"the passives are read at one frequency, not {record.scale.size}")
    found = {}
    for index, (network, _, _) in enumerate(circuit.passives):
        ports = signal_nets(network)
        for code in codes if trimmed(network) else [None]:
            matrix = np.zeros((len(ports), len(ports)), dtype=complex)
            for drive in range(len(ports)):
                for row, port in enumerate(ports):
                    column = f"i(vm{index}_{code}_{drive}_{row})"
                    if column not in record.vectors:
                        raise ModelError(f"no current {column}")
                    matrix[row, drive] = -record.vectors[column][0]

            # the switches are transistors, so a bank is reciprocal only to a few parts in a million
            if len(ports) == 2 and abs(matrix[0, 1] - matrix[1, 0]) > 1e-4 * abs(matrix[0, 1]):
                raise ModelError(f"{network.path} is not reciprocal: {matrix[0, 1]} against {matrix[1, 0]}")
            found[(index, code)] = matrix
    return float(record.scale[0]), found


def passives_at(circuit, admittances, frequency, code, r_source, c_load):
    omega = 2 * np.pi * frequency
    values = dict.fromkeys(SHUNTS.values(), 0.0)
    for index, (network, role, terminals) in enumerate(circuit.passives):
        matrix = admittances[(index, code if trimmed(network) else None)]

        # a one-port is a capacitance to vss, a two-port a series element with
        # a shunt capacitance at each end
        if len(terminals) == 1:
            capacitance = matrix[0, 0].imag / omega
            if role:
                values[role] = capacitance
            else:
                values[SHUNTS[terminals[0]]] += capacitance
            continue
        # the banks' closed switches add a loss of under 0.2 % of the reactance, left out
        series = -(matrix[0, 1] + matrix[1, 0]) / 2
        for port, node in enumerate(terminals):
            values[SHUNTS[node]] += (matrix[port, port] - series).imag / omega
        if role.startswith("r"):
            if not series.real > 0:
                raise ModelError(f"{network.path} has a conductance of {series.real}")
            values[role] = 1 / series.real
        else:
            values[role] = series.imag / omega
    return Passives(r_source=r_source, c_load=c_load, **values)


def port_columns(conveyor, drive):
    bench = f"x{conveyor}_{drive}"
    columns = [f"v({bench}.y)", f"i(v.{bench}.vy)", f"v({bench}.xc)", f"i(v.{bench}.vmx)"]
    if "z" in DRIVES[conveyor]:
        columns += [f"v({bench}.zc)", f"i(v.{bench}.vmz)"]
    return columns


def injection_read(conveyor):
    return f"@i.x{conveyor}_x.ix[acmag]"


def sweep_columns(conveyor):
    return [f"v(x{conveyor}_y.y)", f"v(x{conveyor}_y.xc)"]


def pin_admittance(conveyor, record, injected):
    def vector(name):
        if name not in record.vectors:
            raise ModelError(f"no vector {name}")
        return record.vectors[name]

    # pin voltages and currents into the pins, one column for each bench
    voltages, currents = [], []
    for drive in DRIVES[conveyor]:
        bench = f"x{conveyor}_{drive}"
        voltage = [vector(f"v({bench}.y)"), vector(f"v({bench}.xc)")]
        injection = injected if drive == "x" else 0
        current = [-vector(f"i(v.{bench}.vy)"), injection - vector(f"i(v.{bench}.vmx)")]
        if "z" in DRIVES[conveyor]:
            voltage.append(vector(f"v({bench}.zc)"))
            current.append(-vector(f"i(v.{bench}.vmz)"))
        voltages.append(voltage)
        currents.append(current)
    voltages = np.array(voltages).transpose(2, 1, 0)
    currents = np.array(currents).transpose(2, 1, 0)
    try:
        admittance = currents @ np.linalg.inv(voltages)
    except np.linalg.LinAlgError as error:
        raise ModelError(f"the benches of {conveyor} do not span its pins: {error}") from error
    if not np.all(np.isfinite(admittance)):
        raise ModelError(f"the admittance of {conveyor} is not finite")
    return admittance


def conveyor_parameters(frequency, admittance):
    omega = 2 * np.pi * READ_HZ

    def read(values):
        return filter_model.response(frequency, values).at(READ_HZ)[0]

    def pole(values):
        return budget_model.pole(frequency, values)

    # hybrid form, with v_y, i_x and v_z as the variables
    tracking = -admittance[:, 1, 0] / admittance[:, 1, 1]
    x_impedance = 1 / admittance[:, 1, 1]
    y_admittance = admittance[:, 0, 0] + admittance[:, 0, 1] * tracking
    fields = {
        "epsilon": 1 - tracking[0].real,
        "x_pole_hz": pole(tracking),
        "r_x": x_impedance[0].real,
        "l_x": read(x_impedance).imag / omega,
        "r_y": 1 / y_admittance[0].real,
        "c_y": read(y_admittance).imag / omega,
        "alpha": 0.0,
        "mirror_pole_hz": math.inf,
        "r_z": math.inf,
        "c_z": 0.0,
        "g_z": 0.0,
    }

    # The y current that follows the x current has no single-pole form below
    # 50 MHz, since T1's gate capacitance and the y-return mirror both shape
    # it, so the model takes its measured response.
    fields["y_current"] = filter_model.response(frequency, -admittance[:, 0, 1] * x_impedance)

    if admittance.shape[1] == 3:
        reverse = -admittance[:, 1, 2] / admittance[:, 1, 1]
        alpha = admittance[:, 2, 1] / admittance[:, 1, 1]
        z_admittance = admittance[:, 2, 2] + admittance[:, 2, 1] * reverse
        fields.update(
            alpha=alpha[0].real,
            mirror_pole_hz=pole(alpha),
            r_z=1 / z_admittance[0].real,
            c_z=read(z_admittance).imag / omega,
            g_z=-(admittance[:, 2, 0] + admittance[:, 2, 1] * tracking)[0].real,
        )
    return Conveyor(**fields)


def with_wiring(passives, loads):
    """The extraction's wire loads on the model's nodes, added to the schematic's passives."""
    extra = {SHUNTS[node]: loads.get(net, 0.0) for node, net in EXTRACTED_NETS.items()}
    return passives._replace(**{field: getattr(passives, field) + value for field, value in extra.items()})


def block_wiring(loads):
    # the drawn conveyors' inner nets, loaded in every block bench
    lines = []
    for conveyor, prefix in CONVEYOR_NETS.items():
        for drive in DRIVES[conveyor]:
            lines += lowpass.load_lines(loads, prefix, f"x{conveyor}_{drive}.xc")
    return lines


def run_blocks(code, centre, swing, loads):
    text = lowpass.deck(BLOCK_DECK, code)
    text = insert(text, "\n.control", block_wiring(loads))
    ac = []
    for conveyor, drives in DRIVES.items():
        for drive in drives:
            ac += port_columns(conveyor, drive)
    dc = [column for conveyor in DRIVES for column in sweep_columns(conveyor)]
    control = [f"wrdata model_ac.txt {' '.join(ac)}"]
    control += [f"print {injection_read(conveyor)}" for conveyor in DRIVES]
    control += [
        f"dc vsource {centre - swing:.4f} {centre + swing:.4f} {SWEEP_STEP}",
        f"wrdata model_dc.txt {' '.join(dc)}",
    ]
    log = lowpass.ngspice(insert(text, "\n.endc", control), "model_blocks")
    reads = budget_model.parse_reads(log)

    record = lowpass.record("model_ac.txt", ac)
    conveyors = {}
    for conveyor in DRIVES:
        injected = budget_model.value(reads, injection_read(conveyor))
        conveyors[conveyor] = conveyor_parameters(record.scale, pin_admittance(conveyor, record, injected))

    sweep = lowpass.record("model_dc.txt", dc)
    sweeps = {conveyor: [sweep.vectors[column] for column in sweep_columns(conveyor)] for conveyor in DRIVES}
    return conveyors, sweeps


def run_noise():
    lowpass.ngspice(compose("model_noise"), "model_noise")
    frequency = None
    noise = {}
    for conveyor, pins in NOISE_PINS.items():
        densities = {}
        for pin in pins:
            spectrum = lowpass.record(f"model_noise_{conveyor}_{pin}.txt", ["onoise_spectrum"])
            if frequency is None:
                frequency = spectrum.scale
            elif not np.array_equal(spectrum.scale, frequency):
                raise ModelError(f"the noise of {conveyor} {pin} is on another frequency grid")
            densities[pin] = np.abs(spectrum.vectors["onoise_spectrum"])
        silent = np.zeros_like(frequency)
        noise[conveyor] = ConveyorNoise(densities["x"], densities["y"], densities.get("z", silent))
    return frequency, noise


def run_passives(circuit, codes, r_source, c_load):
    lines, columns = passive_benches(circuit, codes)
    text = insert(compose("model_passives"), "\n.control", lines)
    control = [f"ac lin 1 {READ_HZ:g} {READ_HZ:g}", f"wrdata model_passives.txt {' '.join(columns)}"]
    text = insert(text, "\n.endc", control)
    lowpass.ngspice(text, "model_passives")
    record = lowpass.record("model_passives.txt", columns)
    frequency, admittances = passive_admittances(circuit, codes, record)
    return [passives_at(circuit, admittances, frequency, code, r_source, c_load) for code in codes]


def report_conveyor(name, conveyor):
    lowpass.report(f"{name}_epsilon_pct", 100 * conveyor.epsilon)
    lowpass.report(f"{name}_xpole_mhz", conveyor.x_pole_hz / 1e6)
    lowpass.report(f"{name}_rx_ohm", conveyor.r_x)
    lowpass.report(f"{name}_lx_nh", conveyor.l_x * 1e9)
    lowpass.report(f"{name}_ry_kohm", conveyor.r_y / 1e3)
    lowpass.report(f"{name}_cy_ff", conveyor.c_y * 1e15)
    if name != "buffer":
        lowpass.report(f"{name}_alpha", conveyor.alpha)
        lowpass.report(f"{name}_mirror_pole_mhz", conveyor.mirror_pole_hz / 1e6)
        lowpass.report(f"{name}_rz_kohm", conveyor.r_z / 1e3)
        lowpass.report(f"{name}_cz_ff", conveyor.c_z * 1e15)
        lowpass.report(f"{name}_gz_us", conveyor.g_z * 1e6)


def figures():
    levels = parameters((ROOT / "benches" / "levels.inc").read_text())
    centre = parameter(levels, "vin_dc")
    amplitude = parameter(levels, "vin_pp") / 2
    temperature = float(lowpass.environment("SIGNOFF_TEMP"))

    # trim code at 27 C and 1.2 V, then the transistors at the corner
    code, _ = lowpass.search_code()
    text = lowpass.deck("fc", code, guess=True)
    log = lowpass.ngspice(text, "model_fc")
    record = lowpass.record("fc.txt", ["v(out)"])
    frequency = record.scale
    transistors = measure.ac_figures(frequency, record.vectors["v(out)"])

    # passives from the netlist, measured at every code
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    circuit = filter_circuit(budget_model.read_subcircuits(netlist, lowpass.schematic_core(wires=False)), SCHEMATIC_CELL)
    codes = list(range(lowpass.CODES))
    loads = lowpass.extracted_loads()
    passives = run_passives(circuit, codes, parameter(levels, "rsource"), parameter(levels, "cload"))
    passives = [with_wiring(each, loads) for each in passives]

    # conveyors in their in-circuit loads, and their noise; y swings a little
    # more than the source, so the sweep reaches a quarter past the largest swing
    swing = 1.25 * max(amplitude, max(AMPLITUDES_VPP) / 2)
    conveyors, sweeps = run_blocks(code, centre, swing, loads)
    noise_frequency, noise = run_noise()

    models = [Filter(passives[index], **conveyors) for index in codes]
    model = models[code]
    modelled = filter_model.response_figures(model, frequency)
    error = 100 * (modelled.f3db_hz / transistors.f3db_hz - 1)

    search = f"{lowpass.SEARCH_TEMP} C and {lowpass.SEARCH_VDD} V"
    print(f"point at {lowpass.analysis_temperatures(log)} C, search at {search}")
    lowpass.report("code", code)
    lowpass.report("fc_model_mhz", modelled.f3db_hz / 1e6)
    lowpass.report("fc_transistor_mhz", transistors.f3db_hz / 1e6)
    lowpass.report("fc_error_signed_pct", error)
    lowpass.report("fc_error_pct", abs(error))
    lowpass.report("gain_1mhz_model_db", modelled.gain_at_frequency_db)
    lowpass.report("gain_1mhz_transistor_db", transistors.gain_at_frequency_db)
    lowpass.report("peaking_model_db", modelled.peaking_db)
    sweep = [filter_model.response_figures(each, frequency).f3db_hz for each in models]
    for index, fc in enumerate(sweep):
        lowpass.report(f"fc_model_code{index:02d}_mhz", fc / 1e6)
    lowpass.report("trim_span", sweep[0] / sweep[-1])

    # linearity; a point of the records that the model cannot reach is printed as missed
    lowpass.report("thd_db", filter_model.thd_db(model, THD_HZ, amplitude, sweeps, centre))
    points = [(f"thd_{round(vpp * 1e3):03d}mvpp_db", THD_HZ, vpp / 2) for vpp in AMPLITUDES_VPP]
    points += [(f"thd_{round(hz / 1e3):05d}khz_db", hz, amplitude) for hz in THD_FREQUENCIES_HZ]
    for name, frequency_hz, peak in points:
        try:
            lowpass.report(name, filter_model.thd_db(model, frequency_hz, peak, sweeps, centre))
        except ModelError as error:
            print(f"record {name} missed: {error}")

    # noise
    density = filter_model.output_noise(model, noise_frequency, noise, temperature)
    lowpass.report("noise_uvrms", 1e6 * measure.integrate_noise(noise_frequency, density, *NOISE_BAND_HZ))

    # parameters
    for name, conveyor in conveyors.items():
        report_conveyor(name, conveyor)
    for field in ("r1", "rq", "r2"):
        lowpass.report(f"{field}_ohm", getattr(model.passives, field))
    for field in ("c1", "c2"):
        lowpass.report(f"{field}_pf", getattr(model.passives, field) * 1e12)


if __name__ == "__main__":
    lowpass.main(figures)
