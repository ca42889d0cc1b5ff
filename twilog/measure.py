"""Twilog bench measurements."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def _vector(name, values, minimum=1, kind=float):
    try:
        array = np.asarray(values)
        if kind is float and np.iscomplexobj(array):
            raise TypeError("complex values where real ones are expected")
        array = array.astype(kind)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _pair(x_name, x_values, y_name, y_values, minimum, y_kind=float):
    x = _vector(x_name, x_values, minimum)
    y = _vector(y_name, y_values, minimum, y_kind)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be strictly increasing")


def _time_order(values):
    # ngspice prints breakpoints that lie closer than its number format as equal times
    if np.any(np.diff(values) < 0):
        raise ValueError("t must not decrease")
    if values[-1] <= values[0]:
        raise ValueError("t must span an interval")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def read_table(path, columns):
    """Read an ngspice wrdata file (x y pairs) or a plain table into an array of `columns` columns.

    For wrdata pairs the shared x column is kept once, followed by each y column in order.
    """
    if isinstance(columns, bool) or not isinstance(columns, (int, np.integer)) or columns < 1:
        raise ValueError(f"columns must be a positive integer, got {columns!r}")
    columns = int(columns)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read table {path}: {error}") from error

    # parse every row
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unparsable token ({error})") from error
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, first row has {len(rows[0])}")
    if not rows:
        raise ValueError(f"{path} holds no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")

    # plain table
    width = table.shape[1]
    if width == columns:
        return table

    # wrdata pairs
    if columns >= 2 and width == 2 * (columns - 1):
        scales = table[:, 0::2]
        if not np.array_equal(scales, np.repeat(table[:, :1], columns - 1, axis=1)):
            raise ValueError(f"{path}: x columns of the wrdata pairs differ")
        return np.column_stack([table[:, 0], table[:, 1::2]])

    raise ValueError(
        f"{path} has {width} columns, expected {columns} (plain) or {2 * (columns - 1)} (wrdata pairs)"
    )


def read_law_sweep(folder):
    """Join the law testbench's sweeps up and down from 1 uA into one table sorted by current.

    Both files hold x, current, vout and vcm; the first point, shared by both sweeps, is kept once.
    """
    folder = Path(folder)
    table = np.vstack([read_table(folder / "law_up.txt", 4), read_table(folder / "law_down.txt", 4)[1:]])
    return table[np.argsort(table[:, 1])]


def fit_log_line(current_a, volts):
    """Fit volts against log10(current) by least squares.

    Returns (slope_v_per_decade, intercept_v_at_1a).
    """
    current, voltage = _pair("current_a", current_a, "volts", volts, 3)
    if np.any(current <= 0):
        raise ValueError("current_a must be positive")
    decades = np.log10(current)
    if np.ptp(decades) == 0:
        raise ValueError("current_a holds a single value, so no line can be fitted")

    # centred least squares
    decades_mean = decades.mean()
    voltage_mean = voltage.mean()
    slope = np.sum((decades - decades_mean) * (voltage - voltage_mean)) / np.sum((decades - decades_mean) ** 2)
    intercept = voltage_mean - slope * decades_mean
    return float(slope), float(intercept)


def input_error_pct(current_a, volts, fit_current_a, fit_volts):
    """Input-referred deviation of every point from the log line fitted on the fit points, in percent."""
    current, voltage = _pair("current_a", current_a, "volts", volts, 1)
    if np.any(current <= 0):
        raise ValueError("current_a must be positive")
    slope, intercept = fit_log_line(fit_current_a, fit_volts)
    if slope == 0:
        raise ValueError("fitted slope is zero, so the error cannot be referred to the input")

    # refer to input
    deviation = voltage - (intercept + slope * np.log10(current))
    with np.errstate(over="ignore"):
        error_pct = 100.0 * (10.0 ** (deviation / slope) - 1.0)
    if not np.all(np.isfinite(error_pct)):
        raise ValueError("input-referred error overflows, the data do not follow a log law")
    return error_pct


def conformance_detail(current_a, volts, fit_current_a=None, fit_volts=None):
    """Largest input-referred deviation from the log line, as (max_abs_pct, index, signed_pct).

    The line is fitted on fit_current_a and fit_volts when given, otherwise on the evaluated points.
    """
    if (fit_current_a is None) != (fit_volts is None):
        raise ValueError("fit_current_a and fit_volts must be given together")
    if fit_current_a is None:
        current, voltage = _pair("current_a", current_a, "volts", volts, 3)
        fit_current_a, fit_volts = current, voltage
    error_pct = input_error_pct(current_a, volts, fit_current_a, fit_volts)
    index = int(np.argmax(np.abs(error_pct)))
    return float(abs(error_pct[index])), index, float(error_pct[index])


def conformance_pct(current_a, volts, fit_current_a=None, fit_volts=None):
    """Largest input-referred deviation from the least-squares log line, in percent."""
    return conformance_detail(current_a, volts, fit_current_a, fit_volts)[0]


def ideal_slope_v_per_decade(temp_c, gain=4.0):
    """Ideal output slope magnitude, gain * kT/q * ln(10), in volts per decade."""
    temperature = _scalar("temp_c", temp_c) + ZERO_CELSIUS
    gain = _scalar("gain", gain)
    if temperature <= 0:
        raise ValueError(f"temp_c must be above absolute zero, got {temp_c}")
    if gain <= 0:
        raise ValueError(f"gain must be positive, got {gain}")
    return gain * BOLTZMANN * temperature / ELEMENTARY_CHARGE * math.log(10.0)


def slope_error_pct(slope_v_per_decade, temp_c, gain=4.0):
    """Error of the slope magnitude against the ideal slope, in percent.

    The output falls as the current rises, so a slope that is not negative raises ValueError.
    """
    slope = _scalar("slope_v_per_decade", slope_v_per_decade)
    if slope >= 0:
        raise ValueError(f"slope {slope} V/decade is not negative, so the input or output is swapped")
    return 100.0 * (abs(slope) / ideal_slope_v_per_decade(temp_c, gain) - 1.0)


def dnl_lsb(currents):
    """DNL of each DAC step (code k to k+1) in LSB, with the LSB taken from the end points."""
    current = _vector("currents", currents, 3)
    lsb = (current[-1] - current[0]) / (current.size - 1)
    if lsb <= 0:
        raise ValueError(f"end-point LSB is {lsb} A, so the DAC is dead or reversed")
    return np.diff(current) / lsb - 1.0


def gray_order(bits):
    """Codes 0 to 2**bits - 1 in reflected Gray-code order, so that one bit changes at each step."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    index = np.arange(2 ** int(bits))
    return index ^ (index >> 1)


