import copy
import json
import math
import os

import numpy as np
import pytest

from kuras import budget, model

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_parameters.json")


@pytest.fixture
def data():
    with open(CASE) as handle:
        return json.load(handle)


def parameters(data):
    return model.Parameters(copy.deepcopy(data))


# mismatch sigma

# x10 of the case: 3 nm on 0.5 um is 0.6 %, over 4 segments and over 40 input instances
X10_WIDTH = 0.36 / 4 + 0.36 / 40


def test_sigma_known_answer(data):
    # x10 at 1 uA: (0.25 + 14.82) %^2 um^2 * 11 / 10 / 20 um^2 + the width term
    expected = math.sqrt((0.25 + 14.8225) * 1.1 / 20 + X10_WIDTH)
    assert model.sigma_pct(parameters(data), 10, 1e-6) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(0.9633, abs=1e-4)


def test_doubled_vt_coefficient_quadruples_vt_term(data, monkeypatch):
    monkeypatch.setattr(budget, "A_VT_PAIR", 2 * budget.A_VT_PAIR)
    expected = math.sqrt((0.25 + 4 * 14.8225) * 1.1 / 20 + X10_WIDTH)
    assert model.sigma_pct(parameters(data), 10, 1e-6) == pytest.approx(expected, rel=1e-4)


def test_doubled_gm_id_in_the_file_quadruples_vt_term(data):
    data["ranges"]["10"]["gm_id"] = [11.0, 11.0]
    expected = math.sqrt((0.25 + 4 * 14.8225) * 1.1 / 20 + X10_WIDTH)
    assert model.sigma_pct(parameters(data), 10, 1e-6) == pytest.approx(expected, rel=1e-4)


def test_segment_factor_scales_only_the_vt_term(data):
    data["ranges"]["1000"]["factor"] = [2.0, 2.0]
    expected = math.sqrt((0.25 + 2 * 14.8225) * 1.001 / 20 + 0.36 / 4 + 0.0036 / 400)
    assert model.sigma_pct(parameters(data), 1000, 100e-6) == pytest.approx(expected, rel=1e-4)


def width_term(data, ratio, sensor, monkeypatch):
    """What the drawn width adds to the variance: the sigma with and without it."""
    with_width = model.sigma_pct(parameters(data), ratio, sensor) ** 2
    monkeypatch.setattr(budget, "SIGMA_DRAWN_NM", 0.0)
    return with_width - model.sigma_pct(parameters(data), ratio, sensor) ** 2


def test_width_term_known_answer(data, monkeypatch):
    # x10: (3 nm / 0.5 um)^2 = 0.36 %^2 over 4 output segments and 40 input instances of the same W
    assert width_term(data, 10, 1e-6, monkeypatch) == pytest.approx(0.099, rel=1e-6)


def test_width_term_ignores_the_segment_factor(data, monkeypatch):
    data["ranges"]["10"]["factor"] = [2.0, 2.0]
    assert width_term(data, 10, 1e-6, monkeypatch) == pytest.approx(0.099, rel=1e-6)


def test_width_term_of_wide_input_instances(data, monkeypatch):
    # x100: 40 input instances of 5 um add (0.06 %)^2 / 40, and of 0.5 um ten times the output's
    assert width_term(data, 100, 10e-6, monkeypatch) == pytest.approx(0.09 + 0.0036 / 40, rel=1e-6)
    monkeypatch.undo()
    data["ranges"]["100"]["input_width"] = 0.5
    assert width_term(data, 100, 10e-6, monkeypatch) == pytest.approx(0.09 + 0.009, rel=1e-6)


def test_cascode_offset_acts_through_output_conductance(data):
    # 3 mV against 0.1 /V is 0.03 %
    base = model.sigma_pct(parameters(data), 1, 100e-9)
    data["ranges"]["1"]["gds_id"] = [0.1, 0.1]
    raised = model.sigma_pct(parameters(data), 1, 100e-9)
    assert raised ** 2 - base ** 2 == pytest.approx(0.03 ** 2, rel=1e-6)


