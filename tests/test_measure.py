"""Measurement module tests."""

import math

import numpy as np
import pytest

from twilog import measure

SLOPE = -0.23822
CURRENT = np.logspace(-8, -5, 301)


def log_law(current):
    return 1.4 + SLOPE * np.log10(current / 1e-6)


def with_input_error(errors):
    volts = log_law(CURRENT)
    for index, error in errors.items():
        volts[index] = log_law(CURRENT[index] * (1.0 + error))
    return volts


def low_pass(freq, corner=4e3):
    return np.abs(1.0 / (1.0 + 1j * freq / corner))


def integrator_loop(freq, unity=1e6, pole=1e6):
    return unity / (1j * freq) / (1.0 + 1j * freq / pole)


def integrator_loop_answer(unity=1e6, pole=1e6):
    crossover = pole * math.sqrt((math.sqrt(1.0 + 4.0 * unity**2 / pole**2) - 1.0) / 2.0)
    return crossover, 90.0 - math.degrees(math.atan(crossover / pole))


def dac(steps):
    return np.concatenate([[0.0], np.cumsum(steps)]) * 1e-6


# table reader

def test_read_table_wrdata_pairs(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text(" 1e-08 1.9 1e-08 0.5 \n 1e-07 1.66 1e-07 0.6 \n\n 1e-06 1.4 1e-06 0.7 \n")
    table = measure.read_table(path, 3)
    assert table.shape == (3, 3)
    np.testing.assert_array_equal(table[:, 0], [1e-8, 1e-7, 1e-6])
    np.testing.assert_array_equal(table[:, 1], [1.9, 1.66, 1.4])
    np.testing.assert_array_equal(table[:, 2], [0.5, 0.6, 0.7])


def test_read_table_plain(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e3 0.99 -0.006\n1e4 0.96 -0.06\n")
    assert measure.read_table(path, 3).shape == (2, 3)


@pytest.mark.parametrize(
    "text",
    ["", "\n  \n", "1 2\n3 x\n", "1 2\n3 nan\n", "1 2 1 3\n4 5\n", "1 2 3 4 5\n", "1 2 9 3\n4 5 4 6\n"],
    ids=["empty", "blank", "token", "nan", "ragged", "width", "scale_mismatch"],
)
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path, 3)


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt", 2)


# log line and slope

def test_fit_log_line_exact_law():
    slope, intercept = measure.fit_log_line(CURRENT, log_law(CURRENT))
    assert slope == pytest.approx(SLOPE, abs=1e-9)
    assert intercept == pytest.approx(1.4 + 6.0 * SLOPE, abs=1e-9)


def test_ideal_slope_at_27c():
    assert measure.ideal_slope_v_per_decade(27.0) == pytest.approx(0.238224, abs=2e-6)
    assert measure.ideal_slope_v_per_decade(27.0, gain=1.0) == pytest.approx(0.059556, abs=1e-6)


def test_slope_error_of_exact_law_is_near_zero():
    slope, _ = measure.fit_log_line(CURRENT, log_law(CURRENT))
    assert abs(measure.slope_error_pct(slope, 27.0)) < 0.01


def test_slope_error_of_steep_slope():
    ideal = measure.ideal_slope_v_per_decade(70.0)
    assert measure.slope_error_pct(-1.02 * ideal, 70.0) == pytest.approx(2.0, abs=1e-9)
    assert measure.slope_error_pct(-0.97 * ideal, 70.0) == pytest.approx(-3.0, abs=1e-9)


def test_slope_error_rejects_rising_output():
    slope, _ = measure.fit_log_line(CURRENT, 2.8 - log_law(CURRENT))
    with pytest.raises(ValueError, match="swapped"):
        measure.slope_error_pct(slope, 27.0)


# conformance

def test_conformance_of_exact_law_is_zero():
    assert measure.conformance_pct(CURRENT, log_law(CURRENT)) < 1e-9


def test_conformance_finds_one_percent_input_error():
    volts = with_input_error({150: 0.01})
    worst, index, signed = measure.conformance_detail(CURRENT, volts)
    assert index == 150
    assert worst == pytest.approx(1.0, abs=0.01)
    assert signed > 0


def test_conformance_against_separate_fit():
    volts = log_law(np.array([1e-9])) - 0.002
    worst, index, signed = measure.conformance_detail([1e-9], volts, CURRENT, log_law(CURRENT))
    expected = 100.0 * (10.0 ** (-0.002 / SLOPE) - 1.0)
    assert index == 0
    assert signed == pytest.approx(expected, abs=1e-9)
    assert worst == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "errors, index, signed",
    [
        ({20: -0.02, 280: 0.005}, 20, -2.0),
        ({20: 0.005, 280: -0.02}, 280, -2.0),
        ({0: 0.015, 300: -0.004}, 0, 1.5),
        ({0: 0.004, 300: -0.015}, 300, -1.5),
    ],
    ids=["larger_first", "larger_last", "larger_at_start", "larger_at_end"],
)
def test_conformance_picks_worst_in_either_order(errors, index, signed):
    worst, found, found_signed = measure.conformance_detail(CURRENT, with_input_error(errors))
    assert found == index
    assert found_signed == pytest.approx(signed, abs=0.05)
    assert worst == pytest.approx(abs(signed), abs=0.05)


