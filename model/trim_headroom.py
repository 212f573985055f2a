import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import breakdown  # noqa: E402
import budget_model  # noqa: E402
import filter_model  # noqa: E402
import headroom  # noqa: E402
import lowpass  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from filter_model import Filter, ModelError  # noqa: E402

FREQUENCY = breakdown.FREQUENCY
BITS = 4

# bit nodes of each bank in the extraction
BANK_NETS = {"c1": "xlossy_xc1_n", "c2": "xintegrator_xc2_n"}

# contributions, with every conveyor parameter and node not named under "other"
CONVEYOR_GROUPS = {
    "x_pole": ("x_pole_hz",),
    "mirror_pole": ("mirror_pole_hz",),
    "z_pole": ("r_z", "c_z", "g_z"),
    "x_inductance": ("l_x",),
}
EXCESS_PHASE = ("x_pole", "mirror_pole", "z_pole")
CONTRIBUTIONS = EXCESS_PHASE + ("x_inductance", "v1", "v2", "bit_nodes", "other")
VARIANTS = ("all", "mim", "excess_phase") + CONTRIBUTIONS
SHUNT_OWNERS = {"c_in": "other", "c_x1": "other", "c_z1": "v1", "c_x2": "other", "c_z2": "v2"}

# headroom table's devices, nets and points
HEADROOM_DEVICES = {
    "pos": ("xt2", "xt3", "xt5c", "xt6c", "xi2"),
    "neg": ("xt2", "xt3", "xt5c", "xt14c", "xi3", "xi4", "xt19"),
}
Y_NETS = {"pos": "v2", "neg": "v1", "buffer": "v2"}
X_NETS = {"pos": "x1", "neg": "x2"}
CONVEYOR_PATHS = {"pos": "xlossy.xconveyor", "neg": "xintegrator.xconveyor"}
TEMPERATURES = (-40, 125)
TONE = "1e6"
SIDES = ("y", "x")
POINTS = ("y_peak", "y_trough", "x_peak", "x_trough")


# trim window: the bank's MIM units
def mim_units(bank_text):
    """Count of MIM units of each size, as the fixed part (bit None) and the four bits."""
    units = {}
    for line in bank_text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "cap_cmim":
            continue
        node = words[2].lower()
        if node == "switched":
            bit = None
        elif re.fullmatch(r"n\d", node):
            bit = int(node[1])
        else:
            raise ModelError(f"the bank's unit {words[0]} sits on {node}")
        size = tuple(sorted(word.lower() for word in words[4:]))
        units.setdefault((bit, size), 0)
        units[(bit, size)] += 1
    if {bit for bit, _ in units} != {None, *range(BITS)}:
        raise ModelError(f"the bank has MIM units on {sorted(str(bit) for bit, _ in units)}")
    return units


def mim_capacitance(units, unit_farads, code):
    closed = {bit for bit in range(BITS) if (code >> bit) & 1}
    return sum(count * unit_farads[size] for (bit, size), count in units.items() if bit is None or bit in closed)


def unit_deck(sizes):
    lines = []
    for index, size in enumerate(sizes):
        lines += [f"xunit{index} p{index} 0 cap_cmim {' '.join(size)}", f"vunit{index} p{index} 0 dc 0 ac 1"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"ac lin 1 {model.READ_HZ:g} {model.READ_HZ:g}",
               f"wrdata mim_units.txt {' '.join(f'i(vunit{index})' for index in range(len(sizes)))}", ".endc", ".end"]
    return "\n".join(["mim units alone", lowpass.header(), *lines, *control])


def run_units(sizes):
    log = lowpass.ngspice(unit_deck(sizes), "mim_units")
    columns = [f"i(vunit{index})" for index in range(len(sizes))]
    record = lowpass.record("mim_units.txt", columns)
    omega = 2 * math.pi * float(record.scale[0])
    farads = {size: abs(record.vectors[column][0].imag) / omega for size, column in zip(sizes, columns)}
    return farads, lowpass.analysis_temperatures(log)