def codes_in_order(slot_codes, slot_values, bits):
    """Readings taken one slot a code in Gray-code order, put back into code order.

    slot_codes are the codes that the stimulus held in each slot, read back from the simulation. They must
    be whole numbers and follow gray_order(bits) exactly, so that a stimulus out of step with the reading
    raises ValueError instead of giving a transfer in the wrong order.
    """
    expected = gray_order(bits)
    codes, values = _pair("slot_codes", slot_codes, "slot_values", slot_values, expected.size)
    if codes.size != expected.size:
        raise ValueError(f"{codes.size} slots for {expected.size} codes")
    whole = np.rint(codes)
    if np.any(np.abs(codes - whole) > 0.01):
        raise ValueError(f"slot codes are not whole numbers: {codes[np.abs(codes - whole) > 0.01]}")
    wrong = np.nonzero(whole != expected)[0]
    if wrong.size:
        slot = int(wrong[0])
        raise ValueError(f"slot {slot} held code {int(whole[slot])}, Gray-code order expects {int(expected[slot])}")
    transfer = np.empty_like(values)
    transfer[expected] = values
    return transfer


def max_abs_dnl(currents):
    """Largest DNL magnitude of a DAC transfer, in LSB."""
    return float(np.max(np.abs(dnl_lsb(currents))))


def f3db_hz(freq_hz, magnitude):
    """First frequency where the linear magnitude is 3 dB below its value at the lowest frequency.

    The crossing is interpolated in log frequency and dB.
    """
    freq, gain = _pair("freq_hz", freq_hz, "magnitude", magnitude, 2)
    _increasing("freq_hz", freq)
    if freq[0] <= 0:
        raise ValueError("freq_hz must be positive")
    if np.any(gain <= 0):
        raise ValueError("magnitude must be positive (linear, not dB)")

    # find the first crossing
    gain_db = 20.0 * np.log10(gain)
    target_db = gain_db[0] - 10.0 * math.log10(2.0)
    below = np.nonzero(gain_db <= target_db)[0]
    if below.size == 0:
        raise ValueError("magnitude never falls 3 dB below its low-frequency value")
    index = below[0]

    # interpolate in log frequency
    fraction = (target_db - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    log_freq = np.log10(freq[index - 1 : index + 1])
    return float(10.0 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0])))


