import numpy as np
import pytest

from kuras import figures


def transfer_log(errors, cell_error=0.0012):
    lines = ["Circuit: test"]
    for ratio in figures.RANGES:
        for pct in (10, 30, 100):
            i_we = ratio * 1e-6 * pct / 100
            difference = i_we * errors.get((ratio, pct), 0.0) / 100
            lines.append(f"point {ratio} {pct} {i_we:.6e} {difference:.6e} {cell_error}")
    return "\n".join(lines)


def test_transfer_known_answer():
    result = figures.transfer(transfer_log({(10, 30): 0.3, (1000, 10): -0.7}))
    assert result["err_max_pct"] == pytest.approx(0.7, rel=1e-6)
    assert result["e_x1000_10_pct"] == pytest.approx(-0.7, rel=1e-6)
    assert result["e_x10_30_pct"] == pytest.approx(0.3, rel=1e-6)
    assert result["dvcell_mv"] == pytest.approx(1.2, rel=1e-6)


def test_transfer_worst_in_both_orders():
    first = figures.transfer(transfer_log({(1, 10): 0.2, (1000, 100): -0.4}))
    second = figures.transfer(transfer_log({(1, 10): -0.4, (1000, 100): 0.2}))
    assert first["err_max_pct"] == second["err_max_pct"] == pytest.approx(0.4, rel=1e-6)


def test_transfer_catches_factor_of_two():
    result = figures.transfer(transfer_log({(100, 100): 100.0}))
    assert result["err_max_pct"] == pytest.approx(100.0, rel=1e-6)


def test_transfer_missing_point_fails():
    text = "\n".join(line for line in transfer_log({}).splitlines() if not line.startswith("point 100 30"))
    with pytest.raises(figures.BenchError):
        figures.transfer(text)


@pytest.mark.parametrize("bad", ["point 1 10 1e-7", "point 1 10 1e-7 x 0.5", "point 1 10 nan 1e-9 0.5"])
def test_transfer_garbled_line_fails(bad):
    with pytest.raises(figures.BenchError):
        figures.transfer(transfer_log({}) + "\n" + bad)


def test_transfer_empty_log_fails():
    with pytest.raises(figures.BenchError):
        figures.transfer("no points here")


def ratio_log(errors):
    lines = []
    for ratio in figures.RANGES:
        for index, v_we in enumerate((1.2, 1.45, 1.7)):
            i_we = ratio * 1e-6
            lines.append(f"point {ratio} {v_we} {i_we:.6e} {i_we * errors[index] / 100:.6e}")
    return "\n".join(lines)


def test_ratio_worst_over_voltage_in_both_orders():
    assert figures.ratio(ratio_log([0.1, -0.3, 0.2]))["sys_x100_pct"] == pytest.approx(0.3, rel=1e-6)
    assert figures.ratio(ratio_log([0.2, 0.3, -0.1]))["sys_x100_pct"] == pytest.approx(0.3, rel=1e-6)


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_margin(dc_gain, pole1, pole2):
    grid = np.logspace(0, 9, 200001)
    gain = two_pole(grid, dc_gain, pole1, pole2)
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[index]))


