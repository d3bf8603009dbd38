import os

import pytest

from kuras import merge

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_small.spice")


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return {key: merge.value(number) for key, number in (word.split("=") for word in words[6:])}


def test_known_small_netlist():
    with open(CASE) as handle:
        text, counts = merge.merge(handle.read())
    assert counts == (4, 2, 1)
    found = devices(text)
    assert sorted(found) == ["X0", "X2"]

    # the unit's pair sorts as (D, n_1): X0 already runs D -> n_1, X1 runs n_1 -> D and is swapped
    unit = found["X0"]
    assert unit[1:6] == ["D", "G", "n_1", "VSS", "sg13_hv_nmos"]
    values = params(unit)
    assert values["ng"] == 2
    assert values["w"] == pytest.approx(1.26e-6)
    assert values["l"] == pytest.approx(7.9e-6)
    assert values["ad"] == pytest.approx(0.1e-12 + 0.4e-12)
    assert values["as"] == pytest.approx(0.2e-12 + 0.3e-12)
    assert values["pd"] == pytest.approx(1e-6 + 4e-6)
    assert values["ps"] == pytest.approx(2e-6 + 3e-6)
    assert values["pre_layout"] == 0

    single = params(found["X2"])
    assert single["ng"] == 1 and single["w"] == pytest.approx(0.63e-6)


def test_capacitors_and_ports_kept():
    with open(CASE) as handle:
        text, _ = merge.merge(handle.read())
    lines = text.splitlines()
    assert ".subckt pair D S G VSS" in lines
    assert "Cw0 G VSS 2.5e-15" in lines and "Cw1 D n_1 1e-16" in lines
    assert lines.index("Cw0 G VSS 2.5e-15") > lines.index(next(line for line in lines if line.startswith("X")))


def test_fingers_of_other_widths_stay_apart():
    with open(CASE) as handle:
        text = handle.read().replace("X1 n_1 G D VSS sg13_hv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.63u",
                                     "X1 n_1 G D VSS sg13_hv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.66u")
    merged, counts = merge.merge(text)
    assert counts == (4, 3, 1)


@pytest.mark.parametrize("text", [
    "",
    "X0 D G S VSS sg13_hv_nmos w=1u l=1u\n",
    ".subckt a D\nX0 D G S VSS sg13_hv_nmos w=1u l=1u\n",
    ".subckt a D\n.ends\n",
    ".subckt a D\nX0 D G S VSS sg13_hv_nmos w=1u l=bad\n.ends\n",
    ".subckt a D\nX0 D G S VSS sg13_hv_nmos w=1u\n.ends\n",
    ".subckt a D\nX0 D G S VSS sg13_hv_nmos w=1u l=1u m=2\n.ends\n",
    ".subckt a D\nX0 D G S VSS sg13_hv_nmos w=1u l=1u pre_layout=0\nX1 S G D VSS sg13_hv_nmos w=1u l=1u\n.ends\n",
])
def test_garbled_input_fails(text):
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_command_fails_on_garbled_file(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt a D\nX0 D G\n.ends\n")
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
