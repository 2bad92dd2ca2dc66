import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

DECK = """title
cw_a a 0 10f
crbl rbl vss 8.6f $ wire estimate
cq q 0 10f $ dout pin load
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
compose codes values 1 2 3
.endc
"""


def test_values_with_suffixes():
    assert crossings.spice_value("8.6f") == pytest.approx(8.6e-15)
    assert crossings.spice_value("17.0F") == pytest.approx(17e-15)
    assert crossings.spice_value("2.5meg") == pytest.approx(2.5e6)
    assert crossings.spice_value("1e-15") == pytest.approx(1e-15)
    assert crossings.spice_value("3m") == pytest.approx(3e-3)


def test_wires_scaled_and_the_rest_kept():
    text, count = crossings.scale_wires(DECK, 1.2)
    lines = text.splitlines()
    assert count == 2
    assert crossings.spice_value(lines[1].split()[3]) == pytest.approx(12e-15)
    assert crossings.spice_value(lines[2].split()[3]) == pytest.approx(10.32e-15)
    assert lines[2].endswith("$ wire estimate")
    assert lines[3] == "cq q 0 10f $ dout pin load"
    assert lines[4:] == DECK.splitlines()[4:]


def test_scaling_down_is_not_up():
    text, _ = crossings.scale_wires("cw a 0 10f\n", 0.5)
    assert crossings.spice_value(text.split()[3]) == pytest.approx(5e-15)


@pytest.mark.parametrize("line", ["cw a 0 {wire}\n", "cw a 0\n", "cw a 0 c=10f\n"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        crossings.scale_wires(line, 1.2)


def test_figures_from_echo_and_print():
    log = "idd_avg             =  4.2e-05\nrestore_ns = 1.1155850000e+00\nglitch_mv = 16.3\nerrors = 0\n"
    assert crossings.figures(log) == {"restore_ns": pytest.approx(1.115585), "glitch_mv": 16.3, "errors": 0.0}


@pytest.mark.parametrize("log", ["", "Note: Simulation executed from .control section\n", "restore_ns = nan\n"])
def test_log_without_figures_fails(log):
    with pytest.raises(ValueError):
        crossings.figures(log)
