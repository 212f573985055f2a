import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lowpass  # noqa: E402

HEADER = """* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.option seed=1
.temp -40
.param vdd=1.08
"""


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ccii_pos y x z\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_header_keeps_the_point(signoff_files):
    text = lowpass.header()
    assert ".temp -40" in text
    assert ".param vdd=1.08" in text


def test_header_moves_to_the_search_point(signoff_files):
    text = lowpass.header(27, 1.2)
    assert ".temp 27\n" in text
    assert ".param vdd=1.2\n" in text
    assert "-40" not in text
    assert "1.08" not in text


def test_header_without_temperature_fails(signoff_files):
    (signoff_files / "header.spice").write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(lowpass.BenchError):
        lowpass.header(27, 1.2)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lowpass.BenchError):
        lowpass.header()


def test_deck_sets_code_and_parameters(signoff_files):
    text = lowpass.deck("startup", 11, bias_delay=1e-05)
    assert ".param code=11\n" in text
    assert ".param bias_delay=1e-05\n" in text
    assert "$ROOT" not in text
    assert f".include {signoff_files / 'cells.spice'}" in text
    assert text.splitlines()[0].startswith("startup")


def test_deck_with_unknown_parameter_fails(signoff_files):
    with pytest.raises(lowpass.BenchError):
        lowpass.deck("power", 7, bias_delay=1e-05)


def test_deck_reaches_an_included_parameter(signoff_files):
    text = lowpass.deck("power", 7, rsource=45)
    assert ".param rsource=45\n" in text
    assert ".param rsource=50" not in text


def test_analysis_temperatures():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 27.000000 and"
    assert lowpass.analysis_temperatures(log) == [27.0]
    log += "\nDoing analysis at TEMP = -40.000000 and TNOM"
    assert lowpass.analysis_temperatures(log) == [-40.0, 27.0]
    assert lowpass.analysis_temperatures("no analysis") == []


MISMATCH_HEADER = """* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3
.temp 27
.param vdd=1.2
"""


def test_nominal_header_drops_mismatch(signoff_files, monkeypatch):
    (signoff_files / "header.spice").write_text(MISMATCH_HEADER)
    text = lowpass.header(nominal=True)
    assert "mos_tt\n" in text
    assert "res_typ\n" in text
    assert "_mismatch" not in text
    assert "mos_tt_mismatch" in lowpass.header()


def test_search_deck_is_nominal(signoff_files):
    (signoff_files / "header.spice").write_text(MISMATCH_HEADER)
    assert "_mismatch" not in lowpass.deck("search", 0, 27, 1.2, nominal=True)


# schematic copy of the core and the extraction's loads
SCHEMATIC_CORE = """.subckt filter_core in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss
Xlossy in v1 v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss integrator_lossy
Xintegrator in v1 v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss integrator
.ends
"""
EXTRACTED_CORE = """* filter_core, extracted by Magic
.subckt filter_core in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss
X0 vss v2 cap_cmim l=15.19u w=15.19u
Cw0 xlossy_xconveyor_d4 vdd 5e-14
Cw1 xlossy_xconveyor_d4 xlossy_x1 1e-15
Cw2 v1 vss 1.1e-13
Cw3 xintegrator_xc2_n0 v2 2e-15
.ends
"""


def core_netlist(signoff_files, text):
    (signoff_files / "cells.spice").write_text(text)


def test_extracted_loads_sum_each_net(signoff_files):
    core_netlist(signoff_files, EXTRACTED_CORE)
    loads = lowpass.extracted_loads()
    assert loads["xlossy_xconveyor_d4"] == pytest.approx(51e-15)
    assert loads["xlossy_x1"] == pytest.approx(1e-15)
    assert loads["v1"] == pytest.approx(110e-15)
    assert "vdd" not in loads and "vss" not in loads


def test_schematic_netlist_has_no_loads(signoff_files):
    core_netlist(signoff_files, SCHEMATIC_CORE)
    assert lowpass.extracted_loads() == {}


def test_garbled_or_missing_core_fails(signoff_files):
    core_netlist(signoff_files, EXTRACTED_CORE.replace("1.1e-13", "lots"))
    with pytest.raises(lowpass.BenchError):
        lowpass.extracted_loads()
    core_netlist(signoff_files, ".subckt ccii_pos y x z\n.ends\n")
    with pytest.raises(lowpass.BenchError):
        lowpass.extracted_loads()


