import os
import re

import pytest

from kuras import nodesets

IC = """* Intermediate Transient Solution
* Recorded at simulation time: 0
.ic v(vdd) = 3.3
.ic v(we) = 1.45
.ic v(xdut.xcore.gin) = 0.931
.ic v(xdut.xcore.xwe.n1) = 1.2e-3
"""


def value(line, bit0, bit1, vdd=3.3):
    """The nodeset's value for the given range bits and supply, by evaluating its expression."""
    expression = re.search(r"\{(.*)\}", line).group(1)
    # numparam's a ? b : c, in Python's words
    python = re.sub(r"\((vdd [<>] [0-9.]+)\) \? \((.*?)\) : ", r"(\2) if (\1) else ", expression)
    python = re.sub(r"\((vdd [<>] [0-9.]+)\) \? \((.*)\) : \((.*)\)\)$", r"(\2) if (\1) else (\3))", python)
    return eval(python, {"bit0": bit0, "bit1": bit1, "vdd": vdd})


def points(offset=0.0):
    voltages = {1: 0.5, 10: 1.0, 100: 2.0, 1000: 3.0}
    return {ratio: {"xdut.xcore.gin": volts + offset, "xdut.xcore.only_here": 9.0,
                    "we": 1.4 + volts / 100}
            for ratio, volts in voltages.items()}


def corners():
    return {"tt": points(), "slow": points(0.1), "fast": points(0.2)}


def test_reads_wrnodev_output():
    nodes = nodesets.read_ic(IC)
    assert nodes == {"vdd": 3.3, "we": 1.45, "xdut.xcore.gin": 0.931, "xdut.xcore.xwe.n1": 1.2e-3}


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".ic v(we) = 1.45\n.ic v(re) 1.95\n",
                                  ".ic v(we) = one\n", "v(we) = 1.45\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(nodesets.NodesetError):
        nodesets.read_ic(text)


def test_each_range_code_picks_its_own_point():
    lines = nodesets.combine(corners(), "xdut.xcore.", "xdut.")
    gin = [line for line in lines if "v(xdut.gin)" in line]
    assert len(gin) == 1
    # Gray code, bit1 bit0: x1 00, x10 01, x100 11, x1000 10
    assert value(gin[0], 0, 0) == pytest.approx(0.5)
    assert value(gin[0], 1, 0) == pytest.approx(1.0)
    assert value(gin[0], 1, 1) == pytest.approx(2.0)
    assert value(gin[0], 0, 1) == pytest.approx(3.0)


def test_supply_picks_the_corner():
    gin = [line for line in nodesets.combine(corners(), "xdut.xcore.", "xdut.")
           if "v(xdut.gin)" in line][0]
    assert value(gin, 1, 0, vdd=3.0) == pytest.approx(1.1)
    assert value(gin, 1, 0, vdd=3.3) == pytest.approx(1.0)
    assert value(gin, 1, 0, vdd=3.6) == pytest.approx(1.2)
    assert value(gin, 0, 1, vdd=3.6) == pytest.approx(3.2)


def test_prefix_is_replaced_and_fixture_nodes_follow():
    lines = nodesets.combine(corners(), "xdut.xcore.", "xdut.xcore.", [("we", "we")])
    assert lines[0].startswith(".nodeset v(xdut.xcore.gin) = {")
    assert lines[-1].startswith(".nodeset v(we) = {")
    assert value(lines[-1], 0, 1) == pytest.approx(1.43)
    assert not any("v(vdd)" in line for line in lines)


def test_missing_range_corner_or_node_fails():
    partial = corners()
    del partial["slow"][100]
    with pytest.raises(nodesets.NodesetError):
        nodesets.combine(partial, "xdut.xcore.", "xdut.")
    partial = corners()
    del partial["fast"]
    with pytest.raises(nodesets.NodesetError):
        nodesets.combine(partial, "xdut.xcore.", "xdut.")
    with pytest.raises(nodesets.NodesetError):
        nodesets.combine(corners(), "xdut.xcore.", "xdut.", [("re", "re")])
    with pytest.raises(nodesets.NodesetError):
        nodesets.combine(corners(), "xnone.", "xdut.")


LIMITS = os.path.join(os.path.dirname(__file__), "cases", "nodeset_limits.toml")


def test_corner_headers_follow_the_limits_file():
    kit = nodesets.limit_corners(LIMITS)
    slow = "\n".join(nodesets.header("/root", ["a.spice"], kit["slow"]))
    assert "cornerMOShv.lib mos_ss" in slow and "cornerRES.lib res_wcs" in slow
    assert "cornerDIO.lib dio_ss" in slow
    assert ".temp 0\n" in slow and ".param vdd=3.0 vddd=1.08" in slow
    typical = "\n".join(nodesets.header("/root", ["a.spice"], kit["tt"]))
    assert "cornerRES.lib res_typ" in typical and "cornerHBT.lib hbt_typ" in typical
    assert ".param vdd=3.3 vddd=1.2" in typical and ".include a.spice" in typical


def test_missing_corner_in_the_limits_file_fails(tmp_path):
    text = open(LIMITS).read()
    cut = text[:text.index('[[corner]]\nname = "fast"')]
    path = tmp_path / "limits.toml"
    path.write_text(cut)
    with pytest.raises(nodesets.NodesetError):
        nodesets.limit_corners(str(path))