@pytest.mark.parametrize(
    "current, volts",
    [
        ([1e-8, 1e-7], [1.9, 1.66]),
        ([1e-8, 1e-7, 1e-6], [1.9, 1.66]),
        ([1e-8, 0.0, 1e-6], [1.9, 1.66, 1.4]),
        ([1e-8, 1e-7, 1e-6], [1.9, np.nan, 1.4]),
        ([1e-7, 1e-7, 1e-7], [1.9, 1.66, 1.4]),
        ([], []),
    ],
    ids=["too_few", "mismatched", "zero_current", "nan", "one_current", "empty"],
)
def test_log_fit_rejects_bad_input(current, volts):
    with pytest.raises(ValueError):
        measure.fit_log_line(current, volts)
    with pytest.raises(ValueError):
        measure.conformance_pct(current, volts)


def test_conformance_needs_both_fit_vectors():
    with pytest.raises(ValueError, match="together"):
        measure.conformance_pct(CURRENT, log_law(CURRENT), fit_current_a=CURRENT)


# DAC linearity

def test_dnl_of_one_wide_step():
    dnl = measure.dnl_lsb(dac([1, 1, 1, 1.5, 1, 1, 1]))
    assert dnl[3] == pytest.approx(0.4, abs=1e-12)
    np.testing.assert_allclose(np.delete(dnl, 3), -1.0 / 15.0, atol=1e-12)


@pytest.mark.parametrize(
    "steps, expected",
    [
        ([1.6, 1, 1, 1, 1, 1, 0.8, 0.6], 0.6),
        ([0.6, 0.8, 1, 1, 1, 1, 1, 1.6], 0.6),
        ([1.2, 1, 1, 1, 1, 1, 1.1, 0.7], 0.3),
        ([0.7, 1.1, 1, 1, 1, 1, 1, 1.2], 0.3),
    ],
    ids=["wide_first", "wide_last", "narrow_last", "narrow_first"],
)
def test_max_abs_dnl_in_either_order(steps, expected):
    assert measure.max_abs_dnl(dac(steps)) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize(
    "currents",
    [[0.0, 1e-6], [0.0, 0.0, 0.0], [2e-6, 1e-6, 0.0], [0.0, np.nan, 2e-6], []],
    ids=["too_few", "dead", "reversed", "nan", "empty"],
)
def test_dnl_rejects_bad_transfer(currents):
    with pytest.raises(ValueError):
        measure.dnl_lsb(currents)