def test_gm_id_follows_current(data):
    # gm/ID falls from 11 to 5.5 over the grid, so 10 nA and 1 uA in x1 differ
    data["ranges"]["1"]["gm_id"] = [11.0, 5.5]
    low = model.sigma_pct(parameters(data), 1, 10e-9)
    high = model.sigma_pct(parameters(data), 1, 1e-6)
    assert low > high


@pytest.mark.parametrize("worst", ["1", "1000"])
def test_sigma_max_picks_the_worst_range_either_way(data, worst):
    data["ranges"][worst]["length"] = 10.0
    values = model.figures(parameters(data))
    assert values["sigma_max_pct"] == values[f"sigma_x{worst}_10_pct"]
    others = [values[f"sigma_x{ratio}_10_pct"] for ratio in model.RANGES if str(ratio) != worst]
    assert values["sigma_max_pct"] > max(others)


# systematic error

def test_systematic_known_answer(data):
    stage = data["ranges"]["1"]
    stage["ratio_error"] = [1e-4, 1e-4]
    stage["gds_id"] = [0.01, 0.01]
    stage["vds"] = [0.01, 0.01]
    stage["leakage_in"] = 1e-12
    stage["leakage_out"] = 1e-15
    # 1e-4 + 0.01 /V * 10 mV + (1e-15 - 1e-12) / 10 nA = 1.001e-4
    assert model.systematic_pct(parameters(data), 1, 10e-9) == pytest.approx(0.01001, rel=1e-6)


def test_leakage_sign(data):
    data["ranges"]["10"]["leakage_in"] = 1e-12
    assert model.systematic_pct(parameters(data), 10, 100e-9) == pytest.approx(-1e-3, rel=1e-6)
    data["ranges"]["10"]["leakage_in"] = 0.0
    data["ranges"]["10"]["leakage_out"] = 1e-13
    assert model.systematic_pct(parameters(data), 10, 100e-9) == pytest.approx(1e-3, rel=1e-6)


# noise

def test_shot_noise_known_answer(data):
    values = model.figures(parameters(data))
    assert values["noise_in_rms_pa"] == pytest.approx(math.sqrt(2 * 1.602e-19 * 100e-9 * 999.9) * 1e12,
                                                      rel=1e-3)
    assert values["noise_in_rms_pa"] == pytest.approx(5.66, abs=0.01)


def test_amplifier_noise_across_the_cell(data):
    # 100 nV/rtHz at 1 kHz over |1 k + 5 M || 1 nF| = 159.1 kohm
    data["ranges"]["1"]["we_noise_psd"] = [1e-14] * 5
    spectra = model.noise_spectra(parameters(data), 1, 100e-9)
    assert spectra["amplifiers"][-1] == pytest.approx(3.950e-25, rel=1e-3)
    assert spectra["amplifiers"][0] == pytest.approx(1e-14 / (5.001e6) ** 2, rel=1e-3)


def test_mirror_noise_refers_the_output_by_the_ratio(data):
    stage = data["ranges"]["10"]
    stage["mirror_noise_in_psd"] = [1e-27] * 5
    stage["mirror_noise_out_psd"] = [1e-28] * 5
    spectra = model.noise_spectra(parameters(data), 10, 1e-6)
    # white: 1e-27 + 10^2 * 1e-28 at the simulated current
    assert spectra["mirror"] == pytest.approx(np.full(5, 1.1e-26), rel=1e-9)


def test_flicker_scales_with_gm_squared(data):
    stage = data["ranges"]["1"]
    stage["mirror_noise_in_psd"] = [2e-27] * 5
    stage["mirror_white_in_psd"] = 1e-27
    # twice the current at the same gm/ID: white twice, flicker four times
    spectra = model.noise_spectra(parameters(data), 1, 200e-9)
    assert spectra["mirror"] == pytest.approx(np.full(5, 2e-27 + 4e-27), rel=1e-9)


# parameter file