# trim window: the passives read with the wiring of the bit nodes
def capacitors(core):
    """Every capacitor of the extracted core as a pair of nets and its value."""
    found = []
    for line in re.findall(r"^c.*$", core, flags=re.M | re.I):
        words = line.split()
        try:
            farads = float(words[3])
        except (IndexError, ValueError) as error:
            raise lowpass.BenchError(f"cannot read the capacitor {line!r} of the extracted core") from error
        if len(words) != 4 or not farads >= 0:
            raise lowpass.BenchError(f"cannot read the capacitor {line!r} of the extracted core")
        found.append((words[1].lower(), words[2].lower(), farads))
    return found


def bit_node(net):
    for role, prefix in BANK_NETS.items():
        if net.startswith(prefix) and net[len(prefix):].isdigit():
            return role, int(net[len(prefix):])
    return None


def node_loads(found):
    """Each net's capacitance, couplings counted as loads to ground, without the capacitors on the bit nodes."""
    loads = {}
    for first, second, farads in found:
        if bit_node(first) or bit_node(second):
            continue
        for net in (first, second):
            if net not in lowpass.QUIET_NETS:
                loads[net] = loads.get(net, 0.0) + farads
    return loads


def bit_node_lines(circuit, codes, found):
    """The extraction's capacitors on each bank's bit nodes, placed on every bench copy of that bank.

    A coupling to the bank's own ports lands on the bench's port, every other net is taken as ground."""
    nodes = {net: node for node, net in model.EXTRACTED_NETS.items()}
    lines = []
    for index, (network, role, terminals) in enumerate(circuit.passives):
        if role not in BANK_NETS:
            continue
        own = [each for each in found if any((bit_node(net) or (None,))[0] == role for net in each[:2])]
        for code in codes:
            for drive in range(len(terminals)):
                tag = f"{index}_{code}_{drive}"

                def node(net):
                    bit = bit_node(net)
                    if bit and bit[0] == role:
                        return f"x{tag}_0.n{bit[1]}"
                    if nodes.get(net) in terminals:
                        return f"p{tag}_{terminals.index(nodes[net])}"
                    return "0"

                for number, (first, second, farads) in enumerate(own):
                    ends = node(first), node(second)
                    if ends[0] != ends[1]:
                        lines.append(f"cbit{tag}_{number} {ends[0]} {ends[1]} {farads:.6g}")
    return lines


def run_passives(circuit, codes, found, r_source, c_load):
    lines, columns = model.passive_benches(circuit, codes)
    text = model.insert(model.compose("model_passives"), "\n.control", lines + bit_node_lines(circuit, codes, found))
    control = [f"ac lin 1 {model.READ_HZ:g} {model.READ_HZ:g}", f"wrdata model_passives.txt {' '.join(columns)}"]
    log = lowpass.ngspice(model.insert(text, "\n.endc", control), "model_passives")
    record = lowpass.record("model_passives.txt", columns)
    frequency, admittances = model.passive_admittances(circuit, codes, record)
    passives = [model.passives_at(circuit, admittances, frequency, code, r_source, c_load) for code in codes]
    return passives, bank_shunts(circuit, admittances, frequency, codes), lowpass.analysis_temperatures(log)


def bank_shunts(circuit, admittances, frequency, codes):
    """The banks' own shunt capacitance on each model node at every code."""
    omega = 2 * math.pi * frequency
    found = []
    for code in codes:
        shunts = dict.fromkeys(model.SHUNTS.values(), 0.0)
        for index, (network, role, terminals) in enumerate(circuit.passives):
            if role not in BANK_NETS or len(terminals) != 2:
                continue
            matrix = admittances[(index, code)]
            series = -(matrix[0, 1] + matrix[1, 0]) / 2
            for port, node in enumerate(terminals):
                shunts[model.SHUNTS[node]] += (matrix[port, port] - series).imag / omega
        found.append(shunts)
    return found


