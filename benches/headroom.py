import re

import numpy as np

import budget_model
import lowpass

# every transistor of these cells must stay saturated; the bank's switches work in triode
INSTANCES = {
    "pos": ("xdut.xcore.xlossy.xconveyor", "ccii_pos"),
    "neg": ("xdut.xcore.xintegrator.xconveyor", "ccii_neg"),
    "buffer": ("xdut.xbuffer", "ccii_buffer"),
    "bias": ("xdut.xbias", "bias_tree"),
}
TONES = ("1e6", "10e6")
CORE_PATH = "xdut.xcore."

# the conveyors' ports on the core's nets
PORT_NETS = {
    "pos": {"y": "v2", "x": "xlossy_x1", "z": "v1"},
    "neg": {"y": "v1", "x": "xintegrator_x2", "z": "v2"},
}


def transistors(text):
    found = []
    for line in text.splitlines():
        match = re.match(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\b", line, flags=re.I)
        if match:
            found.append((match.group(1).lower(), match.group(2).lower()))
    return found


def drawn_devices(core, cells):
    """Each transistor of the extracted core under its schematic name, found by its nets.

    A drawn device is one finger group of a schematic device, with the same gate,
    body and pair of drain and source nets. Dummies, whose gate or both ends sit
    on a rail, and the bank's switches are left out."""
    wanted = {}
    for block, (path, cell) in INSTANCES.items():
        if not path.startswith(CORE_PATH):
            continue
        prefix = path[len(CORE_PATH):].replace(".", "_") + "_"
        ports = dict(zip(cells[cell].ports, [PORT_NETS[block].get(port, port) for port in cells[cell].ports]))
        for device, found in budget_model.transistors(cells, cell).items():
            drain, gate, source, body = [ports.get(node, prefix + node) for node in found.nodes]
            wanted.setdefault((found.kind, gate, body, frozenset((drain, source))), []).append((block, device))

    drawn = []
    for line in budget_model.logical_lines(core):
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x") or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source, body = words[1:5]
        key = (words[5], gate, body, frozenset((drain, source)))
        if key in wanted:
            block, device = wanted[key][0]
            drawn.append((block, device, words[0], words[5][-4:]))
        elif drain != source and gate not in ("vss", "vdd", "t0", "t1", "t2", "t3"):
            raise lowpass.BenchError(f"the drawn device {words[0]} on {drain} {gate} {source} {body} has no schematic device")
    return drawn


def margins():
    lines, names = [], []
    loads = lowpass.extracted_loads()
    core = lowpass.core_netlist()
    cells = budget_model.read_subcircuits(*[(lowpass.ROOT / "circuits" / f"{cell}.spice").read_text()
                                            for _, cell in INSTANCES.values()])
    for block, (path, cell) in INSTANCES.items():
        if loads and path.startswith(CORE_PATH):
            continue
        devices = transistors((lowpass.ROOT / "circuits" / f"{cell}.spice").read_text())
        if not devices:
            raise lowpass.BenchError(f"no transistor found in {cell}")
        for device, kind in devices:
            probe = f"@n.{path}.{device}.nsg13_lv_{kind}"
            name = f"m_{block}_{device}"
            lines.append((f".save {probe}[vds] {probe}[vdss]", f"let {name} = {probe}[vds] - {probe}[vdss]"))
            names.append(name)

    # the drawn conveyors, finger group by finger group
    if loads:
        for block, device, drawn, kind in drawn_devices(core, cells):
            probe = f"@n.xdut.xcore.{drawn}.nsg13_lv_{kind}"
            name = f"m_{block}_{device}_{drawn}"
            lines.append((f".save {probe}[vds] {probe}[vdss]", f"let {name} = {probe}[vds] - {probe}[vdss]"))
            names.append(name)
    return lines, names


def compose(code):
    text = lowpass.deck("headroom", code, guess=True)
    lines, names = margins()
    saves = "\n".join(save for save, _ in lines)
    lets = "\n".join(f"  {let}" for _, let in lines)
    text, count = re.subn(r"^\.control$", f"{saves}\n.control", text, flags=re.M)
    if count != 1:
        raise lowpass.BenchError("headroom.sp has no single .control line")
    text, count = re.subn(r"^(  set file = headroom_\$frequency)$", f"{lets}\n\\1\n  wrdata $file {' '.join(names)}", text, flags=re.M)
    if count != 1:
        raise lowpass.BenchError("headroom.sp has no single file line")
    return text, names


def figures():
    code, _ = lowpass.search_code()
    lowpass.report("code", code)
    text, names = compose(code)
    lowpass.ngspice(text, "headroom")

    # the worst finger group stands for its schematic device
    worst = {}
    for tone in TONES:
        wave = lowpass.record(f"headroom_{tone}", names)
        for name in names:
            device = "_".join(name.split("_")[:3])
            worst[device] = min(worst.get(device, np.inf), float(np.min(wave.vectors[name])))
    for name in worst:
        lowpass.report(f"{name[2:]}_mv", 1e3 * worst[name])
    device = min(worst, key=worst.get)
    print(f"least margin in {device[2:]}")
    lowpass.report("margin_mv", 1e3 * worst[device])


if __name__ == "__main__":
    lowpass.main(figures)