def test_gray_order_changes_one_bit_a_step():
    order = measure.gray_order(5)
    assert sorted(order) == list(range(32))
    assert all(bin(int(a) ^ int(b)).count("1") == 1 for a, b in zip(order[:-1], order[1:]))
    np.testing.assert_array_equal(measure.gray_order(3), [0, 1, 3, 2, 6, 7, 5, 4])


def test_codes_in_order_undoes_gray_order():
    transfer = dac([1, 1, 1.3, 1, 1, 0.9, 1])
    order = measure.gray_order(3)
    restored = measure.codes_in_order(order + 0.002, transfer[order], 3)
    np.testing.assert_array_equal(restored, transfer)
    assert measure.max_abs_dnl(restored) == pytest.approx(measure.max_abs_dnl(transfer), abs=1e-12)


@pytest.mark.parametrize(
    "codes",
    [[0, 1, 2, 3, 4, 5, 6, 7], [0, 1, 3, 2, 6, 7, 4, 5], [0, 1, 3, 2, 6, 7, 5], [0, 1, 3, 2.5, 6, 7, 5, 4]],
    ids=["binary", "swapped", "short", "between_codes"],
)
def test_codes_in_order_rejects_garbled_slots(codes):
    with pytest.raises(ValueError):
        measure.codes_in_order(codes, np.arange(len(codes)) * 1e-8, 3)


# bandwidth

def test_f3db_of_first_order_low_pass():
    freq = np.logspace(0, 7, 71)
    assert measure.f3db_hz(freq, low_pass(freq)) == pytest.approx(4e3, rel=0.005)


def test_f3db_uses_lowest_frequency_as_reference():
    freq = np.logspace(0, 7, 71)
    assert measure.f3db_hz(freq, 2.5e6 * low_pass(freq, 40e3)) == pytest.approx(40e3, rel=0.005)


def test_f3db_of_peaking_response_is_referred_to_low_frequency():
    quality, natural = 2.0, 1e5
    freq = np.logspace(2, 7, 101)
    ratio = freq / natural
    magnitude = np.abs(1.0 / (1.0 - ratio**2 + 1j * ratio / quality))
    shape = 2.0 - 1.0 / quality**2
    corner = natural * math.sqrt((shape + math.sqrt(shape**2 + 4.0)) / 2.0)
    assert measure.f3db_hz(freq, magnitude) == pytest.approx(corner, rel=0.005)


@pytest.mark.parametrize(
    "freq, magnitude",
    [
        (np.logspace(0, 3, 31), low_pass(np.logspace(0, 3, 31))),
        (np.logspace(7, 0, 71), low_pass(np.logspace(7, 0, 71))),
        (np.logspace(0, 7, 71), low_pass(np.logspace(0, 7, 70))),
        (np.logspace(0, 7, 71), -low_pass(np.logspace(0, 7, 71))),
        ([1.0], [1.0]),
    ],
    ids=["never_falls", "decreasing_freq", "mismatched", "negative", "too_few"],
)
def test_f3db_rejects_bad_response(freq, magnitude):
    with pytest.raises(ValueError):
        measure.f3db_hz(freq, magnitude)


# loop stability

def test_phase_margin_of_integrator_with_second_pole():
    freq = np.logspace(3, 9, 61)
    crossover, margin = integrator_loop_answer()
    assert measure.crossover_hz(freq, integrator_loop(freq)) == pytest.approx(crossover, rel=0.005)
    assert measure.phase_margin_deg(freq, integrator_loop(freq)) == pytest.approx(margin, abs=0.05)


def test_phase_margin_of_dc_gain_loop():
    gain, first, second = 1e4, 100.0, 1e6
    freq = np.logspace(0, 9, 181)
    loop = gain / ((1.0 + 1j * freq / first) * (1.0 + 1j * freq / second))

    # solve |T| = 1 for f squared
    a, b, c = 1.0 / (first * second) ** 2, 1.0 / first**2 + 1.0 / second**2, 1.0 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))
    margin = 180.0 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    assert measure.crossover_hz(freq, loop) == pytest.approx(crossover, rel=0.005)
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(margin, abs=0.5)