# trim window: the model with one contribution switched off at a time
def ideal_conveyor(measured):
    return measured._replace(epsilon=0.0, x_pole_hz=math.inf, r_x=0.0, l_x=0.0, alpha=float(np.sign(measured.alpha)),
                             mirror_pole_hz=math.inf, r_y=math.inf, c_y=0.0, y_current=filter_model.flat(0.0),
                             r_z=math.inf, c_z=0.0, g_z=0.0)


def owner(conveyor, field):
    """The contribution that a conveyor parameter belongs to."""
    for name, fields in CONVEYOR_GROUPS.items():
        if field in fields:
            return name
    if field == "c_y":
        return Y_NETS[conveyor]
    return "other"


def switched_off(name):
    if name == "mim":
        return set(CONTRIBUTIONS)
    if name == "all":
        return set()
    if name == "excess_phase":
        return set(EXCESS_PHASE)
    if name in CONTRIBUTIONS:
        return {name}
    raise ModelError(f"no contribution {name}")


def variant(name, full, shunts, mim, wires, conveyors):
    """The filter at one code with the named contribution switched off, or with all of them (mim) or none (all)."""
    off = switched_off(name)
    found = {}
    for key, measured in conveyors.items():
        ideal = ideal_conveyor(measured)
        kept = [field for field in filter_model.Conveyor._fields if owner(key, field) not in off]
        found[key] = ideal._replace(**{field: getattr(measured, field) for field in kept})

    # each shunt splits into the banks' own part and the rest with the node's wiring
    def shunt(field, net, contribution):
        rest = wires.get(net, 0.0) + getattr(full, field) - shunts[field]
        return (0.0 if contribution in off else rest) + (0.0 if "bit_nodes" in off else shunts[field])

    banks = mim if "bit_nodes" in off else {"c1": full.c1, "c2": full.c2}
    passives = full._replace(c1=banks["c1"], c2=banks["c2"],
                             **{field: shunt(field, model.EXTRACTED_NETS[node], SHUNT_OWNERS[field])
                                for node, field in model.SHUNTS.items()})
    return Filter(passives, **found)


def window(models):
    fc = [filter_model.response_figures(each, FREQUENCY).f3db_hz for each in models]
    return measure.trim_figures(fc), fc


def split(full, shunts, mim, wires, conveyors):
    """Span and largest step of the whole model, of the MIM ratio alone, and with each contribution switched off."""
    figures, sweeps = {}, {}
    for name in VARIANTS:
        models = [variant(name, full[code], shunts[code], mim[code], wires, conveyors) for code in range(len(full))]
        figures[name], sweeps[name] = window(models)
    return figures, sweeps


