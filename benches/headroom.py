import re

import numpy as np

import lowpass

# every transistor of these cells must stay saturated; the bank's switches work in triode
INSTANCES = {
    "pos": ("xdut.xcore.xlossy.xconveyor", "ccii_pos"),
    "neg": ("xdut.xcore.xintegrator.xconveyor", "ccii_neg"),
    "buffer": ("xdut.xbuffer", "ccii_buffer"),
    "bias": ("xdut.xbias", "bias_tree"),
}
TONES = ("1e6", "10e6")


def transistors(text):
    found = []
    for line in text.splitlines():
        match = re.match(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\b", line, flags=re.I)
        if match:
            found.append((match.group(1).lower(), match.group(2).lower()))
    return found


def margins():
    lines, names = [], []
    for block, (path, cell) in INSTANCES.items():
        devices = transistors((lowpass.ROOT / "circuits" / f"{cell}.spice").read_text())
        if not devices:
            raise lowpass.BenchError(f"no transistor found in {cell}")
        for device, kind in devices:
            probe = f"@n.{path}.{device}.nsg13_lv_{kind}"
            name = f"m_{block}_{device}"
            lines.append((f".save {probe}[vds] {probe}[vdss]", f"let {name} = {probe}[vds] - {probe}[vdss]"))
            names.append(name)
    return lines, names


def compose(code):
    text = lowpass.deck("headroom", code, schematic=True)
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

    worst = {}
    for tone in TONES:
        wave = lowpass.record(f"headroom_{tone}", names)
        for name in names:
            worst[name] = min(worst.get(name, np.inf), float(np.min(wave.vectors[name])))
    for name in names:
        lowpass.report(f"{name[2:]}_mv", 1e3 * worst[name])
    device = min(worst, key=worst.get)
    print(f"least margin in {device[2:]}")
    lowpass.report("margin_mv", 1e3 * worst[device])


if __name__ == "__main__":
    lowpass.main(figures)
