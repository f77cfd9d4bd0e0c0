"""Photodiode and stimulus of the specification."""

import numpy as np

PHOTODIODE_F = 10e-15
PERIOD_S = 500e-12
PULSE_HALF_S = 10e-12
CHARGE_C = 10e-15
OUT_LOAD_F = 10e-15
BOLTZMANN_T = 1.380649e-23 * 300.15


def pulse_current(t, charge, half=PULSE_HALF_S):
    """Photocurrent of one triangular pulse starting at t = 0."""
    t = np.asarray(t, dtype=float)
    peak = charge / half
    rising = np.clip(t / half, 0, 1)
    falling = np.clip(2 - t / half, 0, 1)
    return np.where(t <= half, peak * rising, peak * falling) * (t >= 0) * (t <= 2 * half)


def pulse_charge(t, charge, half=PULSE_HALF_S):
    """Charge delivered by one pulse up to time t."""
    x = np.clip(np.asarray(t, dtype=float) / half, 0, 2)
    return charge * np.where(x <= 1, x * x / 2, 1 - (2 - x) ** 2 / 2)


# The cycle asks for one moment at a time, and numpy's overhead on a scalar costs more than the sum.
# These repeat the array forms' arithmetic step for step, so that they return the same bits.

def pulse_current_at(t, charge, half=PULSE_HALF_S):
    """pulse_current at one moment, as a float."""
    peak = charge / half
    if t <= half:
        value = peak * min(max(t / half, 0.0), 1.0)
    else:
        value = peak * min(max(2 - t / half, 0.0), 1.0)
    return float(value * (t >= 0) * (t <= 2 * half))


def pulse_charge_at(t, charge, half=PULSE_HALF_S):
    """pulse_charge at one moment, as a float."""
    x = min(max(t / half, 0.0), 2.0)
    if x <= 1:
        return float(charge * (x * x / 2))
    return float(charge * (1 - (2 - x) ** 2 / 2))
