"""The model bench's own measurements: the comparator's trips from the nested sweep, the sampling fit, the offset
change with common mode, and the parsing of a deck's figures."""

import math

import pytest

from model import bench


def write_sweep(path, trips, gains, points=bench.SWEEP_POINTS):
    rows = []
    for case in range(bench.SWEEP_CASES):
        for k in range(points):
            vd = -0.04 + 0.004 * k
            rows.append(f"{vd:.10e} {gains[case] * (vd - trips[case]):.10e}")
    path.write_text("\n".join(rows) + "\n")


def known_trips():
    trips = [-0.03 + 0.0013 * case for case in range(bench.SWEEP_CASES)]
    gains = [10.0 + 0.1 * (case // 7) for case in range(bench.SWEEP_CASES)]
    return trips, gains


def test_trips_and_gains_known_answer(tmp_path):
    trips, gains = known_trips()
    write_sweep(tmp_path / "model_comparator_dc.txt", trips, gains)
    values = bench.comparator_trips(tmp_path, {})
    codes = [0] + list(bench.TRIM_BITS)
    for case, trip in enumerate(trips):
        group, code = divmod(case, 7)
        assert values[f"trip_{group}_{codes[code]}"] == pytest.approx(trip, abs=1e-12)
    for group in range(5):
        assert values[f"gain_{group}"] == pytest.approx(gains[7 * group + 6], rel=1e-9)


def test_a_trip_off_grid_is_interpolated_not_snapped(tmp_path):
    trips, gains = known_trips()
    trips[3] = 0.0021   # between grid points 0.000 and 0.004
    write_sweep(tmp_path / "model_comparator_dc.txt", trips, gains)
    values = bench.comparator_trips(tmp_path, {})
    assert values["trip_0_4"] == pytest.approx(0.0021, abs=1e-12)


def test_a_swapped_sign_finds_no_trip(tmp_path):
    trips, gains = known_trips()
    gains[10] = -gains[10]
    write_sweep(tmp_path / "model_comparator_dc.txt", trips, gains)
    with pytest.raises(bench.BenchError, match="0 trips"):
        bench.comparator_trips(tmp_path, {})


def test_a_trip_outside_the_sweep_fails(tmp_path):
    trips, gains = known_trips()
    trips[20] = 0.05
    write_sweep(tmp_path / "model_comparator_dc.txt", trips, gains)
    with pytest.raises(bench.BenchError, match="trips within"):
        bench.comparator_trips(tmp_path, {})


def test_a_short_or_garbled_or_missing_sweep_fails(tmp_path):
    trips, gains = known_trips()
    path = tmp_path / "model_comparator_dc.txt"
    write_sweep(path, trips, gains)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(bench.BenchError, match="rows"):
        bench.comparator_trips(tmp_path, {})
    lines[5] = "0.01 nonsense"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.comparator_trips(tmp_path, {})
    path.unlink()
    with pytest.raises(OSError):
        bench.comparator_trips(tmp_path, {})


PERIOD = 71.4e-9
FALL, RELEASE, EDGE = 400e-9, 418e-9, 436e-9


def memory_trace(path, gain=20.0, tau=6e-9):
    # period 7 at -0.5 mV and period 8 at +0.5 mV, each a one-pole rise from its release, on a common part that
    # repeats every period (the release's own offset) and must drop out
    rows = []
    for k in range(6000):
        t = 380e-9 + k * 0.037e-9
        common = 0.004 * math.sin(2 * math.pi * (t - FALL) / PERIOD)
        if t < FALL + PERIOD:
            signed, start = -0.5e-3, RELEASE
        else:
            signed, start = 0.5e-3, RELEASE + PERIOD
        rise = gain * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0
        rows.append(f" {t:.12e}  {common + signed * rise:.12e}")
    path.write_text("\n".join(rows) + "\n")


def memory_values():
    return {"gain_period_ns": PERIOD * 1e9, "gain_fall_ns": FALL * 1e9, "gain_release_ns": RELEASE * 1e9,
            "gain_edge_ns": EDGE * 1e9}


def test_memory_response_is_the_difference_of_the_two_periods(tmp_path):
    memory_trace(tmp_path / "model_memory_g.txt")
    response, release, edge = bench.memory_response(tmp_path, memory_values())
    # read ahead of the latch's own kick, 0.3 ns before its clock's edge
    assert (release, edge) == pytest.approx((RELEASE, EDGE - 0.3e-9), rel=1e-12)
    window = EDGE - 0.3e-9 - RELEASE
    assert bench.decision_noise.gain_at(response, edge) == pytest.approx(20.0 * (1 - math.exp(-window / 6e-9)), rel=1e-3)
    assert bench.decision_noise.gain_at(response, RELEASE - 0.3e-9) == pytest.approx(0.0, abs=1e-4)


def test_memory_response_missing_or_out_of_order_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.memory_response(tmp_path, memory_values())
    memory_trace(tmp_path / "model_memory_g.txt")
    values = memory_values()
    values["gain_release_ns"] = (EDGE + 1e-9) * 1e9
    with pytest.raises(bench.BenchError, match="order"):
        bench.memory_response(tmp_path, values)


def write_spectrum(path, floor):
    freqs = [100 * 10 ** (k / 20) for k in range(161)]
    rows = []
    for f in freqs:
        vin = math.sqrt(floor ** 2 + (500e-9) ** 2 * 1e3 / f + floor ** 2 * (f / 10e6) ** 2)
        rows.append(f" {f:.8e} {vin:.8e} {f:.8e} {vin * 20 / math.sqrt(1 + (f / 30e6) ** 2):.8e}")
    path.write_text("\n".join(rows) + "\n")


def test_model_noise_follows_each_common_modes_density_and_gain(tmp_path):
    memory_trace(tmp_path / "model_memory_g.txt")
    response, release, edge = bench.memory_response(tmp_path, memory_values())
    for group in range(5):
        write_spectrum(tmp_path / f"model_noise_{group}.txt", (30 + 2 * group) * 1e-9)
    gains = {f"gain_{group}": 25.0 - group for group in range(5)}
    lines = {(name, index): value for name, index, value in
             bench.model_noise(tmp_path, gains, response, release, edge, 600e-6)}
    window = EDGE - 0.3e-9 - RELEASE
    g = 20.0 * (1 - math.exp(-window / 6e-9))
    for group in range(5):
        # the latch's share goes over each common mode's DC gain scaled as at 0.2 V (gain_1 = 24)
        assert lines[("gain_decision", group)] == pytest.approx((25.0 - group) * g / 24.0, rel=1e-3)
    assert lines[("noise_pre", 4)] > lines[("noise_pre", 0)]
    assert lines[("noise_latch", 0)] == 600e-6
    split = bench.decision_noise.split_spectrum(*bench.decision_noise.read_spectrum(
        (tmp_path / "model_noise_2.txt").read_text()), *bench.FLICKER_BAND)
    white = split.white / (4 * 6e-9) / math.tanh(window / 12e-9)
    assert lines[("noise_pre", 2)] == pytest.approx(math.sqrt(white + split.flicker), rel=0.01)


def test_model_noise_without_a_spectrum_fails(tmp_path):
    memory_trace(tmp_path / "model_memory_g.txt")
    response, release, edge = bench.memory_response(tmp_path, memory_values())
    for group in range(4):
        write_spectrum(tmp_path / f"model_noise_{group}.txt", 30e-9)
    with pytest.raises(bench.BenchError, match="model_noise_4"):
        bench.model_noise(tmp_path, {f"gain_{group}": 20.0 for group in range(5)}, response, release, edge, 6e-4)


def sampling_values(coefficients, side="p", count=10):
    omega = 2 * math.pi * bench.SINE_HZ
    sign = 1 if side == "p" else -1
    values = {}
    for k in range(count):
        t = 100e-9 + 3 * 71.4e-9 + k * 4 * 71.4e-9
        v = 0.4 + sign * bench.SINE_AMPLITUDE * math.sin(omega * t)
        s = sign * bench.SINE_AMPLITUDE * omega * math.cos(omega * t) * 1e-6
        terms = [1.0, v, v * v, v ** 3, s, v * s]
        values[f"sample_t_{k}"] = t
        values[f"held_{side}_{k}"] = v + sum(c * x for c, x in zip(coefficients, terms))
    return values


def test_sampling_fit_known_answer_both_sides():
    known = [-3e-4, -9e-4, 1.5e-3, -1.1e-3, -2.0e-3, -1.0e-3]
    for side in "pn":
        fitted, residual = bench.sampling_fit(sampling_values(known, side), side)
        assert fitted == pytest.approx(known, abs=1e-9)
        assert residual < 1e-12


def test_sampling_fit_tells_the_slope_from_the_level():
    # a pure delay of 4 ns gives only the slope term, in V/us: -4e-3
    fitted, _ = bench.sampling_fit(sampling_values([0, 0, 0, 0, -4e-3, 0]), "p")
    assert fitted[4] == pytest.approx(-4e-3, rel=1e-6)
    assert max(abs(c) for c in fitted[:4] + fitted[5:]) < 1e-9


def test_sampling_fit_needs_ten_samples_and_each_held_value():
    with pytest.raises(bench.BenchError, match="at least 10"):
        bench.sampling_fit(sampling_values([0] * 6, count=9), "p")
    values = sampling_values([0] * 6)
    del values["held_p_4"]
    with pytest.raises(bench.BenchError, match="held_p_4"):
        bench.sampling_fit(values, "p")


def trip_params(bases, latch=0.0, gains=(10.0,) * 5):
    params = [("latch_trip", 0, latch)]
    for group, base in enumerate(bases):
        params.append(("trip_base", group, base))
        params.append(("gain", group, gains[group]) if group < 5 else ("gain", 9, 0.0))
        for k in range(6):
            params.append(("trip_bit", group * 10 + k, (1 << k) * 0.5e-3))
    return [p for p in params if p[1] != 9]


def test_offset_change_picks_the_largest_either_sign_and_order():
    base = -0.016
    # +0.2 mV at 0.2 V, -0.25 mV at 0 V: 0.25
    a = trip_params([base, base + 0.2e-3, base, base, base - 0.25e-3, base])
    assert bench.offset_cm_change_mv(a, 32) == pytest.approx(0.25, abs=1e-9)
    # the same magnitudes the other way round
    b = trip_params([base, base - 0.25e-3, base, base, base + 0.2e-3, base])
    assert bench.offset_cm_change_mv(b, 32) == pytest.approx(0.25, abs=1e-9)


def test_offset_change_takes_the_trim_word_and_the_latch_over_the_gain():
    base = -0.016
    params = trip_params([base] * 6, latch=0.01, gains=(10.0, 10.0, 10.0, 10.0, 8.0))
    # latch 10 mV over 10 at 0.4 V and over 8 at 0 V: 1.25 - 1.0 = 0.25 mV, whatever the word
    assert bench.offset_cm_change_mv(params, 32) == pytest.approx(0.25, abs=1e-9)
    params = trip_params([base] * 6)
    params = [(n, i, v * 1.1 if (n == "trip_bit" and i == 45) else v) for n, i, v in params]
    # bit 5 at 0 V is 10 % larger: 1.6 mV more with trim bit 5 set, nothing without it
    assert bench.offset_cm_change_mv(params, 32) == pytest.approx(1.6, abs=1e-9)
    assert bench.offset_cm_change_mv(params, 31) == pytest.approx(0.0, abs=1e-9)


def test_figures_reads_numbers_and_fails_on_garbled_ones():
    text = "noise_0 = 2.5e-4\n  gain_1 = 12.1 \nnot a figure\n"
    assert bench.figures(text, "deck") == {"noise_0": 2.5e-4, "gain_1": 12.1}
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("gain_1 = 1.2.3\n", "deck")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.figures("gain_1 = nan\n", "deck")
    with pytest.raises(bench.BenchError, match="did not print"):
        bench.need({}, "gain_1", "deck")


def test_fatal_lines_of_ngspice():
    assert bench.fatal("Error: measure  tv failed")
    assert bench.fatal("Instance: a.xctl   Message: d_cosim failed to load simulation binary x.so.")
    assert bench.fatal("doAnalyses: TRAN:  Timestep too small")
    assert not bench.fatal("Note: Starting dynamic gmin stepping")
    assert not bench.fatal("noise_0 = 2.5e-4")


def test_trim_temp_picks_the_worse_residual_with_its_sign_either_way():
    for a, b, worst in ((0.3, -0.8, -0.8), (-0.8, 0.3, -0.8), (0.9, -0.2, 0.9), (-0.2, 0.9, 0.9)):
        values = {"trim_code_0": 33, "residual_0_mv": a, "trim_code_1": 35, "residual_1_mv": b}
        out = bench.trim_temp_figures(values)
        assert out["residual_temp_mv"] == worst
        assert out["residual_cold_to_hot_mv"] == a and out["residual_hot_to_cold_mv"] == b
        assert out["trim_code_cold_to_hot"] == 33 and out["trim_code_hot_to_cold"] == 35


def test_trim_temp_missing_residual_fails():
    with pytest.raises(bench.BenchError):
        bench.trim_temp_figures({"trim_code_0": 33, "residual_0_mv": 0.1, "trim_code_1": 35})
    with pytest.raises(bench.BenchError):
        bench.worst_signed([])


def noise_cases(densities, gains=None):
    # one-pole responses (tau 6 ns, released at 10 ns, the latch's edge at 28 ns) with the given white densities
    cases = {}
    for k, name in enumerate(bench.NOISE_CASES):
        gain = (gains or [20.0] * 6)[k]
        times = [8e-9 + 0.05e-9 * j for j in range(500)]
        values = [gain * (1 - math.exp(-(t - 10e-9) / 6e-9)) if t > 10e-9 else 0.0 for t in times]
        spectrum = bench.decision_noise.Spectrum(densities[k], (50e-6) ** 2, densities[k] * gain ** 2 / 24e-9, 7e6)
        cases[name] = bench.Case(spectrum, bench.decision_noise.Response(times, values), 10e-9, 28e-9, gain)
    return cases


def test_noise_at_the_decision_known_answer():
    out = bench.decision_noise_figures(noise_cases([(40e-9) ** 2] * 6), 2e-3)
    g = 20.0 * (1 - math.exp(-3))
    white = (40e-9) ** 2 / (4 * 6e-9) / math.tanh(18e-9 / 12e-9)
    assert out["gain_decision_min"] == pytest.approx(g, rel=1e-3)
    assert out["noise_latch_share_uv"] == pytest.approx(2e-3 / g * 1e6, rel=1e-3)
    assert out["noise_uv_est"] == pytest.approx(math.sqrt(white + (50e-6) ** 2 + (2e-3 / g) ** 2) * 1e6, rel=0.01)
    # settled: white x noise bandwidth 1/(4 tau) with the flicker, against the higher figure at the edge
    assert out["noise_settled_cm4_code0_uv"] == pytest.approx(math.sqrt((40e-9) ** 2 / 24e-9 + (50e-6) ** 2) * 1e6)
    assert out["noise_cm4_code0_uv"] > out["noise_settled_cm4_code0_uv"]


def test_noise_takes_the_worst_case_and_the_least_gain_in_either_order():
    densities = [(30e-9) ** 2, (35e-9) ** 2, (45e-9) ** 2, (38e-9) ** 2, (33e-9) ** 2, (31e-9) ** 2]
    gains = [20.0, 18.0, 22.0, 15.0, 21.0, 19.0]
    for order in (1, -1):
        out = bench.decision_noise_figures(noise_cases(densities[::order], gains[::order]), 1e-3)
        worst = bench.NOISE_CASES[2] if order == 1 else bench.NOISE_CASES[3]
        assert out["noise_uv_est"] == out[f"noise_{worst}_uv"]
        assert out["gain_decision_min"] == pytest.approx(15.0 * (1 - math.exp(-3)), rel=1e-3)


def test_noise_without_a_case_or_with_a_swapped_response_fails():
    cases = noise_cases([(40e-9) ** 2] * 6)
    del cases[bench.NOISE_CASES[4]]
    with pytest.raises(bench.BenchError, match="cases"):
        bench.decision_noise_figures(cases, 1e-3)
    cases = noise_cases([(40e-9) ** 2] * 6, gains=[20.0, 20.0, -20.0, 20.0, 20.0, 20.0])
    with pytest.raises(bench.BenchError, match="sign"):
        bench.decision_noise_figures(cases, 1e-3)


def test_a_missing_deck_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.noise_case(tmp_path, {"noise_gain_cm4_code0": 20.0}, {}, "cm4_code0")


def test_code_difference_is_the_largest_either_sign_and_order():
    assert bench.code_diff_lsb([512, 100, 900], [512, 102, 899]) == 2
    assert bench.code_diff_lsb([512, 102, 899], [512, 100, 900]) == 2
    assert bench.code_diff_lsb([10, 20], [13, 20]) == 3


def test_code_difference_needs_equal_nonempty_lists():
    with pytest.raises(bench.BenchError):
        bench.code_diff_lsb([512, 100], [512])
    with pytest.raises(bench.BenchError):
        bench.code_diff_lsb([], [])


def test_the_agree_bench_is_gone_and_dc_runs_both():
    assert "agree" not in bench.BENCHES
    assert bench.BENCHES["dc"] is bench.dc_bench


def test_the_check_counts_the_difference_in_standard_deviations_either_side():
    assert bench.check_figures(250.0, 25.0, 200.0)["noise_check_sd"] == pytest.approx(2.0)
    assert bench.check_figures(150.0, 25.0, 200.0)["noise_check_sd"] == pytest.approx(2.0)
    assert bench.check_figures(210.0, 20.0, 200.0)["noise_check_sd"] == pytest.approx(0.5)


def test_the_check_without_a_standard_deviation_fails():
    with pytest.raises(bench.BenchError):
        bench.check_figures(210.0, 0.0, 200.0)


def test_a_case_is_read_ahead_of_the_latchs_edge_and_its_edges_in_order(tmp_path):
    write_spectrum(tmp_path / "noise_cm4_code0.txt", 35e-9)
    times = [40e-9 + 0.1e-9 * k for k in range(600)]
    (tmp_path / "decision_cm4_code0.txt").write_text("".join(f" {t:.10e} {0.0:.4e}\n" for t in times))
    decision = {"fall_cm4_code0_ns": 41.0, "release_cm4_code0_ns": 59.0, "td_cm4_code0_ns": 77.0}
    case = bench.noise_case(tmp_path, {"noise_gain_cm4_code0": 22.0}, decision, "cm4_code0")
    assert case.edge == pytest.approx(76.7e-9) and case.release == pytest.approx(59e-9) and case.dc_gain == 22.0
    decision["release_cm4_code0_ns"] = 78.0
    with pytest.raises(bench.BenchError, match="order"):
        bench.noise_case(tmp_path, {"noise_gain_cm4_code0": 22.0}, decision, "cm4_code0")


def test_capped_deck_sets_every_transient_cap_and_nothing_else():
    deck = ["title", "tran 0.5n $&tstop 0 0.5n", "  tran 0.1n 37n 5n 1n", "meas tran t when v(a)=0.6 rise=1"]
    assert bench.capped_deck(deck) == ["title", "tran 0.5n $&tstop 0 0.2n", "  tran 0.1n 37n 5n 0.2n",
                                       "meas tran t when v(a)=0.6 rise=1"]


@pytest.mark.parametrize("cap, tighter", [("2n", "0.2n"), ("0.5n", "0.2n"), ("0.2n", "0.1n"), ("0.1n", "0.05n"),
                                          ("200p", "0.1n"), ("1e-9", "0.2n")])
def test_tighter_cap_known_answers(cap, tighter):
    assert bench.tighter_cap(cap) == tighter


@pytest.mark.parametrize("cap", ["$cap", "0.2u", "n", "0.2ns"])
def test_tighter_cap_of_a_garbled_cap_fails(cap):
    with pytest.raises(bench.BenchError, match="step cap"):
        bench.tighter_cap(cap)


def test_capped_deck_without_a_cap_fails():
    with pytest.raises(bench.BenchError, match="step cap"):
        bench.capped_deck(["title", "tran 0.5n 10n"])


def test_a_stopped_transient_runs_again_capped(monkeypatch, tmp_path):
    calls = []

    def fake(name, workdir, deck, with_log=False):
        calls.append((name, list(deck)))
        if len(calls) == 1:
            raise bench.TimestepError("doAnalyses: TRAN:  Timestep too small")
        return {"x": 1.0}

    monkeypatch.setattr(bench, "simulate", fake)
    assert bench.simulate_capped("startup", tmp_path, ["t", "tran 0.5n 1u 0 0.5n"]) == {"x": 1.0}
    assert calls == [("startup", ["t", "tran 0.5n 1u 0 0.5n"]), ("startup_capped", ["t", "tran 0.5n 1u 0 0.2n"])]
    assert "startup_capped" in (tmp_path / "reruns.txt").read_text()


def test_a_second_stop_or_a_deck_without_a_cap_fails(monkeypatch, tmp_path):
    def fake(name, workdir, deck, with_log=False):
        raise bench.TimestepError(f"{name}: Timestep too small")

    monkeypatch.setattr(bench, "simulate", fake)
    with pytest.raises(bench.TimestepError, match="startup_capped"):
        bench.simulate_capped("startup", tmp_path, ["t", "tran 0.5n 1u 0 0.5n"])
    with pytest.raises(bench.TimestepError, match="^startup:"):
        bench.simulate_capped("startup", tmp_path, ["t", "tran 0.5n 1u"])