def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "none.json")
    assert model.main(["figures", str(tmp_path / "none.json")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"format": "kuras-model-parameters 1", "frequency": [0.1, 1')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load(path)


@pytest.mark.parametrize("change", [
    lambda data: data["ranges"]["100"].pop("gm_id"),
    lambda data: data["ranges"]["100"].update(gm_id=[5.5]),
    lambda data: data["ranges"]["100"].update(gm_id=[5.5, "x"]),
    lambda data: data["ranges"]["100"].update(width=float("nan")),
    lambda data: data["ranges"].pop("1000"),
    lambda data: data.update(format="other"),
    lambda data: data.update(ctrl_noise_psd=[0.0] * 4),
    lambda data: data["ranges"]["1"].update(factor=[0.5, 1.0]),
])
def test_bad_parameters_fail(data, change):
    change(data)
    with pytest.raises(model.ModelError):
        model.Parameters(data)


def test_current_outside_the_simulated_grid_fails(data):
    with pytest.raises(model.ModelError, match="outside"):
        model.sigma_pct(parameters(data), 1000, 1e-3 * 20)


# netlist sizes

NETLIST = """.subckt mirror_array WE X IOUT VCAS G0 G1 G2 G3 VSS
XA WE G0 a VSS sg13_hv_nmos w=1.41u l=8.84u ng=1 m=1
XB a G0 VSS VSS sg13_hv_nmos w=1.41u l=8.84u ng=1 m=1
XC X G0 c VSS sg13_hv_nmos w=1.41u l=8.84u ng=1 m=1
XD c G0 VSS VSS sg13_hv_nmos w=1.41u l=8.84u ng=1 m=1
XE WE G1 VSS VSS sg13_hv_nmos w=6.6u l=8u ng=10 m=1
XF X G1 VSS VSS sg13_hv_nmos w=0.66u l=8u ng=1 m=1
XG WE G2 VSS VSS sg13_hv_nmos w=63u l=8u ng=10 m=10
XH X G2 VSS VSS sg13_hv_nmos w=0.63u l=8u ng=1 m=1
XI WE G3 VSS VSS sg13_hv_nmos w=630u l=8u ng=100 m=10
XJ VSS G3 e VSS sg13_hv_nmos w=0.63u l=4u ng=1 m=1
XK X G3 e VSS sg13_hv_nmos w=0.63u l=4u ng=1 m=1
XC1 IOUT VCAS X VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
.ends
"""


def test_mirror_sizes_from_netlist():
    sizes = model.mirror_sizes(NETLIST)
    assert sizes[1]["length"] == pytest.approx(17.68)
    assert sizes[1]["segments"] == 2
    assert sizes[1]["width"] == pytest.approx(1.41)
    assert sizes[100]["input_area"] == pytest.approx(63 * 8 * 10)
    assert (sizes[1]["input_width"], sizes[1]["input_instances"]) == (pytest.approx(1.41), 2)
    assert (sizes[1000]["input_width"], sizes[1000]["input_instances"]) == (pytest.approx(630), 1)
    # the x1000 output is traced from X to VSS, whichever terminal is the drain
    assert sizes[1000]["segments"] == 2
    assert sizes[1000]["length"] == pytest.approx(8.0)


def test_input_of_unequal_widths_fails():
    broken = NETLIST.replace("XB a G0 VSS VSS sg13_hv_nmos w=1.41u", "XB a G0 VSS VSS sg13_hv_nmos w=1.2u")
    with pytest.raises(model.ModelError, match="x1: input devices of unequal width"):
        model.mirror_sizes(broken)


def test_device_on_no_side_fails():
    broken = NETLIST.replace("XF X G1", "XF n G1")
    with pytest.raises(model.ModelError, match="x10"):
        model.mirror_sizes(broken)


def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerRES.lib res_wcs\n")
    changed = model.mismatch_header(header)
    assert "cornerMOShv.lib mos_ss_mismatch\n" in changed
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in changed
    assert "res_wcs_mismatch" not in changed
    with pytest.raises(model.SimulationError):
        model.mismatch_header(".lib /kit/cornerRES.lib res_wcs\n")


# model against Monte Carlo

VALUES = os.path.join(os.path.dirname(__file__), "cases", "model_mc_values.csv")


def test_table_known_answer(tmp_path):
    output = tmp_path / "table.csv"
    assert model.main(["table", VALUES, str(output), "--run", "the case file"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Generated by `python3 -m kuras.model table ")
    assert "the case file" in lines[0]
    assert lines[1] == "corner,range,level_pct,model_pct,mc_pct,mc_samples,model_over_mc"
    assert len(lines) == 2 + 2 * 4 * 3
    assert "tt,x10,10,1,0.8,30,1.250" in lines
    assert "tt,x1000,100,0.4,0.5,30,0.800" in lines
    assert "slow,x100,30,0.9,0.6,30,1.500" in lines
    # tt first, as in every record of the model
    assert lines[2].startswith("tt,x1,10,")
    assert lines[-1].startswith("slow,x1000,100,")


def test_table_merges_runs(tmp_path):
    with open(VALUES) as handle:
        header, *rows = handle.read().splitlines()
    model_file, monte_carlo_file = tmp_path / "model.csv", tmp_path / "mc.csv"
    model_file.write_text("\n".join([header] + [row for row in rows if row.startswith("model_")]) + "\n")
    others = [row for row in rows if not row.startswith("model_")]
    monte_carlo_file.write_text("\n".join([header] + others) + "\n")
    merged = model.comparison(model.sigma_rows([str(monte_carlo_file), str(model_file)]))
    assert merged == model.comparison(model.sigma_rows([VALUES]))


def test_farthest_row_either_order():
    rows = model.comparison(model.sigma_rows([VALUES]))
    assert model.farthest(rows)[:3] == ("slow", "x100", 30)
    assert model.farthest(rows[::-1])[:3] == ("slow", "x100", 30)


def test_table_of_a_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.sigma_rows([str(tmp_path / "none.csv")])
    assert model.main(["table", str(tmp_path / "none.csv"), str(tmp_path / "out.csv"), "--run", "x"]) == 1
    assert not (tmp_path / "out.csv").exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("model_sigma_x10_30,tt,0.6,%,schematic\n", ""), "model_sigma_x10_30 at tt"),
    (lambda text: text.replace('x1000_10,"slow, sigma of 30 samples",1.0,', 'x1000_10,"slow",1.0,'),
     "no sigma over samples"),
    (lambda text: text.replace("model_sigma_x1_10,tt,", 'model_sigma_x1_10,"tt, sigma of 30 samples",'),
     "no single model value"),
    (lambda text: text.replace("x1_30,slow,0.66,", "x1_30,slow,0.6.6,"), "not a number"),
    (lambda text: text.replace("model_sigma_x1_30,slow,0.66,%", "model_sigma_x1_30,slow,0.66,mV"), "not %"),
    (lambda text: text.replace("model_sigma_x1_30,slow,0.66,%,schematic", "model_sigma_x1_30,slow,0.66"),
     "wrong number of fields"),
    (lambda text: text.replace("model_sigma_x1_30,slow,0.66,", "model_sigma_x1_30,slow,-0.66,"), "is -0.66"),
    (lambda text: text + "model_sigma_x1_30,slow,0.66,%,schematic\n", "appears twice"),
    (lambda text: text + "sigma_x10_50,tt,0.66,%,schematic\n", "no range and level"),
    (lambda text: text.replace("row,where,value", "row,place,value"), "no column where"),
    (lambda text: "row,where,value,unit,netlist\ntransfer,tt,0.1,%,schematic\n", "no model or Monte Carlo"),
])
def test_garbled_values_fail(tmp_path, change, message):
    with open(VALUES) as handle:
        text = handle.read()
    garbled = tmp_path / "values.csv"
    garbled.write_text(change(text))
    with pytest.raises(model.ModelError, match=message):
        model.comparison(model.sigma_rows([str(garbled)]))
