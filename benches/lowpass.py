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

# the search's node voltages at code 0, nominal, 27 C and 1.2 V, which later decks of the drawn
# filter in the same fixture take as their .nodeset
GUESS = {}

# a 100 GOhm shunt on every node: without it Newton's iteration fails even from the exact
# operating point (seen at tt), and each op falls back to gmin, source and transient stepping,
# 15 s to 60 s each; with it and the guess, the search's 16 ops take 6 s in all. Against the
# decks without either, it leaves every chosen code as it was and moves fc by at most 0.011 %
# (slow, -40 C, 1.08 V), THD by 0.01 dB and the offset by under 1 uV.
SHUNT = ".option rshunt=1e11"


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


def deck(name, code, temp=None, vdd=None, nominal=False, schematic=False, wires=False, guess=False, **parameters):
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = body.partition("\n")
    body = expand(body)

    # the search's operating point as the first guess of this deck's, for a deck of the drawn filter
    if guess:
        if not GUESS:
            raise BenchError(f"{name}.sp asks for the search's operating point before the search ran")
        if schematic or wires:
            raise BenchError(f"{name}.sp runs a schematic copy, whose nodes the search's operating point does not name")
        body = with_guess(body, f"{name}.sp", GUESS)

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


def operating_point(text, name):
    """Node voltages of a deck's circuit at its operating point, from one op run of its netlist."""
    netlist, found, _ = text.partition("\n.control\n")
    if not found:
        raise BenchError(f"{name} has no .control line")
    control = f".control\nset num_threads=1\nop\nset width=1000\nprint all > {name}.nodes\n.endc\n.end\n"
    ngspice(f"{netlist}\n{control}", name)
    return read_nodes(Path(environment("SIGNOFF_DIR")) / f"{name}.nodes")


def read_nodes(path):
    """The node voltages in a file of ngspice's print all.

    Device-internal nodes and branch currents carry a '#' and are left out."""
    voltages = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the operating point: {error}") from error
    for line in lines:
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if match is None:
            raise BenchError(f"cannot read the operating point line {line!r}")
        node, value = match.groups()
        try:
            volts = float(value)
        except ValueError as error:
            raise BenchError(f"cannot read the operating point line {line!r}") from error
        if "#" not in node:
            voltages[node] = volts
    if not voltages:
        raise BenchError(f"the operating point in {path} holds no node")
    return voltages


def nodeset_lines(voltages):
    return "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(voltages.items()))


def with_guess(text, name, voltages=None):
    """The deck with the shunt, and the voltages as .nodeset lines, ahead of its control block."""
    lines = [SHUNT] + ([nodeset_lines(voltages)] if voltages else [])
    text, count = re.subn(r"^\.control$", lambda _: "\n".join(lines + [".control"]), text, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{name} has no single .control line")
    return text


def analysis_temperatures(log):
    return sorted({float(value) for value in re.findall(r"analysis at TEMP = (\S+)", log)})


def search_code(label="search"):
    # one op from nothing, whose node voltages start the op of every code
    text = deck("search", 0, SEARCH_TEMP, SEARCH_VDD, nominal=True)
    GUESS.clear()
    GUESS.update(operating_point(with_guess(text, "search.sp"), f"{label}_op"))
    log = ngspice(with_guess(text, "search.sp", GUESS), label)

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
    log = ngspice(deck(name, code, wires=wires, guess=not wires, **parameters), name)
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