def test_phase_margin_of_inverted_loop_is_not_large():
    freq = np.logspace(0, 9, 181)
    loop = -1e4 / ((1.0 + 1j * freq / 100.0) * (1.0 + 1j * freq / 1e6))
    assert measure.phase_margin_deg(freq, loop) < 0.0
    # the same integrator fed back with the wrong sign has its margin less 180 deg
    freq = np.logspace(3, 9, 241)
    _, margin = integrator_loop_answer()
    assert measure.phase_margin_deg(freq, -integrator_loop(freq)) == pytest.approx(margin - 180.0, abs=0.5)


@pytest.mark.parametrize(
    "freq, loop",
    [
        (np.logspace(3, 5, 41), integrator_loop(np.logspace(3, 5, 41))),
        (np.logspace(7, 9, 41), integrator_loop(np.logspace(7, 9, 41))),
        (np.logspace(9, 3, 121), integrator_loop(np.logspace(9, 3, 121))),
        (np.logspace(3, 9, 121), integrator_loop(np.logspace(3, 9, 120))),
        (np.logspace(3, 9, 3), [np.nan, 1.0, 0.1]),
    ],
    ids=["never_crosses", "starts_below_one", "decreasing_freq", "mismatched", "nan"],
)
def test_loop_measures_reject_bad_input(freq, loop):
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freq, loop)
    with pytest.raises(ValueError):
        measure.crossover_hz(freq, loop)


# transient settling

def test_settling_time_of_exponential():
    step = 1e-8
    time = np.arange(0.0, 20e-6, step)
    value = 1.0 - np.exp(-time / 1e-6)
    assert measure.settling_time(time, value, 1.0, 1e-3) == pytest.approx(1e-6 * math.log(1e3), abs=step)


def test_settling_time_counts_from_start_and_last_excursion():
    step = 1e-8
    time = np.arange(0.0, 30e-6, step)
    value = np.where(time < 5e-6, 0.0, 1.0 - np.exp(-(time - 5e-6) / 1e-6))
    value[(time > 15e-6) & (time < 16e-6)] += 0.01
    assert measure.settling_time(time, value, 1.0, 1e-3, start=5e-6) == pytest.approx(11e-6, abs=step)


def test_settling_time_from_above():
    time = np.linspace(0.0, 10.0, 1001)
    value = 2.0 + np.exp(-time)
    assert measure.settling_time(time, value, 2.0, 0.01) == pytest.approx(math.log(100.0), abs=0.01)


@pytest.mark.parametrize(
    "time, value, start",
    [
        (np.linspace(0, 1, 11), np.linspace(0, 1, 11), 0.0),
        ([], [], 0.0),
        (np.linspace(0, 1, 11), np.ones(10), 0.0),
        (np.linspace(1, 0, 11), np.ones(11), 0.0),
        (np.linspace(0, 1, 11), np.ones(11), 2.0),
    ],
    ids=["never_settles", "empty", "mismatched", "decreasing_time", "start_outside"],
)
def test_settling_time_rejects_bad_record(time, value, start):
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 2.0, 0.01, start)


def test_settled_value_is_time_weighted():
    time = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    assert measure.settled_value(time, time, 0.0, 1.0) == pytest.approx(0.5, abs=1e-12)
    assert measure.settled_value(time, 3.0 + 0.0 * time, 0.05, 1.5) == pytest.approx(3.0, abs=1e-12)


def test_repeated_time_stamps_are_accepted():
    # a step at 1.0 printed twice, as ngspice does at a breakpoint
    time = np.array([0.0, 0.5, 1.0, 1.0, 1.5, 2.0])
    value = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert measure.settled_value(time, value, 1.0, 2.0) == pytest.approx(1.0, abs=1e-12)
    assert measure.settled_value(time, value, 0.0, 2.0) == pytest.approx(0.5, abs=1e-12)
    assert measure.settling_time(time, value, 1.0, 0.01) == pytest.approx(1.0, abs=1e-12)
    with pytest.raises(ValueError):
        measure.settled_value(np.array([0.0, 1.0, 0.5]), np.zeros(3), 0.0, 1.0)


