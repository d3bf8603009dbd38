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
    # 3 nm on 0.6 um is 0.5 %, split over 4 segments
    assert budget.width_variance(0.6, 4) == pytest.approx(0.25 / 4)


def test_parse_gm_id_known_answer():
    # 2 % more current for 3.6 mV more gate voltage: gm/ID = ln(1.02) / 3.6 mV = 5.50 /V
    assert budget.parse_gm_id("x\nvgs 0.9036 0.9\n", 1.02) == pytest.approx(5.50, rel=2e-3)


@pytest.mark.parametrize("text", ["", "vgs 0.9\n", "vgs 0.9 nan_text\n", "vgs 0.9 0.95\n"])
def test_parse_gm_id_rejects_bad_output(text):
    with pytest.raises(ValueError):
        budget.parse_gm_id(text, 1.02)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        budget.mismatch_variance(1000, 0.0, 5.5)
    with pytest.raises(ValueError):
        budget.mismatch_variance(1000, 20.0, -1.0)