def test_phase_margin_known_answer():
    frequency = np.logspace(0, 9, 400)
    gain = two_pole(frequency, 1000, 100, 1e5)
    # unity gain near 1e5 Hz, where the second pole gives about 52 degrees
    margin = figures.phase_margin(frequency, gain)
    assert margin == pytest.approx(analytic_margin(1000, 100, 1e5), abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_falls_with_doubled_gain():
    frequency = np.logspace(0, 9, 400)
    base = figures.phase_margin(frequency, two_pole(frequency, 1000, 100, 1e5))
    doubled = figures.phase_margin(frequency, two_pole(frequency, 2000, 100, 1e5))
    assert doubled < base - 5


def test_phase_margin_of_inverted_loop_fails():
    frequency = np.logspace(0, 9, 400)
    gain = two_pole(frequency, 1000, 100, 1e5)
    with pytest.raises(figures.BenchError):
        figures.phase_margin(frequency, -gain)


def integrator(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return 2 * np.pi * unity / (s * (1 + s / (2 * np.pi * pole)))


def test_phase_margin_of_integrating_loop():
    # the pole lies at the unity-gain frequency of the integrator alone, so the loop crosses at
    # 0.786 of it with 90 - atan(0.786) = 51.8 degrees; at 0.1 Hz its phase is just past -90
    frequency = np.logspace(-1, 6, 300)
    margin = figures.phase_margin(frequency, integrator(frequency, 1e3, 1e3))
    assert margin == pytest.approx(51.83, abs=0.5)
    with pytest.raises(figures.BenchError):
        figures.phase_margin(frequency, -integrator(frequency, 1e3, 1e3))


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(figures.BenchError):
        figures.phase_margin(frequency, two_pole(frequency, 0.5, 100, 1e5))
    with pytest.raises(figures.BenchError):
        figures.phase_margin(frequency, two_pole(frequency, 1e6, 1e4, 1e5))


def test_loops_worst_case_in_both_orders(tmp_path):
    frequency = np.logspace(0, 9, 400)
    for name, second in (("a.txt", 1e5), ("b.txt", 3e5)):
        gain = two_pole(frequency, 1000, 100, second)
        np.savetxt(tmp_path / name, np.column_stack([frequency, gain.real, gain.imag]))
    expected = analytic_margin(1000, 100, 1e5)
    for order in ("loop a a.txt\nloop b b.txt", "loop b b.txt\nloop a a.txt"):
        result = figures.loops(str(tmp_path), order, "pm")
        assert result["pm_min_deg"] == pytest.approx(expected, abs=0.5)


def test_loops_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.loops(str(tmp_path), "loop a missing.txt", "pm")
    (tmp_path / "bad.txt").write_text("1 2 x\n3 4 5\n")
    with pytest.raises(figures.BenchError):
        figures.loops(str(tmp_path), "loop a bad.txt", "pm")


def test_settling_time_known_answer():
    tau = 2e-6
    time = np.linspace(0, 100e-6, 20001)
    signal = 1e-7 + 9e-7 * np.exp(-np.clip(time - 10e-6, 0, None) / tau)
    # from 1 uA to 0.1 uA: the error is 9 x final, so 1 % needs tau ln(900)
    measured = figures.settling_time(time, signal, 10e-6, 100e-6)
    assert measured == pytest.approx(tau * np.log(900), rel=0.01)


def test_settling_time_direction_does_not_matter():
    tau = 2e-6
    time = np.linspace(0, 100e-6, 20001)
    rising = 1e-6 - 9e-7 * np.exp(-np.clip(time - 10e-6, 0, None) / tau)
    measured = figures.settling_time(time, rising, 10e-6, 100e-6)
    assert measured == pytest.approx(tau * np.log(90), rel=0.01)


def test_settling_time_unsettled_fails():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(figures.BenchError):
        figures.settling_time(time, np.sin(time * 1e6) + 2, 0, 100e-6)


def test_rsel_peak_ignores_old_and_new(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    gates = np.zeros((101, 4))
    gates[:, 1] = 1.5
    gates[50, 3] = 0.2
    gates[60, 2] = 1.0
    columns = []
    for gate in range(4):
        columns += [time, gates[:, gate]]
    np.savetxt(tmp_path / "rsel.txt", np.column_stack(columns))
    result = figures.rsel(str(tmp_path), "event 0 1e-6 1 2")
    assert result["third_gate_mv"] == pytest.approx(200.0)


def test_point_errors_known_answer():
    text = "point 1 1 1.0e-8 2.0e-10 0.0\npoint 10 30 3.0e-6 -3.0e-8 0.0"
    result = figures.point_errors(text)
    assert result["e_x1_1_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["e_x10_30_pct"] == pytest.approx(-1.0, rel=1e-6)


def test_zero_or_negative_sensor_current_fails():
    with pytest.raises(figures.BenchError):
        figures.point_errors("point 1 1 0 1e-10 0.0")
    with pytest.raises(figures.BenchError):
        figures.point_errors("point 1 1 -1e-8 1e-10 0.0")


def test_loops_with_failed_operating_point_fails(tmp_path):
    frequency = np.logspace(0, 9, 400)
    gain = two_pole(frequency, 1000, 100, 1e5)
    np.savetxt(tmp_path / "a.txt", np.column_stack([frequency, gain.real, gain.imag]))
    with pytest.raises(figures.BenchError):
        figures.loops(str(tmp_path), "loop a a.txt\nopfail b", "pm")


def test_loops_with_no_measured_case_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.loops(str(tmp_path), "opfail a\nnotrun b\nnotrun c", "pm")


def test_transfer_with_a_failed_range_fails():
    text = "\n".join(f"point {n} {p} {n * p * 1e-8} 0.0 0.0"
                      for n in (1, 10, 100, 1000) for p in (10, 30, 100))
    figures.transfer(text)
    with pytest.raises(figures.BenchError):
        figures.transfer(text + "\nopfail x10")


def test_ratio_and_point_errors_with_a_failed_point_fail():
    ratio_text = "\n".join(f"point {n} {v} 1e-6 0.0" for n in (1, 10, 100, 1000)
                            for v in (1.2, 1.45, 1.7))
    figures.ratio(ratio_text)
    with pytest.raises(figures.BenchError):
        figures.ratio(ratio_text + "\nopfail x10_1.2")
    with pytest.raises(figures.BenchError):
        figures.point_errors("point 1 1 1e-8 1e-12 0.0\nopfail x1_1")


def test_recover_without_operating_point_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.recover(str(tmp_path), "opfail x1_1u")


def write_transient(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_time_average_weights_uneven_steps():
    time = np.concatenate([np.linspace(0, 1, 101), [1.5, 2.0]])
    signal = np.where(time <= 1, 1.0, 3.0)
    # the plain mean is near 1.04, the time-weighted one 1.75
    assert figures.time_average(time, signal) == pytest.approx((1 + 0.5 * 2 + 0.5 * 3) / 2, rel=1e-9)


def test_time_average_backwards_time_fails():
    with pytest.raises(figures.BenchError):
        figures.time_average(np.array([0.0, 2.0, 1.0]), np.ones(3))


def test_time_within_known_answer():
    tau = 1e-3
    time = np.linspace(0, 6e-3, 60001)
    below = 1e-6 * (1 - 0.3 * np.exp(-time / tau))
    # 30 % below at the start, so 1 % needs tau ln(30)
    assert figures.time_within(time, below, 1e-6) == pytest.approx(tau * np.log(30), rel=0.01)


def test_time_within_from_above_and_with_a_wider_band():
    tau = 1e-3
    time = np.linspace(0, 6e-3, 60001)
    above = 1e-6 * (1 + 0.3 * np.exp(-time / tau))
    assert figures.time_within(time, above, 1e-6, band=0.05) == pytest.approx(
        tau * np.log(6), rel=0.01)


def test_time_within_settled_from_the_start():
    time = np.linspace(1e-3, 2e-3, 11)
    assert figures.time_within(time, np.full(11, 1.005e-6), 1e-6) == pytest.approx(1e-3)


def test_time_within_not_reached_or_garbled_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(figures.BenchError):
        figures.time_within(time, np.full(11, 0.98e-6), 1e-6)
    with pytest.raises(figures.BenchError):
        figures.time_within(time[::-1], np.full(11, 1e-6), 1e-6)


CDL = "startup_cdl 1e-10\n"


def startup_case(tmp_path, name, reference, end_current, ripple_mv):
    time = np.linspace(1.3e-3, 1.5e-3, 401)
    i_out = np.full_like(time, end_current)
    gate = 1.0 + ripple_mv / 2e3 * np.sin(2 * np.pi * time / 28.5e-6)
    write_transient(tmp_path / f"{name}.txt", time, i_out, gate)
    return f"{CDL}startup {name} {reference:.6e} {name}.txt"


def test_startup_known_answer(tmp_path):
    text = startup_case(tmp_path, "x10_10", 1e-7, 1.02e-7, 8.0)
    result = figures.startup(str(tmp_path), text)
    assert result["iout_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["gin_ripple_mv"] == pytest.approx(8.0, rel=0.01)


def test_startup_low_end_current_counts_as_error(tmp_path):
    text = startup_case(tmp_path, "x1_100", 1e-6, 0.97e-6, 0.0)
    assert figures.startup(str(tmp_path), text)["iout_error_pct"] == pytest.approx(3.0, rel=1e-3)


def test_startup_worst_in_both_orders(tmp_path):
    first = startup_case(tmp_path, "a", 1e-6, 1.005e-6, 30.0).removeprefix(CDL)
    second = startup_case(tmp_path, "b", 1e-6, 0.96e-6, 2.0).removeprefix(CDL)
    for text in (CDL + first + "\n" + second, CDL + second + "\n" + first):
        result = figures.startup(str(tmp_path), text)
        assert result["iout_error_pct"] == pytest.approx(4.0, rel=1e-3)
        assert result["gin_ripple_mv"] == pytest.approx(30.0, rel=0.01)


@pytest.mark.parametrize("reference", ["0", "-1e-6", "x", "nan"])
def test_startup_bad_reference_fails(tmp_path, reference):
    startup_case(tmp_path, "a", 1e-6, 1e-6, 0.0)
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), f"{CDL}startup a {reference} a.txt")


def test_startup_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), CDL + "startup a 1e-6 missing.txt")
    (tmp_path / "bad.txt").write_text("1 2 3 x\n4 5 6 7\n")
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), CDL + "startup a 1e-6 bad.txt")
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), CDL + "no cases here")
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), CDL + "startup a 1e-6")
    text = startup_case(tmp_path, "a", 1e-6, 1e-6, 0.0)
    for bad in (text.replace(CDL, ""), CDL + text, text.replace(CDL, "startup_cdl 0\n"),
                text.replace(CDL, "startup_cdl big\n")):
        with pytest.raises(figures.BenchError):
            figures.startup(str(tmp_path), bad)


