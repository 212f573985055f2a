import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
TARGET_HZ = 10.15e6
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
SCHEMATIC_LEVELS = ("integrator_lossy", "integrator", "filter_core", "conveyor_lowpass")
QUIET_NETS = {"vss", "vdd", "0"}


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def header(temp=None, vdd=None, nominal=False):
    text = Path(environment("SIGNOFF_HEADER")).read_text()

    # the code is chosen for the process corner, not for one part
    if nominal:
        text = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.M)

    # the trim search runs at its own temperature and supply
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
        if count != 1:
            raise BenchError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
        if count != 1:
            raise BenchError("the header has no single vdd parameter")
    return text


def expand(text):
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include \$ROOT/(\S+)", line)
        lines.append(expand((ROOT / match.group(1)).read_text()) if match else line)
    return "\n".join(lines)


def core_netlist():
    """The filter_core subcircuit of the netlist that signoff hands the bench."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    core = re.search(r"^\.subckt\s+filter_core\s.*?^\.ends", text, flags=re.M | re.S | re.I)
    if core is None:
        raise BenchError("the netlist has no filter_core")
    return core.group(0)


def extracted_loads():
    """Wire capacitance of each net of the extracted core, every coupling counted as a load to ground.

    An empty answer means that the netlist holds the core's schematic."""
    body = core_netlist()
    if re.search(r"^x\S*\s.*\sintegrator(_lossy)?\s*$", body, flags=re.M | re.I):
        return {}
    loads = {}
    for line in re.findall(r"^c.*$", body, flags=re.M | re.I):
        words = line.split()
        try:
            farads = float(words[3])
        except (IndexError, ValueError) as error:
            raise BenchError(f"cannot read the capacitor {line!r} of the extracted core") from error
        if len(words) != 4 or not farads >= 0:
            raise BenchError(f"cannot read the capacitor {line!r} of the extracted core")
        for net in words[1:3]:
            if net.lower() not in QUIET_NETS:
                loads[net.lower()] = loads.get(net.lower(), 0.0) + farads
    return loads


def load_lines(loads, prefix="", target=""):
    """Capacitors that put the extracted loads of the nets under prefix on the same nets of a schematic copy."""
    lines = []
    for net, farads in sorted(loads.items()):
        if net.startswith(prefix):
            # the circuits' own net names hold no underscore, so each one joins two levels
            local = net[len(prefix):].replace("_", ".")
            node = f"{target}.{local}" if target else local
            lines.append(f"cwire{len(lines)}_{re.sub(r'[^a-z0-9]', '', target)} {node} 0 {farads:.6g}")
    return lines


def schematic_core(wires=True):
    """The core's schematic under its own name, for benches that probe its devices by name.

    It carries the extraction's wire loads where the netlist holds the drawn core,
    unless wires is false."""
    texts = [(ROOT / "circuits" / f"{level}.spice").read_text() for level in SCHEMATIC_LEVELS]
    text = "\n".join(texts)
    loads = "\n".join(load_lines(extracted_loads()) if wires else [])
    text, count = re.subn(r"^(\.subckt\s+filter_core\s.*?)^(\.ends)", lambda found: f"{found.group(1)}{loads}\n{found.group(2)}",
                          text, count=1, flags=re.M | re.S | re.I)
    if count != 1:
        raise BenchError("the schematic levels have no filter_core")
    text, count = re.subn(r"^(\.subckt\s+)filter_core\b", r"\1filter_core_schematic", text, flags=re.M | re.I)
    text, placed = re.subn(r"^(Xcore\s.*\s)filter_core\s*$", r"\1filter_core_schematic", text, flags=re.M | re.I)
    text, top = re.subn(r"^(\.subckt\s+)conveyor_lowpass\b", r"\1conveyor_lowpass_schematic", text, flags=re.M | re.I)
    if (count, placed, top) != (1, 1, 1):
        raise BenchError("the schematic levels have no single filter_core, Xcore and conveyor_lowpass")
    return text


def deck(name, code, temp=None, vdd=None, nominal=False, schematic=False, wires=False, **parameters):
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = body.partition("\n")
    body = expand(body)

    # integrators opened from the filter carry the extraction's loads on their inner nets
    if wires:
        loads = extracted_loads()
        lines = load_lines(loads, "xlossy_", "xlossy") + load_lines(loads, "xintegrator_", "xintegrator")
        body, count = re.subn(r"^\.control$", lambda _: "\n".join(lines + [".control"]), body, count=1, flags=re.M)
        if count != 1:
            raise BenchError(f"{name}.sp has no .control line")

    # the drawn core's device names are the extraction's, so such benches run the schematic
    if schematic:
        body, count = re.subn(r"^(Xdut\s.*\s)conveyor_lowpass\s*$", r"\1conveyor_lowpass_schematic", body,
                              flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"{name}.sp has no single Xdut of conveyor_lowpass")
        body = schematic_core() + "\n" + body
    for key, value in {"code": code, **parameters}.items():
        body, count = re.subn(rf"^\.param {key}=\S+", f".param {key}={value}", body, flags=re.M)
        if count != 1:
            raise BenchError(f"{name}.sp has no single {key} parameter")
    netlist = environment("SIGNOFF_NETLIST")
    return f"{title}\n{header(temp, vdd, nominal)}\n.include {netlist}\n{body}"


def ngspice(text, name):
    folder = Path(environment("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: " + "; ".join(errors[:3]))
    return log


def analysis_temperatures(log):
    return sorted({float(value) for value in re.findall(r"analysis at TEMP = (\S+)", log)})


def search_code(label="search"):
    log = ngspice(deck("search", 0, SEARCH_TEMP, SEARCH_VDD, nominal=True), label)

    # the log must show that the search ran at 27 C and 1.2 V
    temperatures = analysis_temperatures(log)
    if temperatures != [float(SEARCH_TEMP)]:
        raise BenchError(f"trim search ran at {temperatures} C")
    supplies = {float(value) for value in re.findall(r"search_vdd = (\S+)", log)}
    if supplies != {SEARCH_VDD}:
        raise BenchError(f"trim search ran at {supplies} V")

    folder = Path(environment("SIGNOFF_DIR"))
    fc = []
    for code in range(CODES):
        record = measure.read_wrdata(folder / f"search_{code}", ["v(out)"])
        fc.append(measure.ac_figures(record.scale, record.vectors["v(out)"]).f3db_hz)
    return measure.nearest_code(fc, TARGET_HZ), fc


def report(name, value):
    print(f"{name} = {value:.6g}")


def run_with_code(name, wires=False, **parameters):
    code, _ = search_code()
    log = ngspice(deck(name, code, wires=wires, **parameters), name)
    report("code", code)
    return code, log


def record(name, columns):
    return measure.read_wrdata(Path(environment("SIGNOFF_DIR")) / name, columns)


def main(figures):
    try:
        figures()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
