import numpy as np
import pytest

import edges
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
    assert list(names) == ["n.xdut.xleft.n1", "n.xdut.xleft.n2", "n.xdut.xright.n1", "n.xdut.xright.n2"]
    assert set(names.values()) == {1}
    both = pfdcp_mismatch.devices(write(tmp_path), {"xdut": "top", "xaux": "other"})
    assert len(both) == 6 and list(both)[-1] == "n.xaux.xone.n2"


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


def test_walk_reaches_every_block_of_the_bench(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    blocks = tmp_path / "blocks.sp"
    blocks.write_text("".join(f".subckt {cell} A B VDD VSS\nxin A B VDD VSS pair\n.ends {cell}\n"
                              for cell in pfdcp_mismatch.TOP.values()))
    names = pfdcp_mismatch.devices([cells, blocks], pfdcp_mismatch.TOP)
    assert len(names) == 2 * len(pfdcp_mismatch.TOP)
    assert {name.split(".")[1] for name in names} == {"xpfd", "xcp", "xlpf", "xbias"}


def test_continuation_lines_and_comments(tmp_path):
    path = tmp_path / "wrap.spice"
    path.write_text("* pair\n.subckt wrap A VDD VSS\n* N9 A A VSS VSS nmos_rvt\nN1 A A\n+ VSS VSS nmos_rvt l=20n nfin=1\n"
                    ".ends\n")
    assert pfdcp_mismatch.subcircuits([path])["wrap"] == ([("n1", 1)], [])


def values(lines):
    return [float(line.split("=")[-1]) for line in lines]


def test_four_units_take_half_the_offset_of_one():
    single = pfdcp_mismatch.offsets({"n.xa.n1": 1, "n.xa.n2": 1}, 7, 0.015)
    merged = pfdcp_mismatch.offsets({"n.xa.n1": 1, "n.xa.n2": 4}, 7, 0.015)
    assert merged[0] == single[0]
    assert merged[1].startswith("alter @n.xa.n2[delvtrand] = ")
    assert values(merged)[1] == pytest.approx(values(single)[1] / 2, rel=1e-6)
    assert pfdcp_mismatch.offsets(["n.xa.n1", "n.xa.n2"], 7, 0.015) == single


def test_sigma_falls_with_the_root_of_m():
    names = {f"n.x{index}.n1": 9 for index in range(4000)}
    assert np.std(values(pfdcp_mismatch.offsets(names, 3, 0.015))) == pytest.approx(0.005, rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_m_follow_their_devices_in_either_order(tmp_path, order):
    lines = ["N1 A B VSS VSS nmos_rvt l=40n nfin=1 m=16", "N2 B A VSS VSS nmos_rvt l=40n nfin=1"][::order]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join([".subckt pair A B VDD VSS", *lines, ".ends", ""]))
    names = pfdcp_mismatch.devices([path], {"xdut": "pair"})
    assert names == {"n.xdut.n1": 16, "n.xdut.n2": 1}
    assert list(names) == ["n.xdut.n1", "n.xdut.n2"][::order]
    drawn = dict(zip(names, values(pfdcp_mismatch.offsets(names, 2, 0.015))))
    plain = dict(zip(names, values(pfdcp_mismatch.offsets(list(names), 2, 0.015))))
    assert drawn["n.xdut.n1"] == pytest.approx(plain["n.xdut.n1"] / 4, rel=1e-6)
    assert drawn["n.xdut.n2"] == plain["n.xdut.n2"]


def test_spaces_around_m_are_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt one A VSS\nN1 A A VSS VSS nmos_rvt l=40n nfin=1 M = 8\n.ends\n")
    assert pfdcp_mismatch.subcircuits([path])["one"] == ([("n1", 8)], [])


@pytest.mark.parametrize("given", ["m=", "m=0", "m=-4", "m=2.5", "m=four", "m={4}", "m=4 m=4"])
def test_garbled_m_fails(tmp_path, given):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt one A VSS\nN1 A A VSS VSS nmos_rvt l=40n nfin=1 {given}\n.ends\n")
    with pytest.raises(spicerun.SimulationError):
        pfdcp_mismatch.devices([path], {"xdut": "one"})


def test_m_on_a_subcircuit_instance_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS + ".subckt top A B VDD VSS\nxleft A B VDD VSS pair m=2\n.ends\n")
    with pytest.raises(spicerun.SimulationError):
        pfdcp_mismatch.devices([path], {"xdut": "top"})


