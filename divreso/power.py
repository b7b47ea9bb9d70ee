# =============================================================================
# power.py  average power into the IP pins
# =============================================================================

import numpy as np

from divreso import MeasurementError
from divreso.traces import check_trace, window_mean


def average_power(t, pins, t_from=None, t_to=None):
    """Time-weighted mean of the sum of v*i over the pins, in W.

    pins is a list of (voltage, current) arrays on the time points t, with
    current flowing from the bench into the pin counted positive, so power
    drawn by the IP is positive. The products are integrated by the
    trapezoidal rule over [t_from, t_to] (default the whole trace).
    """
    t = np.asarray(t, dtype=float)
    if len(pins) == 0:
        raise MeasurementError("average_power: no pins given")
    total = np.zeros(t.shape)
    for number, (voltage, current) in enumerate(pins):
        _, voltage = check_trace(t, voltage, f"pin {number} voltage")
        t, current = check_trace(t, current, f"pin {number} current")
        total = total + voltage * current
    t_from = t[0] if t_from is None else t_from
    t_to = t[-1] if t_to is None else t_to
    return float(window_mean(t, total, t_from, t_to, "power"))
