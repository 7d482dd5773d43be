import numpy as np
import pytest

import pfdcp_mismatch
import spicerun

CELLS = """\
.subckt pair A B VDD VSS
N1 A B VSS VSS nmos_rvt l=40n nfin=1
N2 B A VSS VSS nmos_rvt l=40n nfin=1
C1 A VSS {0.15f*wire} m=1
.ends
"""

BLOCK = """\
.subckt top A B VDD VSS
xleft A B VDD VSS pair
xright B A VDD VSS pair
.ends top
.subckt other A VDD VSS
xone A A VDD VSS pair
.ends other
"""


def write(tmp_path):
    cells, block = tmp_path / "cells.spice", tmp_path / "top.sp"
    cells.write_text(CELLS)
    block.write_text(BLOCK)
    return [cells, block]


def test_every_device_under_the_named_instances(tmp_path):
    names = pfdcp_mismatch.devices(write(tmp_path), {"xdut": "top"})
    assert names == ["n.xdut.xleft.n1", "n.xdut.xleft.n2", "n.xdut.xright.n1", "n.xdut.xright.n2"]
    both = pfdcp_mismatch.devices(write(tmp_path), {"xdut": "top", "xaux": "other"})
    assert len(both) == 6 and both[-1] == "n.xaux.xone.n2"


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        pfdcp_mismatch.devices(write(tmp_path), {"xdut": "absent"})


def test_offsets_repeat_for_a_seed_and_follow_sigma():
    names = [f"n.x{index}.n1" for index in range(4000)]
    first = pfdcp_mismatch.offsets(names, 3, 0.015)
    assert first == pfdcp_mismatch.offsets(names, 3, 0.015)
    assert first != pfdcp_mismatch.offsets(names, 4, 0.015)
    values = np.array([float(line.split("=")[-1]) for line in first])
    assert np.std(values) == pytest.approx(0.015, rel=0.05)
    assert first[0].startswith("alter @n.x0.n1[delvtrand] = ")
