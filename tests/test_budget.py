import math

import pytest

from kuras import budget


def test_vt_term_known_answer():
    # A_VT 7 mV um per device at gm/ID 5.5: (7e-3 * 5.5)^2 = 1.482e-3 V^2 um^2 -> 14.82 %^2 um^2
    assert budget.vt_term(5.5) == pytest.approx(14.82, rel=1e-3)


def test_x1000_variance_known_answer():
    expected = (0.25 + 14.82) * 1001 / 1000 / 20
    assert budget.mismatch_variance(1000, 20.0, 5.5) == pytest.approx(expected, rel=1e-3)


def test_ratio_factor_follows_equation():
    one = budget.mismatch_variance(1, 20.0, 5.5)
    thousand = budget.mismatch_variance(1000, 20.0, 5.5)
    assert one / thousand == pytest.approx(2 / 1.001, rel=1e-6)


def test_doubled_vt_coefficient_quadruples_vt_term(monkeypatch):
    base = budget.mismatch_variance(100, 20.0, 5.5) - budget.A_BETA ** 2 * 101 / 100 / 20
    monkeypatch.setattr(budget, "A_VT_PAIR", 2 * budget.A_VT_PAIR)
    doubled = budget.mismatch_variance(100, 20.0, 5.5) - budget.A_BETA ** 2 * 101 / 100 / 20
    assert doubled / base == pytest.approx(4.0, rel=1e-9)


def test_required_area_meets_target_exactly():
    area = budget.required_area(1000, 5.5, 0.02)
    width = math.sqrt(area * 0.02)
    segments = math.ceil(area / width / budget.SEGMENT_MAX_UM)
    assert budget.sigma_pct(1000, width, area / width, segments, 5.5) == pytest.approx(1.15, rel=1e-4)


def test_higher_ratio_needs_less_area():
    assert budget.required_area(1000, 5.5, 0.02) < budget.required_area(1, 5.5, 0.02)


def test_width_term_known_answer():
    # 3 nm on 0.6 um is 0.5 %, split over 4 segments, and 0.05 % on 6 um over 40 input instances
    assert budget.width_variance(0.6, 4, 6.0, 40) == pytest.approx(0.25 / 4 + 0.0025 / 40)
    assert budget.width_variance(0.6, 4, 0.6, 40) == pytest.approx(0.25 / 4 * 1.1)


@pytest.mark.parametrize("sizes", [(0.0, 4, 0.6, 40), (0.6, 0, 0.6, 40), (0.6, 4, -1.0, 40),
                                   (0.6, 4, 0.6, 0)])
def test_width_term_rejects_bad_sizes(sizes):
    with pytest.raises(ValueError):
        budget.width_variance(*sizes)


STACK_OUTPUT = """Doing analysis
base 1.0E-07
segment 1 1.00242E-07
segment 2 1.00133E-07
segment 3 1.00105E-07
segment 4 1.0009E-07
"""


def test_parse_stack_known_answer():
    # 0.57 % more current for 1 mV on every segment in turn: gm/ID 5.70 /V, drain segment 42.5 %
    gm_id, shares = budget.parse_stack(STACK_OUTPUT, 4, 1e-3)
    assert gm_id == pytest.approx(5.70, rel=1e-3)
    assert shares[0] == pytest.approx(2.42 / 5.70, rel=1e-3)
    assert shares[3] == pytest.approx(0.90 / 5.70, rel=1e-3)


def test_segment_factor_known_answers():
    assert budget.segment_factor([1, 1, 1, 1]) == pytest.approx(1.0)
    assert budget.segment_factor([1, 0, 0, 0]) == pytest.approx(4.0)
    assert budget.segment_factor([2.42, 1.33, 1.05, 0.90]) == pytest.approx(1.174, abs=1e-3)


def test_segment_factor_does_not_depend_on_order():
    assert budget.segment_factor([0.9, 2.42, 1.05, 1.33]) == budget.segment_factor([2.42, 1.33, 1.05, 0.9])


def test_segment_factor_scales_only_vt_term():
    equal = budget.mismatch_variance(1000, 20.0, 5.5)
    raised = budget.mismatch_variance(1000, 20.0, 5.5, 1.176)
    assert raised - equal == pytest.approx(14.82 * 0.176 * 1.001 / 20, rel=1e-3)


@pytest.mark.parametrize("text", [
    "",
    STACK_OUTPUT.replace("segment 3 1.00105E-07\n", ""),
    STACK_OUTPUT.replace("base 1.0E-07", "base nan_text"),
    STACK_OUTPUT.replace("segment 2 1.00133E-07", "segment 2 0.99E-07"),
])
def test_parse_stack_rejects_bad_output(text):
    with pytest.raises(ValueError):
        budget.parse_stack(text, 4, 1e-3)


@pytest.mark.parametrize("shares", [[], [0, 0], [1, -0.5]])
def test_segment_factor_rejects_bad_shares(shares):
    with pytest.raises(ValueError):
        budget.segment_factor(shares)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        budget.mismatch_variance(1000, 0.0, 5.5)
    with pytest.raises(ValueError):
        budget.mismatch_variance(1000, 20.0, -1.0)
    with pytest.raises(ValueError):
        budget.mismatch_variance(1000, 20.0, 5.5, 0.5)


def write_runs(folder, figure, values):
    for sample, text in values.items():
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Note: op\n{figure} = {text}\nNote: done\n")


def test_sample_figures_known_answer(tmp_path):
    write_runs(tmp_path, "e_x100_10_pct", {1: "1.0", 2: "-1.0", 3: "3.0"})
    values = budget.sample_figures(str(tmp_path), "e_x100_10_pct")
    assert values == {1: 1.0, 2: -1.0, 3: 3.0}
    sigma = budget.write_record(str(tmp_path / "record.csv"), {"e_x100_10_pct": values})
    assert sigma["e_x100_10_pct"] == pytest.approx(2.0)
    assert (tmp_path / "record.csv").read_text().splitlines()[1] == "1,1"


def test_record_columns_keep_their_figures(tmp_path):
    first = {1: 0.5, 2: 1.5}
    second = {1: 4.0, 2: -4.0}
    budget.write_record(str(tmp_path / "record.csv"), {"a": first, "b": second})
    assert (tmp_path / "record.csv").read_text().splitlines()[1:] == ["1,0.5,4", "2,1.5,-4"]


@pytest.mark.parametrize("values", [{1: "1.0", 2: "garbled"}, {1: "1.0", 2: "nan"}, {1: "1.0"}])
def test_sample_figures_rejects_bad_runs(tmp_path, values):
    write_runs(tmp_path, "e_x100_10_pct", values)
    with pytest.raises(ValueError):
        budget.sample_figures(str(tmp_path), "e_x100_10_pct")


def test_sample_figures_needs_the_figure_in_every_run(tmp_path):
    write_runs(tmp_path, "e_x100_10_pct", {1: "1.0", 2: "2.0"})
    write_runs(tmp_path, "e_x1000_10_pct", {3: "1.0"})
    with pytest.raises(ValueError):
        budget.sample_figures(str(tmp_path), "e_x100_10_pct")


def test_record_rejects_unequal_samples(tmp_path):
    with pytest.raises(ValueError):
        budget.write_record(str(tmp_path / "record.csv"), {"a": {1: 1.0, 2: 2.0}, "b": {1: 1.0, 3: 2.0}})