def test_load_lines_reach_the_nets_of_a_copy(signoff_files):
    core_netlist(signoff_files, EXTRACTED_CORE)
    loads = lowpass.extracted_loads()
    lines = lowpass.load_lines(loads, "xlossy_", "xlossy")
    assert [line.split()[1:] for line in lines] == [["xlossy.x1", "0", "1e-15"], ["xlossy.xconveyor.d4", "0", "5.1e-14"]]
    assert any(line.split()[1] == "xintegrator.xc2.n0" for line in lowpass.load_lines(loads))


def test_schematic_core_renames_the_core_and_carries_the_loads(signoff_files):
    core_netlist(signoff_files, EXTRACTED_CORE)
    text = lowpass.schematic_core()
    assert ".subckt filter_core_schematic " in text
    assert ".subckt conveyor_lowpass_schematic " in text
    assert re.search(r"^Xcore .* filter_core_schematic$", text, flags=re.M)
    assert not re.search(r"^\.subckt filter_core ", text, flags=re.M)
    core = re.search(r"^\.subckt filter_core_schematic .*?^\.ends", text, flags=re.M | re.S).group(0)
    assert re.search(r"^cwire\d+_ v1 0 1.1e-13$", core, flags=re.M)


def test_schematic_core_without_its_core_instance_fails(signoff_files, tmp_path, monkeypatch):
    core_netlist(signoff_files, SCHEMATIC_CORE)
    (tmp_path / "circuits").mkdir()
    for level in lowpass.SCHEMATIC_LEVELS:
        source = (lowpass.ROOT / "circuits" / f"{level}.spice").read_text()
        if level == "conveyor_lowpass":
            source = source.replace("Xcore", "Xother")
        (tmp_path / "circuits" / f"{level}.spice").write_text(source)
    monkeypatch.setattr(lowpass, "ROOT", tmp_path)
    with pytest.raises(lowpass.BenchError):
        lowpass.schematic_core()


# the search's operating point, as the guess of later decks
PRINT_ALL = """ibias = 2.779100e-01
in = 3.206665e-01
n.xdut.xbias.xd0.nsg13_lv_nmos#gp = 2.779100e-01
out = 3.130872e-01
source = 3.200000e-01
vdd = 1.200000e+00
xdut.v2 = 3.104037e-01
xdut.vbn = -2.452276e-01
vsupply#branch = -1.300000e-04
"""


def test_read_nodes_drops_internal_nodes_and_branch_currents(tmp_path):
    path = tmp_path / "search_op.nodes"
    path.write_text(PRINT_ALL)
    nodes = lowpass.read_nodes(path)
    assert nodes == {"ibias": 0.27791, "in": 0.3206665, "out": 0.3130872, "source": 0.32, "vdd": 1.2,
                     "xdut.v2": 0.3104037, "xdut.vbn": -0.2452276}


def test_read_nodes_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "search_op.nodes"
    path.write_text(PRINT_ALL.replace("3.104037e-01", "three"))
    with pytest.raises(lowpass.BenchError):
        lowpass.read_nodes(path)
    path.write_text(PRINT_ALL.replace("xdut.v2 = ", "xdut.v2 "))
    with pytest.raises(lowpass.BenchError):
        lowpass.read_nodes(path)
    path.write_text("n.xdut.xbias.xd0.nsg13_lv_nmos#gp = 0.278\nvsupply#branch = -1.3e-04\n")
    with pytest.raises(lowpass.BenchError):
        lowpass.read_nodes(path)
    with pytest.raises(lowpass.BenchError):
        lowpass.read_nodes(tmp_path / "absent.nodes")


def test_deck_takes_the_guess_before_its_control(signoff_files, monkeypatch):
    monkeypatch.setattr(lowpass, "GUESS", {"xdut.v2": 0.31, "out": -0.0125})
    text = lowpass.deck("offset", 7, guess=True)
    assert ".option rshunt=1e11\n.nodeset v(out)=-0.0125\n.nodeset v(xdut.v2)=0.31\n.control" in text
    assert ".nodeset" not in lowpass.deck("offset", 7)
    assert "rshunt" not in lowpass.deck("offset", 7)


def test_deck_guess_without_search_or_on_a_copy_fails(signoff_files, monkeypatch):
    monkeypatch.setattr(lowpass, "GUESS", {})
    with pytest.raises(lowpass.BenchError):
        lowpass.deck("offset", 7, guess=True)
    monkeypatch.setattr(lowpass, "GUESS", {"xdut.v2": 0.31})
    core_netlist(signoff_files, EXTRACTED_CORE)
    with pytest.raises(lowpass.BenchError):
        lowpass.deck("offset", 7, guess=True, schematic=True)