def test_settled_values_average_each_slot():
    time = np.linspace(0.0, 3.0, 301)
    value = np.floor(time)
    values = measure.settled_values(time, value, [1.0, 3.0, 2.0], 0.5)
    assert values == pytest.approx([0.0, 2.0, 1.0], abs=0.02)
    with pytest.raises(ValueError):
        measure.settled_values(time, value, [1.0], float("nan"))


def test_read_law_sweep_joins_both_directions(tmp_path):
    # up from 1 uA to 10 uA, down from 1 uA to 1 nA, each as wrdata pairs of current, vout and vcm
    def write(name, decades):
        rows = [f"{d} {1e-8 * 10 ** d} {d} {1.4 - 0.238 * (d - 2)} {d} 1.4" for d in decades]
        (tmp_path / name).write_text("\n".join(rows) + "\n")

    write("law_up.txt", [2.0, 2.5, 3.0])
    write("law_down.txt", [2.0, 1.0, 0.0, -1.0])
    table = measure.read_law_sweep(tmp_path)
    assert table[:, 1] == pytest.approx([1e-9, 1e-8, 1e-7, 1e-6, 1e-6 * 10 ** 0.5, 1e-5])
    assert table[-1, 2] == pytest.approx(1.4 - 0.238)
    (tmp_path / "law_down.txt").unlink()
    with pytest.raises(ValueError):
        measure.read_law_sweep(tmp_path)


def test_settled_value_rejects_empty_window():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="no samples"):
        measure.settled_value(time, time, 0.51, 0.59)
    with pytest.raises(ValueError):
        measure.settled_value(time, time, 0.8, 0.2)


# level at a given current

def test_level_at_reads_exact_law_between_points():
    current = np.array([320e-9, 960e-9, 3.2e-6, 9.92e-6])
    assert measure.level_at(current, log_law(current), 1e-6) == pytest.approx(1.4, abs=1e-9)


def test_level_at_uses_fitted_slope_not_nominal():
    # twice the slope moves the corrected reading twice as far from the nearest point
    current = np.array([100e-9, 320e-9, 960e-9, 3.2e-6])
    volts = 1.4 + 2.0 * SLOPE * np.log10(current / 1e-6)
    assert measure.level_at(current, volts, 1e-6) == pytest.approx(1.4, abs=1e-9)
    assert measure.level_at(current, volts, 1e-6) - volts[2] == pytest.approx(-2.0 * SLOPE * math.log10(0.96), abs=1e-9)


def test_level_at_keeps_the_sign_of_an_offset():
    current = np.array([10e-9, 100e-9, 1e-6, 10e-6])
    assert measure.level_at(current, log_law(current) + 0.05, 1e-6) == pytest.approx(1.45, abs=1e-9)
    assert measure.level_at(current, log_law(current) - 0.05, 1e-6) == pytest.approx(1.35, abs=1e-9)


@pytest.mark.parametrize(
    "current, volts, target",
    [
        ([10e-9, 100e-9, 300e-9], [1.9, 1.66, 1.5], 1e-6),
        ([10e-9, 100e-9, 1e-6], [1.9, np.nan, 1.4], 1e-6),
        ([10e-9, 100e-9], [1.9, 1.66], 50e-9),
        ([10e-9, 100e-9, 1e-6], [1.9, 1.66, 1.4], "one micro"),
    ],
    ids=["outside", "nan", "too_few", "garbled_target"],
)
def test_level_at_rejects_bad_input(current, volts, target):
    with pytest.raises(ValueError):
        measure.level_at(current, volts, target)


# worst of several signed values

