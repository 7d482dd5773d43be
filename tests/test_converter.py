import pytest

import converter
import spicerun

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
n.xvi.n1#di = 7.000000e-01
nb = 3.450084e-01
xvi.ga = 3.978528e-01
xvi.gb = 4.049014e-01
xvi.gf = 4.048475e-01
xvi.tm = 6.985857e-01
xvi.vd = 3.390565e-01
run_complete
"""


def test_supply_referred_nodes_are_preset_below_the_supply():
    line = converter.preset(converter.parse_state(LOG), 0.7, "xvco.xvi")
    assert "v(xvco.xvi.gf)=-0.295152" in line
    assert "v(xvco.xvi.ga)=-0.302147" in line
    assert "v(xvco.xvi.tm)=0.698586" in line
    assert "vd" not in line


def test_the_preset_follows_the_supply():
    line = converter.preset(converter.parse_state(LOG), 0.665, "xip.xvco.xvi")
    assert "v(xip.xvco.xvi.gb)=-0.260099" in line
    assert "v(xip.xvco.xvi.tm)=0.698586" in line


def test_a_missing_node_fails():
    with pytest.raises(spicerun.SimulationError, match="gf"):
        converter.parse_state(LOG.replace("xvi.gf", "xvi.gq"))


def test_a_garbled_value_fails():
    with pytest.raises(spicerun.SimulationError, match="not a number"):
        converter.parse_state(LOG.replace("4.049014e-01", "4.04.9e-01"))


def test_no_supply_fails():
    with pytest.raises(ValueError):
        converter.preset(converter.parse_state(LOG), 0.0, "xvco.xvi")