def _unity_crossing(freq_hz, loop_gain):
    freq, gain = _pair("freq_hz", freq_hz, "loop_gain", loop_gain, 2, complex)
    _increasing("freq_hz", freq)
    if freq[0] <= 0:
        raise ValueError("freq_hz must be positive")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop_gain has a zero magnitude point")
    if magnitude[0] <= 1:
        raise ValueError(f"|loop_gain| starts at {magnitude[0]:.4g}, not above 1")

    # find the first crossing
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("|loop_gain| never falls through 1")
    index = below[0]

    # interpolate in log frequency
    log_magnitude = np.log10(magnitude[index - 1 : index + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_freq = np.log10(freq[index - 1 : index + 1])
    return gain, index, fraction, log_freq[0] + fraction * (log_freq[1] - log_freq[0])


def crossover_hz(freq_hz, loop_gain):
    """Frequency where |loop_gain| first falls through 1, interpolated in log frequency and log magnitude."""
    return float(10.0 ** _unity_crossing(freq_hz, loop_gain)[3])


def phase_margin_deg(freq_hz, loop_gain):
    """Phase margin 180 + phase(T) at the first unity crossing of the complex return ratio T.

    The phase is unwrapped from the lowest frequency, where it is taken in (-270, 90] degrees,
    and the margin is wrapped into (-180, 180], so a loop with positive feedback reads negative.
    """
    gain, index, fraction, _ = _unity_crossing(freq_hz, loop_gain)

    # Start the unwrap in (-270, 90] rather than (-180, 180]. A return ratio near -180 degrees at
    # low frequency (two integrators, or a probe of inverted sign) then gives a small or negative
    # margin instead of a false one near 360 degrees.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90.0:
        phase -= 360.0

    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    margin = 180.0 + crossing_phase
    if margin > 180.0:
        margin -= 360.0
    return float(margin)


def settling_time(t, v, final, tol, start=0.0):
    """Time from `start` after which |v - final| <= tol holds to the end of the record.

    The last entry into the band is interpolated between samples.
    """
    time, value = _pair("t", t, "v", v, 2)
    _time_order(time)
    final = _scalar("final", final)
    tol = _scalar("tol", tol)
    start = _scalar("start", start)
    if tol <= 0:
        raise ValueError(f"tol must be positive, got {tol}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} s lies outside the record {time[0]} to {time[-1]} s")

    # find the last excursion
    error = value - final
    outside = np.nonzero((np.abs(error) > tol) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index == time.size - 1:
        raise ValueError(f"record never settles within {tol} of {final}")

    # interpolate the band edge
    edge = final + math.copysign(tol, error[index])
    fraction = (value[index] - edge) / (value[index] - value[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def settled_values(t, v, slot_end, window):
    """settled_value over the `window` seconds before each time in `slot_end`, as an array."""
    window = _scalar("window", window)
    return np.array([settled_value(t, v, end - window, end) for end in np.atleast_1d(slot_end)])


def settled_value(t, v, t_from, t_to):
    """Time-weighted mean of v over the samples in [t_from, t_to]."""
    time, value = _pair("t", t, "v", v, 1)
    _time_order(time)
    t_from = _scalar("t_from", t_from)
    t_to = _scalar("t_to", t_to)
    if t_to < t_from:
        raise ValueError(f"t_to {t_to} s is before t_from {t_from} s")

    window = (time >= t_from) & (time <= t_to)
    if not np.any(window):
        raise ValueError(f"no samples between {t_from} and {t_to} s")
    if np.count_nonzero(window) == 1:
        return float(value[window][0])

    # average over the window, weighted by time because ngspice steps are uneven
    time, value = time[window], value[window]
    area = np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2.0)
    return float(area / (time[-1] - time[0]))


def level_at(current_a, volts, target_a):
    """Output at target_a, from the reading nearest to it in log current, moved along the fitted slope.

    target_a must lie within the span of current_a, so the correction never extrapolates.
    """
    current, voltage = _pair("current_a", current_a, "volts", volts, 3)
    target = _scalar("target_a", target_a)
    if np.any(current <= 0) or target <= 0:
        raise ValueError("current_a and target_a must be positive")
    if not current.min() <= target <= current.max():
        raise ValueError(f"target {target} A lies outside the readings {current.min()} to {current.max()} A")
    slope, _ = fit_log_line(current, voltage)

    # nearest reading in decades
    offset = math.log10(target) - np.log10(current)
    index = int(np.argmin(np.abs(offset)))
    return float(voltage[index] + slope * offset[index])


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    array = _vector("values", values)
    return float(array[int(np.argmax(np.abs(array)))])


def step_overshoot_pct(t, v, t_step, window):
    """Overshoot of a step response in percent of the step, 0 when it never passes its final value.

    The level before the step is averaged over `window` seconds up to t_step, the final level over the
    last `window` seconds of the record. A step smaller than 1e-9 of the levels raises ValueError.
    """
    time, value = _pair("t", t, "v", v, 3)
    _time_order(time)
    t_step = _scalar("t_step", t_step)
    window = _scalar("window", window)
    if window <= 0:
        raise ValueError(f"window must be positive, got {window}")
    if not time[0] + window <= t_step <= time[-1] - 2.0 * window:
        raise ValueError(f"step at {t_step} s leaves no room for the windows in {time[0]} to {time[-1]} s")

    # levels before and after
    before = settled_value(time, value, t_step - window, t_step)
    final = settled_value(time, value, time[-1] - window, time[-1])
    step = final - before
    if abs(step) <= 1e-9 * max(abs(before), abs(final), 1e-30):
        raise ValueError("the record shows no step")

    # largest excursion past the final level, in the step's direction
    after = value[time > t_step]
    excursion = np.max((after - final) * math.copysign(1.0, step))
    return float(max(0.0, 100.0 * excursion / abs(step)))