def trim_window():
    levels = model.parameters((lowpass.ROOT / "benches" / "levels.inc").read_text())
    centre = model.parameter(levels, "vin_dc")
    swing = model.parameter(levels, "vin_pp") / 2

    code, transistors = lowpass.search_code()
    lowpass.report("code", code)
    measured = measure.trim_figures(transistors)
    lowpass.report("transistor_span", measured.span)
    lowpass.report("transistor_step_pct", measured.step_pct)

    # the model at the search's point, 27 C and 1.2 V
    netlist = Path(lowpass.environment("SIGNOFF_NETLIST")).read_text()
    subcircuits = budget_model.read_subcircuits(netlist, lowpass.schematic_core(wires=False))
    circuit = model.filter_circuit(subcircuits, model.SCHEMATIC_CELL)
    found = capacitors(lowpass.core_netlist()) if lowpass.extracted_loads() else []
    wires = node_loads(found)
    codes = list(range(lowpass.CODES))
    loads = model.parameter(levels, "rsource"), model.parameter(levels, "cload")
    point = {"temp": lowpass.SEARCH_TEMP, "vdd": lowpass.SEARCH_VDD, "nominal": True}

    units = mim_units((lowpass.ROOT / "circuits" / "trim_bank.spice").read_text())
    sizes = sorted({size for _, size in units})
    unit_farads, unit_temps = breakdown.at_point(lambda: run_units(sizes), **point)
    full, shunts, passive_temps = breakdown.at_point(lambda: run_passives(circuit, codes, found, *loads), **point)
    conveyors = breakdown.at_point(lambda: model.run_blocks(code, centre, swing, lowpass.extracted_loads())[0], **point)
    block_temps = lowpass.analysis_temperatures((Path(lowpass.environment("SIGNOFF_DIR")) / "model_blocks.log").read_text())
    for label, temps in (("units", unit_temps), ("passives", passive_temps), ("blocks", block_temps)):
        if temps != [float(lowpass.SEARCH_TEMP)]:
            raise lowpass.BenchError(f"the model's {label} ran at {temps} C")
    print(f"model read at {lowpass.SEARCH_TEMP} C and {lowpass.SEARCH_VDD} V")

    mim = [{role: mim_capacitance(units, unit_farads, each) for role in BANK_NETS} for each in codes]
    lowpass.report("mim_c1_code00_pf", mim[0]["c1"] * 1e12)
    lowpass.report("mim_c1_code15_pf", mim[-1]["c1"] * 1e12)
    bits = {}
    for first, second, farads in found:
        for net in {first, second}:
            if bit_node(net):
                bits[net] = bits.get(net, 0.0) + farads
    for role, nets in BANK_NETS.items():
        for bit in range(BITS):
            lowpass.report(f"wire_{role}_n{bit}_ff", bits.get(f"{nets}{bit}", 0.0) * 1e15)
    for net in ("v1", "v2"):
        lowpass.report(f"wire_{net}_ff", wires.get(net, 0.0) * 1e15)

    figures, sweeps = split(full, shunts, mim, wires, conveyors)
    for index in codes:
        lowpass.report(f"fc_code{index:02d}_transistor_mhz", transistors[index] / 1e6)
        lowpass.report(f"fc_code{index:02d}_model_mhz", sweeps["all"][index] / 1e6)
    for name in conveyors:
        lowpass.report(f"{name}_c_y_ff", conveyors[name].c_y * 1e15)
        lowpass.report(f"{name}_c_z_ff", conveyors[name].c_z * 1e15)
    for name, each in figures.items():
        lowpass.report(f"model_{name}_span", each.span)
        lowpass.report(f"model_{name}_step_pct", each.step_pct)
    for name in ("excess_phase",) + CONTRIBUTIONS:
        lowpass.report(f"share_{name}_span", figures["all"].span - figures[name].span)
        lowpass.report(f"share_{name}_step_pct", figures["all"].step_pct - figures[name].step_pct)
    return code


# headroom over the swing
def node(path, drawn):
    return f"xdut.xcore.{path.replace('.', '_')}" if drawn else f"xdut.xcore.{path}"


def level_nodes(drawn):
    """The y and x nets and the gate node g of each integrator conveyor in the deck."""
    nodes = {}
    for block, path in CONVEYOR_PATHS.items():
        nodes[f"y_{block}"] = "xdut.v2" if Y_NETS[block] == "v2" else "xdut.xcore.v1"
        nodes[f"x_{block}"] = node(f"{path.split('.')[0]}.{X_NETS[block]}", drawn)
        nodes[f"g_{block}"] = node(f"{path}.g", drawn)
    return nodes


def t1_size(cells, block):
    _, cell = headroom.INSTANCES[block]
    for words in cells[cell].elements:
        if words[0] == "xt1":
            return " ".join(word for word in words[1:] if "=" in word)
    raise lowpass.BenchError(f"{cell} has no XT1")