def test_startup_with_a_failed_range_fails(tmp_path):
    text = startup_case(tmp_path, "a", 1e-6, 1e-6, 0.0)
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), text + "\nopfail x10")


def iq_files(tmp_path, i_vdd, i_vddd):
    time = np.linspace(1.1e-3, 2.1e-3, 1001)
    write_transient(tmp_path / "iq.txt", time, i_vdd(time), np.full_like(time, i_vddd))
    return "event 1.1e-3 2.1e-3"


def test_iq_known_answer(tmp_path):
    # a small ripple on a steady 86 uA, and VDDD current in the source's own sign
    text = iq_files(tmp_path, lambda t: 86e-6 + 1e-7 * np.sin(2 * np.pi * t / 1e-5), -2e-6)
    result = figures.iq(str(tmp_path), text)
    assert result["idd_ua"] == pytest.approx(86.0, rel=1e-3)
    assert result["iddd_ua"] == pytest.approx(2.0, rel=1e-6)


def test_iq_takes_the_last_window(tmp_path):
    # 0.5 % higher in the second half: settled, and the figure comes from the second half
    text = iq_files(tmp_path, lambda t: np.where(t < 1.6e-3, 100e-6, 100.5e-6), 0.0)
    assert figures.iq(str(tmp_path), text)["idd_ua"] == pytest.approx(100.5, rel=1e-3)


