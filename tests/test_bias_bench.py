import pytest

import bias
import spicerun


def test_filter_resistor_scaled():
    text = ".subckt lpf VCTRL VZ\nrf VCTRL VZ {3k*rscale}\nc1 VZ VSS {48p*cscale}\n.ends lpf\n"
    assert bias.filter_ohms(text, 1.2) == pytest.approx(3600)
    assert bias.filter_ohms(text, 0.8) == pytest.approx(2400)


def test_filter_resistor_of_the_block():
    assert 1e3 < bias.filter_ohms(bias.FILTER.read_text(), 1.0) < 1e4


@pytest.mark.parametrize("text", ["", "rf VCTRL VZ 3k\n", "rf VCTRL VZ {3k*rscale}\nrf VCTRL VZ {3k*rscale}\n"])
def test_filter_resistor_missing_or_doubled_fails(text):
    with pytest.raises(spicerun.SimulationError):
        bias.filter_ohms(text, 1.0)