def body_lines(nodes, sizes):
    """A copy of T1 that follows each conveyor's g and y with its body on vss, and one at its current with the body on its source."""
    lines = []
    for block in CONVEYOR_PATHS:
        g, y = nodes[f"g_{block}"], nodes[f"y_{block}"]
        lines += [
            f"egate_{block} gate_{block} 0 {g} 0 1",
            f"esource_{block} source_{block} 0 {y} 0 1",
            f"vsense_{block} gate_{block} drain_{block} 0",
            f"xbody_{block} drain_{block} drain_{block} source_{block} 0 sg13_lv_nmos {sizes[block]}",
            f"fcopy_{block} 0 tied_{block} vsense_{block} 1",
            f"xtied_{block} tied_{block} tied_{block} source_{block} source_{block} sg13_lv_nmos {sizes[block]}",
        ]
    return lines


def body_columns():
    return [f"v({kind}_{block})" for block in CONVEYOR_PATHS for kind in ("drain", "source", "tied")]


def stand_ins(cells):
    """Each device that the extraction cannot tell from an earlier one of its conveyor, with that one.

    Such devices share kind, gate, body and drain and source nets, so the drawn
    core's finger groups are all counted under the first of them."""
    found = {}
    for block, (_, cell) in headroom.INSTANCES.items():
        if block not in HEADROOM_DEVICES:
            continue
        first = {}
        for device, each in budget_model.transistors(cells, cell).items():
            drain, gate, source, body = each.nodes
            key = (each.kind, gate, body, frozenset((drain, source)))
            if key in first:
                found[(block, device)] = first[key]
            else:
                first[key] = device
    return found


def expected(cells):
    """Fails unless the netlist holds every device of the table."""
    for block, devices in HEADROOM_DEVICES.items():
        held = budget_model.transistors(cells, headroom.INSTANCES[block][1])
        for device in devices:
            if device not in held:
                raise lowpass.BenchError(f"{block} {device} is not in the netlist")


def chosen(name):
    parts = name.split("_")
    return parts[1] in HEADROOM_DEVICES and parts[2] in HEADROOM_DEVICES[parts[1]]


def supply(text):
    found = re.findall(r"^\.param vdd=(\S+)", text, flags=re.M)
    if len(found) != 1:
        raise lowpass.BenchError("the headroom deck has no single vdd parameter")
    return model.spice_number(found[0])


def compose(code, temp, sizes):
    text = lowpass.deck("headroom", code, temp=temp, nominal=True)
    lines, names = headroom.margins()
    picked = [(line, name) for line, name in zip(lines, names) if chosen(name)]
    drawn = bool(lowpass.extracted_loads())
    nodes = level_nodes(drawn)
    columns = [name for _, name in picked] + [f"v({net})" for net in nodes.values()] + body_columns()

    saves = [save for (save, _), _ in picked] + [f".save v({net})" for net in nodes.values()] + body_lines(nodes, sizes)
    saves += [f".save {column}" for column in body_columns()]
    text, count = re.subn(r"^\.control$", "\n".join(saves + [".control"]), text, flags=re.M)
    if count != 1:
        raise lowpass.BenchError("headroom.sp has no single .control line")
    text, count = re.subn(r"^foreach frequency .*$", "foreach frequency " + TONE, text, flags=re.M)
    if count != 1:
        raise lowpass.BenchError("headroom.sp has no single foreach line")
    lets = "\n".join(f"  {let}" for (_, let), _ in picked)
    text, count = re.subn(r"^(  set file = headroom_\$frequency)$", f"{lets}\n\\1\n  wrdata $file {' '.join(columns)}",
                          text, flags=re.M)
    if count != 1:
        raise lowpass.BenchError("headroom.sp has no single file line")
    return text, [name for _, name in picked], nodes