def test_iq_unsettled_fails(tmp_path):
    text = iq_files(tmp_path, lambda t: 80e-6 * (1 + (t - 1.1e-3) / 1e-3 * 0.05), 0.0)
    with pytest.raises(figures.BenchError):
        figures.iq(str(tmp_path), text)


def test_iq_missing_or_wrong_input_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.iq(str(tmp_path), "event 1.1e-3 2.1e-3")
    text = iq_files(tmp_path, lambda t: np.full_like(t, -80e-6), 0.0)
    with pytest.raises(figures.BenchError):
        figures.iq(str(tmp_path), text)
    with pytest.raises(figures.BenchError):
        figures.iq(str(tmp_path), "opfail x1_1u")


def test_loops_report_every_case_before_failing(tmp_path, capsys):
    frequency = np.logspace(0, 9, 400)
    gain = two_pole(frequency, 1000, 100, 1e5)
    np.savetxt(tmp_path / "b.txt", np.column_stack([frequency, gain.real, gain.imag]))
    with pytest.raises(figures.BenchError):
        figures.loops(str(tmp_path), "loop a missing.txt\nloop b b.txt", "pm")
    printed = capsys.readouterr().out
    assert "# pm a: missing data file" in printed
    assert f"# pm b: {analytic_margin(1000, 100, 1e5):.1f} deg" in printed