@pytest.mark.parametrize(
    "values, expected",
    [([1.9, -3.1], -3.1), ([-3.1, 1.9], -3.1), ([4.0, -0.5, 2.0], 4.0), ([-0.5, 2.0, 4.0], 4.0)],
    ids=["negative_last", "negative_first", "positive_first", "positive_last"],
)
def test_largest_magnitude_in_either_order(values, expected):
    assert measure.largest_magnitude(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan], ["x"]], ids=["empty", "nan", "garbled"])
def test_largest_magnitude_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.largest_magnitude(values)


# step overshoot

def second_order_step(time, t_step, start, step, damping, natural=2 * math.pi * 20e3):
    """Step response of a second-order low pass, with its known overshoot in percent."""
    elapsed = np.clip(time - t_step, 0.0, None)
    damped = natural * math.sqrt(1.0 - damping**2)
    shape = 1.0 - np.exp(-damping * natural * elapsed) * (
        np.cos(damped * elapsed) + damping / math.sqrt(1.0 - damping**2) * np.sin(damped * elapsed)
    )
    overshoot = 100.0 * math.exp(-math.pi * damping / math.sqrt(1.0 - damping**2))
    return start + step * shape, overshoot


TIME = np.linspace(0.0, 200e-6, 20001)


@pytest.mark.parametrize("step", [2e-3, -2e-3], ids=["rising", "falling"])
@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_of_second_order_step(step, damping):
    value, expected = second_order_step(TIME, 20e-6, 1.2, step, damping)
    assert measure.step_overshoot_pct(TIME, value, 20e-6, 10e-6) == pytest.approx(expected, abs=0.05)


def test_overshoot_of_first_order_step_is_zero():
    value = 1.2 - 2e-3 * (1.0 - np.exp(-np.clip(TIME - 20e-6, 0.0, None) / 10e-6))
    assert measure.step_overshoot_pct(TIME, value, 20e-6, 10e-6) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("step", [2e-3, -2e-3], ids=["rising", "falling"])
def test_overshoot_counts_only_the_step_direction(step):
    # a bump of a fifth of the step past the final level, and the same bump short of it
    bump = 0.2 * step * np.exp(-(((TIME - 40e-6) / 5e-6) ** 2))
    level = np.where(TIME > 20e-6, 1.2 + step, 1.2)
    assert measure.step_overshoot_pct(TIME, level + bump, 20e-6, 10e-6) == pytest.approx(20.0, abs=0.01)
    assert measure.step_overshoot_pct(TIME, level - bump, 20e-6, 10e-6) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize(
    "time, value, t_step",
    [
        (TIME, np.full(TIME.size, 1.2), 20e-6),
        (TIME, second_order_step(TIME, 20e-6, 1.2, 2e-3, 0.3)[0], 195e-6),
        (TIME, second_order_step(TIME, 20e-6, 1.2, 2e-3, 0.3)[0][:-1], 20e-6),
        (TIME[::-1], second_order_step(TIME, 20e-6, 1.2, 2e-3, 0.3)[0], 20e-6),
        (TIME, np.where(TIME > 50e-6, np.nan, 1.2), 20e-6),
    ],
    ids=["no_step", "step_too_late", "mismatched", "decreasing_time", "nan"],
)
def test_overshoot_rejects_bad_record(time, value, t_step):
    with pytest.raises(ValueError):
        measure.step_overshoot_pct(time, value, t_step, 10e-6)


def test_input_error_refers_a_step_to_the_input():
    current = np.logspace(-8, -5, 13)
    volts = 1.4 - 0.238 * np.log10(current / 1e-6)
    moved = volts.copy()
    moved[0] = 1.4 - 0.238 * np.log10(1.05 * current[0] / 1e-6)
    error = measure.input_error_pct(current, moved, current, volts)
    assert error[0] == pytest.approx(5.0, abs=1e-6)
    assert np.allclose(error[1:], 0.0, atol=1e-9)
    with pytest.raises(ValueError):
        measure.input_error_pct(current, moved[:-1], current, volts)