def temperature_label(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def swing_points(time, level, period):
    """Sample indices of the peak and the trough of the last full period."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.ndim != 1 or level.shape != time.shape or time.size < 3:
        raise measure.MeasurementError("the swing needs one level for every time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("the swing's time must be finite and rising")
    if time[-1] - time[0] < period:
        raise measure.MeasurementError(f"the record covers {time[-1] - time[0]:.4g} s, less than one period")
    inside = np.flatnonzero(time >= time[-1] - period)
    return int(inside[np.argmax(level[inside])]), int(inside[np.argmin(level[inside])])


def worst_at(vectors, names, index):
    """The least margin of every device at one sample, over its finger groups."""
    worst = {}
    for name in names:
        device = "_".join(name.split("_")[1:3])
        worst[device] = min(worst.get(device, math.inf), float(vectors[name][index]))
    return worst


def body_share(vgs, vgs_tied):
    if not (vgs > 0 and vgs_tied > 0):
        raise measure.MeasurementError(f"VGS1 of {vgs} V and {vgs_tied} V cannot both belong to a conducting T1")
    return (vgs - vgs_tied) / vgs


def headroom_table(code):
    drawn = bool(lowpass.extracted_loads())
    cells = budget_model.read_subcircuits(*[(lowpass.ROOT / "circuits" / f"{cell}.spice").read_text()
                                            for _, cell in headroom.INSTANCES.values()])
    expected(cells)
    shared = stand_ins(cells) if drawn else {}
    sizes = {block: t1_size(cells, block) for block in CONVEYOR_PATHS}

    for temp in TEMPERATURES:
        label = temperature_label(temp)
        text, names, nodes = compose(code, temp, sizes)
        log = lowpass.ngspice(text, f"headroom_{label}")
        if lowpass.analysis_temperatures(log) != [float(temp)]:
            raise lowpass.BenchError(f"the headroom run for {temp} C ran at {lowpass.analysis_temperatures(log)} C")
        print(f"headroom at {temp} C")
        lowpass.report(f"vdd_{label}_v", supply(text))
        for (block, device), stand_in in shared.items():
            if device in kept[block]:
                print(f"{block} {device} shares its nets with {stand_in} and reads its margin")

        wave = lowpass.record(f"headroom_{TONE}", names + [f"v({net})" for net in nodes.values()] + body_columns())
        for block in CONVEYOR_PATHS:
            own = [name for name in names if name.split("_")[1] == block]
            points = {}
            for side in SIDES:
                level = wave.vectors[f"v({nodes[f'{side}_{block}']})"]
                points[f"{side}_peak"], points[f"{side}_trough"] = swing_points(wave.scale, level, 1 / float(TONE))
            for point, index in points.items():
                worst = worst_at(wave.vectors, own, index)
                for device in kept[block]:
                    stand_in = f"{block}_{shared.get((block, device), device)}"
                    if stand_in not in worst:
                        raise lowpass.BenchError(f"no finger group of {block} {device} in the headroom run")
                    lowpass.report(f"margin_{block}_{device}_{point}_{label}_mv", 1e3 * worst[stand_in])

            # levels and T1's gate drop at the y peak
            peak = points["y_peak"]
            for side in ("y", "g"):
                lowpass.report(f"{side}_{block}_peak_{label}_v", wave.vectors[f"v({nodes[f'{side}_{block}']})"][peak])
            source = wave.vectors[f"v(source_{block})"][peak]
            if abs(source - wave.vectors[f"v({nodes[f'y_{block}']})"][peak]) > 1e-6:
                raise lowpass.BenchError(f"the copy of T1 in {block} does not follow y")
            vgs = wave.vectors[f"v(drain_{block})"][peak] - source
            tied = wave.vectors[f"v(tied_{block})"][peak] - source
            lowpass.report(f"vgs1_{block}_{label}_mv", 1e3 * vgs)
            lowpass.report(f"vgs1_tied_{block}_{label}_mv", 1e3 * tied)
            lowpass.report(f"body_share_{block}_{label}_pct", 100 * body_share(vgs, tied))


def figures():
    headroom_table(trim_window())


if __name__ == "__main__":
    try:
        figures()
    except (lowpass.BenchError, measure.MeasurementError, OSError, KeyError) as error:
        print(f"trim and headroom bench failed: {error}", file=sys.stderr)
        raise SystemExit(1)