def loop_run(folder, bench, run, log, post=None):
    directory = folder / "spec" / bench / run
    directory.mkdir(parents=True)
    (directory / "run.log").write_text(log)
    if post is not None:
        (directory / "post.log").write_text(post)


def test_loop_record_lists_margins_and_misses(tmp_path):
    loop_run(tmp_path, "pm_we", "tt_full_grid_1.0", "loop a a.txt\nloop b b.txt\n",
             "# pm_we a: 61.23 deg\n# pm_we b: 48.96 deg\n# pm_we worst measured case: b, 49.0 deg\npm_min_deg = 48.96\n")
    loop_run(tmp_path, "pm_ctrl", "fast_full_grid_1.0", "opfail c\nnotrun d\n")
    text, missing = figures.loop_record(str(tmp_path), "make loop-grid")
    lines = text.splitlines()
    assert "make loop-grid" in lines[0]
    assert any(line.split() == ["pm_we", "tt", "a", "61.2", "deg"] for line in lines)
    assert any(line.split() == ["pm_we", "tt", "b", "49.0", "deg"] for line in lines)
    assert any(line.split() == ["pm_ctrl", "fast", "c", "opfail"] for line in lines)
    assert any(line.split() == ["pm_ctrl", "fast", "d", "notrun"] for line in lines)
    # the fast run has no margin at all, which counts once more
    assert missing == 3
    assert lines[-1] == "3 cases without a margin"


def test_loop_record_without_runs_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.loop_record(str(tmp_path), "make loop-grid")


def test_startup_with_a_stopped_transient_fails(tmp_path):
    text = startup_case(tmp_path, "a", 1e-6, 1e-6, 0.0)
    with pytest.raises(figures.BenchError):
        figures.startup(str(tmp_path), text + "\ntranfail x1_100")


