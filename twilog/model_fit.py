"""Twilog model equations and their fits to block simulations."""

import numpy as np

from twilog import measure
from twilog.measure import BOLTZMANN, ELEMENTARY_CHARGE, ZERO_CELSIUS, _pair, _scalar, _vector

# kit npn13G2 values that the fits hold fixed
KIT_VER = 5.3
KIT_VEF = 189.0
KIT_PE = 0.92
KIT_ME = 0.12
KIT_FC = 0.8

# Newton steps for a junction voltage and fixed-point steps for Q2's base-collector voltage
JUNCTION_STEPS = 30
VBC_STEPS = 6

# Levenberg-Marquardt iterations of the core fit
FIT_STEPS = 60

# trim codes in the order the model's parameters list them
TRIM_CODES = (-4, -3, -2, -1, 0, 1, 2, 3)


def thermal_voltage(temp_c):
    """kT/q at temp_c degrees Celsius."""
    return BOLTZMANN * (_scalar("temp_c", temp_c) + ZERO_CELSIUS) / ELEMENTARY_CHARGE


def depletion_charge(volts):
    """Base-emitter depletion charge over Cje, as the kit's VBIC card has it, straight above fc*pe."""
    volts = np.asarray(volts, dtype=float)
    knee = KIT_FC * KIT_PE
    below = np.minimum(volts, knee)
    charge = KIT_PE / (1.0 - KIT_ME) * (1.0 - (1.0 - below / KIT_PE) ** (1.0 - KIT_ME))
    return charge + (1.0 - KIT_FC) ** (-KIT_ME) * np.maximum(volts - knee, 0.0)


def depletion_slope(volts):
    """Derivative of depletion_charge."""
    volts = np.asarray(volts, dtype=float)
    return (1.0 - np.minimum(volts, KIT_FC * KIT_PE) / KIT_PE) ** (-KIT_ME)


def junction_current(vj, saturation, nf, vt, vbc=0.0):
    """Collector current at junction voltage vj, with the reverse and forward Early effects."""
    q1 = 1.0 + depletion_charge(vj) / KIT_VER + np.asarray(vbc) / KIT_VEF
    return saturation * np.exp(np.asarray(vj) / (nf * vt)) / q1


def junction_voltage(current, saturation, nf, vt, vbc=0.0):
    """Junction voltage that carries `current`, the inverse of junction_current."""
    current = _vector("current", np.atleast_1d(current))
    if np.any(current <= 0):
        raise ValueError("junction current must be positive")
    for name, value in (("saturation", saturation), ("nf", nf), ("vt", vt)):
        if not _scalar(name, value) > 0:
            raise ValueError(f"{name} must be positive, got {value}")

    # solve vj/(nf vt) - ln(q1) = ln(I/IS) by Newton from the ideal diode
    nvt = nf * vt
    target = np.log(current / saturation)
    vj = nvt * target
    for _ in range(JUNCTION_STEPS):
        q1 = 1.0 + depletion_charge(vj) / KIT_VER + np.asarray(vbc) / KIT_VEF
        error = vj / nvt - np.log(q1) - target
        vj = vj - error / (1.0 / nvt - depletion_slope(vj) / KIT_VER / q1)
    return vj


def core_transfer(current, iref, is1, isratio, nf, re, vt, ileak=0.0):
    """vlog - vcm of the log core: Vbe2 at Iref less Vbe1 at the input plus the leakage."""
    current = _vector("current", np.atleast_1d(current))
    q1_current = current + ileak
    vbe1 = junction_voltage(q1_current, is1, nf, vt) + re * q1_current

    # Q2's collector sits at vcm, so its base-collector voltage is the output itself
    out = np.zeros_like(vbe1)
    for _ in range(VBC_STEPS):
        vbe2 = junction_voltage(np.full_like(out, iref), is1 / isratio, nf, vt, vbc=out) + re * iref
        out = vbe2 - vbe1
    return out


def pinned_saturation(current, vbe1, nf, re, vt):
    """Q1's saturation current that puts its Vbe at vbe1 when it carries current."""
    vj = vbe1 - re * current
    return float(current / junction_current(vj, 1.0, nf, vt))


def fit_core(current, vlog_vcm, vbe1, iref, vt, pin_current=1e-6, steps=FIT_STEPS):
    """Fit nf, re and IS1/IS2 to the core's transfer; IS1 follows from Vbe1 at pin_current.

    Returns a dict of the parameters, the residual in volts at vlog and the index of its largest magnitude.
    """
    current, vlog_vcm = _pair("current", current, "vlog_vcm", vlog_vcm, 4)
    current, vbe1 = _pair("current", current, "vbe1", vbe1, 4)
    if np.any(current <= 0):
        raise ValueError("current must be positive")
    for name, value in (("iref", iref), ("vt", vt)):
        if not _scalar(name, value) > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    pin = int(np.argmin(np.abs(np.log(current / pin_current))))

    def unpack(theta):
        nf, re, log_ratio = theta
        is1 = pinned_saturation(current[pin], vbe1[pin], nf, re, vt)
        return nf, re, float(np.exp(log_ratio)), is1

    def residual(theta):
        nf, re, isratio, is1 = unpack(theta)
        return core_transfer(current, iref, is1, isratio, nf, re, vt) - vlog_vcm

    # start from the line's slope, no resistance and the intercept that the ideal law gives
    slope = np.polyfit(np.log(current), vlog_vcm, 1)[0]
    theta = np.array([-slope / vt, 0.0, 0.0])
    theta[2] = np.mean(vlog_vcm / (theta[0] * vt) - np.log(iref / current))
    damping = 1e-3
    cost = float(np.sum(residual(theta) ** 2))
    scale = np.array([1e-4, 1e-2, 1e-4])
    for _ in range(steps):
        error = residual(theta)
        jacobian = np.column_stack(
            [(residual(theta + step) - error) / step[index] for index, step in enumerate(np.diag(scale))]
        )
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = theta - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            theta, cost, damping = trial, trial_cost, damping / 3.0
        else:
            damping *= 5.0
    nf, re, isratio, is1 = unpack(theta)
    error = residual(theta)
    worst = int(np.argmax(np.abs(error)))
    return {
        "nf": nf,
        "re": re,
        "isratio": isratio,
        "is1": is1,
        "residual": error,
        "worst": worst,
    }


def fit_gain(vin, vout):
    """Straight-line fit of the buffer: gain, offset, residual and the index of its largest magnitude."""
    vin, vout = _pair("vin", vin, "vout", vout, 3)
    gain, offset = np.polyfit(vin, vout, 1)
    error = vout - (gain * vin + offset)
    return float(gain), float(offset), error, int(np.argmax(np.abs(error)))


def agreement(current, model, transistors):
    """Largest |model - transistors| and the current at which it occurs."""
    current, model = _pair("current", current, "model", model, 2)
    current, transistors = _pair("current", current, "transistors", transistors, 2)
    difference = np.abs(model - transistors)
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(current[worst])


def iref_table(codes, values):
    """Iref at each trim code -4..+3, checked to be complete and to rise with the code."""
    codes = [int(code) for code in codes]
    if sorted(codes) != list(TRIM_CODES):
        raise ValueError(f"Iref must be given at codes {TRIM_CODES}, got {sorted(codes)}")
    table = dict(zip(codes, _vector("iref", values, len(TRIM_CODES))))
    ordered = np.array([table[code] for code in TRIM_CODES])
    if np.any(ordered <= 0) or np.any(np.diff(ordered) <= 0):
        raise ValueError("Iref must be positive and rise with the trim code")
    return table