@pytest.mark.parametrize("count", [0, 2.0, None])
def test_offsets_refuse_a_count_that_is_no_whole_number(count):
    with pytest.raises(spicerun.SimulationError):
        pfdcp_mismatch.offsets({"n.xa.n1": 1, "n.xa.n2": count}, 1, 0.015)


def test_census_note():
    names = {"n.xa.n1": 8, "n.xa.n2": 1, "n.xb.n1": 32, "n.xb.n2": 1, "n.xb.n3": 8}
    assert pfdcp_mismatch.census(names, 0.015) == "15 mV per unit; devices by m: 1 x 2, 8 x 2, 32 x 1"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_static_phase_in_both_orders(order):
    figures = {(1, "vmid"): (3e-12, -80.0), (2, "vlo+20mV"): (-9e-12, -70.0), (3, "vhi-20mV"): (6e-12, -60.0)}
    figures = dict(list(figures.items())[::order])
    key, (zero, _) = pfdcp_mismatch.worst(figures, lambda figure: abs(figure[0]))
    assert key == (2, "vlo+20mV") and zero == -9e-12
    key, (_, spur) = pfdcp_mismatch.worst(figures, lambda figure: figure[1])
    assert key == (3, "vhi-20mV") and spur == -60.0


def test_worst_of_nothing_fails():
    with pytest.raises(edges.MeasureError):
        pfdcp_mismatch.worst({}, abs)


def test_a_block_keeps_its_offsets_when_another_block_changes():
    first = [f"n.xcp.x{index}.n1" for index in range(5)] + [f"n.xbias.x{index}.n1" for index in range(3)]
    second = [f"n.xcp.x{index}.n1" for index in range(9)] + [f"n.xbias.x{index}.n1" for index in range(3)]
    before, after = pfdcp_mismatch.offsets(first, 5, 0.015), pfdcp_mismatch.offsets(second, 5, 0.015)
    assert before[-3:] == after[-3:]
    assert before[:5] == after[:5]


def test_removed_group_keeps_every_other_offset():
    names = ["n.xcp.xslice1.n1", "n.xcp.xamp.n4", "n.xcp.xfix1.n2", "n.xcp.xsteer.n31", "n.xpfd.xup.n5"]
    drawn = pfdcp_mismatch.offsets(names, 14, 0.015)
    assert pfdcp_mismatch.offsets(names, 14, 0.015, ("amplifier",)) == drawn[2:]
    assert pfdcp_mismatch.offsets(names, 14, 0.015, ("pump",)) == drawn[:2] + drawn[4:]
    assert pfdcp_mismatch.offsets(names, 14, 0.015, ("pump", "amplifier")) == drawn[4:]


def test_groups_of_device_names():
    assert pfdcp_mismatch.group("n.xcp.xslice8.n3") == "amplifier"
    assert pfdcp_mismatch.group("n.xcp.xamp.n5") == "amplifier"
    assert pfdcp_mismatch.group("n.xcp.xbias12.n2") == "pump"
    assert pfdcp_mismatch.group("n.xlpf.xhi.n1") == "filter"
    with pytest.raises(spicerun.SimulationError):
        pfdcp_mismatch.group("n.xvco.n1")


def test_unknown_group_fails():
    with pytest.raises(spicerun.SimulationError):
        pfdcp_mismatch.offsets(["n.xcp.xamp.n4"], 1, 0.015, ("amp",))
