import numpy as np
import pytest

from sndr import RecordError
from stress import subcircuit_devices, worst_voltage

NETLIST = """
.subckt booster VIN GATE VDD VSS
xa top GATE mid VSS sg13_lv_nmos w=1u l=0.13u
+ ad=0.29p
xb mid VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
xc top top top top cap_cmim w=5u l=5u
.ends booster
"""


def test_parses_devices_and_ports():
    ports, devices = subcircuit_devices(NETLIST, "booster")
    assert ports == ["VIN", "GATE", "VDD", "VSS"]
    assert devices == [("xa", "top", "GATE", "mid"), ("xb", "mid", "VDD", "VSS")]


def test_missing_subcircuit_fails():
    with pytest.raises(RecordError):
        subcircuit_devices(NETLIST, "other")


@pytest.mark.parametrize("first, second", [(1.7, 1.2), (1.2, 1.7)])
def test_worst_of_two_devices_either_order(first, second):
    time = np.linspace(0, 1, 11)
    waves = {"a": np.zeros(11), "b": np.full(11, first), "c": np.zeros(11), "d": np.full(11, second)}
    worst, device, _ = worst_voltage([("x1", "a", "b", "a"), ("x2", "c", "d", "c")], waves)
    assert worst == pytest.approx(max(first, second))
    assert device == ("x1" if first > second else "x2")


def test_drain_source_and_sign_count():
    waves = {"d": np.array([0.0, 1.6, 0.0]), "g": np.array([0.5, 0.5, 0.5]), "s": np.array([0.0, -0.1, 0.0])}
    worst, _, pair = worst_voltage([("x1", "d", "g", "s")], waves)
    assert worst == pytest.approx(1.7)
    assert pair == "d-s"


def test_missing_node_fails():
    with pytest.raises(RecordError):
        worst_voltage([("x1", "d", "g", "s")], {"d": np.zeros(3), "g": np.zeros(3)})