def test_startup_judges_the_last_fifth_only(tmp_path):
    time = np.linspace(0, 1e-3, 1001)
    i_out = np.where(time < 0.79e-3, 2e-6, 1e-6)
    gate = np.where(time < 0.79e-3, time * 1e3, 0.9)
    write_transient(tmp_path / "a.txt", time, i_out, gate)
    result = figures.startup(str(tmp_path), CDL + "startup a 1e-6 a.txt")
    assert result["iout_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["gin_ripple_mv"] == pytest.approx(0.0, abs=1e-9)


# range changes of make settle-all

def settle_all_case(tmp_path, reference=1e-6, tau=50e-6, start=10e-6, stop=2e-3, sign=1.0):
    time = np.linspace(0, stop, 4001)
    i_out = np.where(time < start, 0.5e-6, reference * (1 - sign * np.exp(-(time - start) / tau)))
    np.savetxt(tmp_path / "settle_all.txt", np.column_stack([time, i_out, time, time, time, time]))
    return f"change 3 {start} {reference} {stop} 10 100 8e-06 1000 0.7\n"


def test_settle_all_known_answer(tmp_path):
    result = figures.settle_all(tmp_path, settle_all_case(tmp_path))
    # 1 % of a first-order step is reached after tau ln(100) = 230 us
    assert result["t_settle_us"] == pytest.approx(230.3, abs=1.0)
    assert result["change"] == 3


def test_settle_all_from_above_and_doubled_tau(tmp_path):
    result = figures.settle_all(tmp_path, settle_all_case(tmp_path, tau=100e-6, sign=-1.0))
    assert result["t_settle_us"] == pytest.approx(460.5, abs=1.0)


def test_settle_all_unsettled_or_short_record_fails(tmp_path):
    text = settle_all_case(tmp_path, tau=1e-3)
    with pytest.raises(figures.BenchError):
        figures.settle_all(tmp_path, text)
    text = settle_all_case(tmp_path)
    with pytest.raises(figures.BenchError):
        figures.settle_all(tmp_path, text.replace(" 0.002 ", " 0.004 "))


def test_settle_all_missing_or_failed_input_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.settle_all(tmp_path, "change 3 1e-05 1e-06 0.002 10 100 8e-06 1000 0.7\n")
    text = settle_all_case(tmp_path)
    for bad in ("", "opfail to\n" + text, text.replace("change 3", "change three"),
                text.replace(" 1e-06 ", " -1e-06 ")):
        with pytest.raises(figures.BenchError):
            figures.settle_all(tmp_path, bad)


# supply rejection

def psrr_log(values=None):
    values = values or {}
    lines = []
    for supply in ("vdd", "vddd"):
        for hertz in ("0.001", "1000", "100000"):
            for kind in ("vcell", "iout"):
                lines.append(f"psrr {supply} {hertz} {kind} {values.get((supply, hertz, kind), 1.0)}")
    return "\n".join(lines)


def test_psrr_known_answer_and_sign():
    result = figures.psrr(psrr_log({("vdd", "1000", "vcell"): 26.1, ("vddd", "0.001", "iout"): -0.02}))
    assert result["vcell_vdd_1k_mv_v"] == pytest.approx(26.1)
    assert result["iout_vddd_dc_pct_v"] == pytest.approx(0.02)
    assert result["vcell_vddd_1k_mv_v"] == pytest.approx(1.0)
    assert len(result) == 12


def test_psrr_keeps_supplies_and_frequencies_apart():
    result = figures.psrr(psrr_log({("vdd", "100000", "iout"): 52.0, ("vddd", "100000", "iout"): 3.0}))
    assert result["iout_vdd_100k_pct_v"] == pytest.approx(52.0)
    assert result["iout_vddd_100k_pct_v"] == pytest.approx(3.0)


def test_psrr_missing_twice_or_garbled_fails():
    text = psrr_log()
    for bad in ("", "\n".join(text.splitlines()[1:]), text + "\npsrr vdd 1000 vcell 2",
                text.replace("psrr vdd 1000 vcell 1.0", "psrr vdd 1000 vcell nan"),
                text.replace("psrr vdd 1000 vcell", "psrr vdd 2000 vcell"),
                text.replace("psrr vddd 0.001 iout 1.0", "psrr vddd 0.001 iout one")):
        with pytest.raises(figures.BenchError):
            figures.psrr(bad)


def test_settle_record_lists_every_change(tmp_path):
    runs = tmp_path / "spec" / "settle_all"
    for name, post in (("slow_change_2.0", "ratio_from = 10\nratio_to = 1\nsensor_na = 10\n"
                        "rs_ohm = 10000\ncell_offset_before_mv = 59\nt_settle_us = 15800\n"),
                       ("tt_change_5.0", "ratio_from = 100\nratio_to = 1000\nsensor_na = 80000\n"
                        "rs_ohm = 100\ncell_offset_before_mv = 0.71\nt_settle_us = 22.56\n"),
                       ("fast_change_1.0", None)):
        (runs / name).mkdir(parents=True)
        if post:
            (runs / name / "post.log").write_text(post)
    text, missing = figures.settle_record(tmp_path, "make settle-all")
    lines = text.splitlines()
    assert lines[0].startswith("#") and "make settle-all" in lines[0]
    assert lines[1] == "corner,from,to,current_a,rs_ohm,cell_offset_before_mv,t_settle_us"
    assert "slow,10,1,1e-08,10000,59,1.58e+04" in lines
    assert "tt,100,1000,8e-05,100,0.71,22.56" in lines
    assert "fast,change 1,,,,,unmeasured" in lines
    assert missing == 1


def test_settle_record_without_runs_or_with_garbled_post_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.settle_record(tmp_path, "make settle-all")
    run = tmp_path / "spec" / "settle_all" / "tt_change_1.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("t_settle_us = soon\n")
    with pytest.raises(figures.BenchError):
        figures.settle_record(tmp_path, "make settle-all")


# mixed-signal bench

def mixed_case(tmp_path, word_error=0.0, late_error=-80.0, order=(0, 1, 3, 2, 3), drop_valid=None,
               ripple=0.0):
    """Five stages of 1 ms, sensor steps at 0.9, 1.9, 2.9 and 3.9 ms, range changes 50 us later;
    the words between a step and its change carry late_error and are flagged valid. Each word is
    logged 5 us after the edge that sampled it, and its code follows the sensor at that edge. A
    ripple rises over each 10 us clock, 0 at the logging edges and `ripple` at the sampling ones."""
    sensor_levels = (0.5e-6, 5e-6, 50e-6, 500e-6, 50e-6)
    ratios = {0: 1, 1: 10, 3: 100, 2: 1000}
    time = np.linspace(0, 5e-3, 5001)
    sensor = np.array([sensor_levels[min(int((t * 1e6 + 100) // 1000), 4)]
                       * (1 + ripple * (round(t * 1e6) % 10) / 5) for t in time])
    np.savetxt(tmp_path / "mixed.txt", np.column_stack([time, sensor, time, time, time, time]))
    rows = []
    for logged in range(10, 4990, 10):
        sampled = logged - 5
        sensor_stage = min((sampled + 100) // 1000, 4)
        level = sensor_levels[sensor_stage]
        stage = min((sampled + 50) // 1000, 4)
        ratio = ratios[order[stage]]
        code = min(round(level * (1 + ripple) / ratio / (1e-6 / 4096)), 4095)
        responding = sensor_stage != stage
        error = late_error if responding else word_error
        valid = 1 if responding or (sampled + 50) % 1000 > 250 else 0
        if drop_valid is not None and stage == drop_valid:
            valid = 0
        rows.append(f"{logged} {sampled} {order[stage]} {code} {code * ratio * (1 + error / 100):.1f}"
                    f" {valid} 0")
    (tmp_path / "words.txt").write_text("# time_us sampled_us rng adc_code current valid overrange\n"
                                        + "\n".join(rows) + "\n")
    return "steps 0.0009 0.0019 0.0029 0.0039\n"


def test_mixed_known_answer(tmp_path):
    result = figures.mixed(tmp_path, mixed_case(tmp_path, word_error=1.5))
    assert result["word_error_max_pct"] == pytest.approx(1.5, abs=0.05)
    assert result["sequence_errors"] == 0
    assert result["silent_stages"] == 0


def test_mixed_judges_each_word_at_the_edge_that_sampled_it(tmp_path):
    # The sensor is 10 % higher at the sampling edges than at the logging ones
    text = mixed_case(tmp_path, ripple=0.1)
    assert figures.mixed(tmp_path, text)["word_error_max_pct"] < 0.05
    words = (tmp_path / "words.txt").read_text().splitlines()
    logged_as_sampled = [words[0]] + [" ".join(row.split()[:1] * 2 + row.split()[2:])
                                      for row in words[1:]]
    (tmp_path / "words.txt").write_text("\n".join(logged_as_sampled) + "\n")
    assert figures.mixed(tmp_path, text)["word_error_max_pct"] == pytest.approx(10, abs=0.1)


def test_mixed_judges_words_after_the_response_only(tmp_path):
    small = figures.mixed(tmp_path, mixed_case(tmp_path, word_error=-0.3, late_error=-80.0))
    large = figures.mixed(tmp_path, mixed_case(tmp_path, word_error=-3.0, late_error=-0.1))
    assert small["word_error_max_pct"] == pytest.approx(0.3, abs=0.05)
    assert large["word_error_max_pct"] == pytest.approx(3.0, abs=0.05)


def test_mixed_wrong_sequence_and_silent_stage_are_counted(tmp_path):
    result = figures.mixed(tmp_path, mixed_case(tmp_path, order=(0, 1, 3, 3, 3)))
    assert result["sequence_errors"] == 2
    result = figures.mixed(tmp_path, mixed_case(tmp_path, drop_valid=2))
    assert result["silent_stages"] == 1


def test_mixed_missing_or_garbled_input_fails(tmp_path):
    text = mixed_case(tmp_path)
    for bad in ("", "tranfail mixed\n" + text, text.replace("steps 0.0009", "steps soon")):
        with pytest.raises(figures.BenchError):
            figures.mixed(tmp_path, bad)
    (tmp_path / "words.txt").write_text("10 5 0 2048 2048 one 0\n20 15 0 2048 2048 1 0\n")
    with pytest.raises(figures.BenchError):
        figures.mixed(tmp_path, text)
    (tmp_path / "words.txt").write_text("10 5 0 2048 2048 1 0\n20 25 0 2048 2048 1 0\n")
    with pytest.raises(figures.BenchError):
        figures.mixed(tmp_path, text)
    (tmp_path / "words.txt").unlink()
    with pytest.raises(figures.BenchError):
        figures.mixed(tmp_path, text)


def test_startup_record_lists_every_case(tmp_path):
    runs = tmp_path / "spec" / "startup"
    (runs / "slow_only_1.0").mkdir(parents=True)
    (runs / "slow_only_1.0" / "post.log").write_text(
        "# startup Cdl: 1e-10 F\n"
        "# startup x1_100: within 1 % of the op from 3477 us\n"
        "# startup x1_10: not within 1 % of the reference by the end of the record\n"
        "iout_error_pct = 0.45\n")
    (runs / "tt_only_1000.0").mkdir(parents=True)
    (runs / "tt_only_1000.0" / "post.log").write_text(
        "# startup Cdl: 1e-10 F\n# startup x1000_10: within 1 % of the op from 56 us\n")
    larger = tmp_path / "spec" / "startup_cdl" / "fast_only_1.0"
    larger.mkdir(parents=True)
    (larger / "post.log").write_text(
        "# startup Cdl: 1e-09 F\n# startup x1_10: within 1 % of the op from 5210 us\n")
    text, missing = figures.startup_record(tmp_path, "make startup-record")
    lines = text.splitlines()
    assert lines[0].startswith("#") and lines[1] == "corner,range,current_a,cdl_f,t_settle_us"
    assert "slow,1,1e-06,1e-10,3477" in lines
    assert "slow,1,1e-07,1e-10,unmeasured" in lines
    assert "tt,1000,0.0001,1e-10,56" in lines
    assert "fast,1,1e-07,1e-09,5210" in lines
    assert missing == 1


def test_startup_record_without_runs_or_garbled_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        figures.startup_record(tmp_path, "make startup-record")
    run = tmp_path / "spec" / "startup" / "tt_only_1.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("# startup Cdl: 1e-10 F\n"
                                  "# startup x1_100: within 1 % of the op from soon us\n")
    with pytest.raises(figures.BenchError):
        figures.startup_record(tmp_path, "make startup-record")
    (run / "post.log").write_text("# startup x1_100: within 1 % of the op from 900 us\n")
    with pytest.raises(figures.BenchError):
        figures.startup_record(tmp_path, "make startup-record")
