# =============================================================================
# blockfit.py  element values and block parameters from block runs
# =============================================================================

from typing import NamedTuple

import numpy as np

from divreso import MeasurementError


class Network(NamedTuple):
    """Loop filter of one half in differential mode, in ohm and farad."""
    r1: float
    r2: float
    r3: float
    r4: float
    r5: float
    r6: float
    r7: float
    c1: float
    c2: float
    c3: float
    cx: float
    cy: float
    csum: float
    c4mid: float
    misfit: float


class Amplifier(NamedTuple):
    gain: float
    poles_hz: tuple
    zeros_hz: tuple
    misfit: float


class InputAdmittance(NamedTuple):
    c_hf: float
    c_output: float
    c_miller: float
    miller_pole_hz: float
    misfit: float


class Transfer(NamedTuple):
    offset_v: float
    gain: float
    cubic_per_v2: float
    misfit: float


class Comparator(NamedTuple):
    delay_s: float
    offset_v: float


class Pulse(NamedTuple):
    current_a: float
    on_s: float
    off_s: float
    tau_on_s: float
    tau_off_s: float
    charge_c: float
    asymmetry: float


NETWORK_NAMES = ("r1", "r2", "r3", "r4", "r5", "r6", "r7",
                 "c1", "c2", "c3", "cx", "cy", "csum", "c4mid")


def _finite(name, *arrays):
    for array in arrays:
        if np.asarray(array).size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: empty data, nan or inf")


# -----------------------------------------------------------------------------
# Levenberg-Marquardt on log parameters
# -----------------------------------------------------------------------------

def _levenberg(residual, start, iterations=200):
    theta = np.log(np.asarray(start, dtype=float))
    r = residual(theta)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, theta.size))
        for k in range(theta.size):
            moved = theta.copy()
            moved[k] += 1e-7
            jacobian[:, k] = (residual(moved) - r) / 1e-7
        gradient = jacobian.T @ r
        normal = jacobian.T @ jacobian
        while True:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                step = np.zeros_like(theta)
            trial = theta + step
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if np.isfinite(cost_trial) and cost_trial < cost:
                theta, r, cost = trial, r_trial, cost_trial
                damping = max(damping * 0.3, 1e-12)
                break
            damping *= 10
            if damping > 1e10:
                return np.exp(theta)
        if np.max(np.abs(step)) < 1e-10:
            break
    return np.exp(theta)


# -----------------------------------------------------------------------------
# Network
# -----------------------------------------------------------------------------

def _drive(run, drive):
    """jw, the measured VX and VY, and the driven input, summing node and
    output of one drive, half circuit."""
    x, v = run["x"], run["y"]
    zero = np.zeros_like(x)
    u, s, y = (zero + (0.5 if drive == port else 0.0) for port in ("in", "sum", "out"))
    return 2j * np.pi * run["frequency"], x, v, u, s, y


def _network_equations(values, run, drive):
    """Residuals of the node and port equations of one drive, in amperes.

    R4 is a T of two halves with c4mid between them, because its substrate
    capacitance moves the resonance more than a lumped resistor allows.
    """
    g1, g2, g3, g4, g5, g6, g7 = 1 / np.asarray(values[:7])
    c1, c2, c3, cx, cy, csum, c4mid = values[7:]
    jw, x, v, u, s, y = _drive(run, drive)

    g4t = 2 * g4
    middle = (g4t * y + g4t * x) / (2 * g4t + jw * c4mid)
    r4_into_x = g4t * (middle - x)

    node_x = c1 * jw * (s - x) + g6 * (-u - x) + r4_into_x - g2 * x + c2 * jw * (v - x) - cx * jw * x
    node_y = c2 * jw * (x - v) + g7 * (u - v) + g5 * (-y - v) - g3 * v + c3 * jw * (y - v) - cy * jw * v
    port_sum = g1 * (s - u) + c1 * jw * (s - x) + csum * jw * s - run["i_sum"]
    port_in = g1 * (u - s) + g7 * (u - v) + g6 * (u + x) - run["i_in"]
    return [node_x, node_y, port_sum, port_in]


def _network_linear(runs):
    rows, targets = [], []
    for drive, run in runs.items():
        jw, x, v, u, s, y = _drive(run, drive)
        zero = np.zeros_like(x)
        # columns: g1..g7, c1, c2, c3, cx, cy, csum
        node_x = [zero, -x, zero, y - x, zero, -u - x, zero, jw * (s - x), jw * (v - x), zero, -jw * x, zero, zero]
        node_y = [zero, zero, -v, zero, -y - v, zero, u - v, zero, jw * (x - v), jw * (y - v), zero, -jw * v, zero]
        port_sum = [s - u] + [zero] * 6 + [jw * (s - x)] + [zero] * 4 + [jw * s]
        port_in = [u - s] + [zero] * 4 + [u + x, u - v] + [zero] * 6
        for columns, target in ((node_x, zero), (node_y, zero), (port_sum, run["i_sum"]), (port_in, run["i_in"])):
            matrix = np.column_stack(columns)
            rows += [matrix.real, matrix.imag]
            targets += [target.real, target.imag]
    scale = np.array([1e-6] * 7 + [1e-12] * 6)
    solution = np.linalg.lstsq(np.vstack(rows) * scale, np.concatenate(targets), rcond=None)[0] * scale
    return solution


def fit_network(runs, max_misfit=0.02):
    """Element values of the loop filter from three AC drives of its ports.

    runs maps the driven port ("in", "sum", "out") to the wrdata columns
    frequency, x, y, i_in and i_sum of a differential drive of 0.5 V a half,
    every other port held at AC ground. x and y are the half-circuit voltages
    of VX and VY, i_in and i_sum the half-circuit currents into the network
    at INP and SUMP.
    """
    if set(runs) != {"in", "sum", "out"}:
        raise MeasurementError(f"fit_network: drives {sorted(runs)}, expected in, sum and out")
    for drive, run in runs.items():
        for name in ("frequency", "x", "y", "i_in", "i_sum"):
            if name not in run:
                raise MeasurementError(f"fit_network: drive {drive} lacks {name}")
            _finite(f"fit_network, drive {drive}, {name}", run[name])
        if run["x"].dtype.kind != "c" or run["frequency"].size < 5:
            raise MeasurementError(f"fit_network: drive {drive} is not a complex sweep of 5 points or more")

    linear = _network_linear(runs)
    if np.any(linear[:10] <= 0):
        raise MeasurementError("fit_network: a resistor or capacitor of the network fits as zero or negative")
    start = np.concatenate([1 / linear[:7], linear[7:10], np.maximum(linear[10:], 1e-15), [0.3 * linear[10]]])
    start[10:13] = np.maximum(start[10:13], 1e-15)
    scale = np.mean(np.concatenate([np.abs(run["i_sum"]) + np.abs(run["i_in"]) for run in runs.values()]))

    def residual(theta):
        values = np.exp(theta)
        parts = []
        for drive, run in runs.items():
            parts += _network_equations(values, run, drive)
        joined = np.concatenate(parts) / scale
        return np.concatenate([joined.real, joined.imag])

    values = _levenberg(residual, start)
    r = residual(np.log(values))
    misfit = float(np.sqrt(np.mean(r ** 2)))
    if not misfit <= max_misfit:
        raise MeasurementError(
            f"fit_network: the network does not fit its element model ({100 * misfit:.3g}% rms of the port current)")
    return Network(*map(float, values), misfit=misfit)


# -----------------------------------------------------------------------------
# Op-amp
# -----------------------------------------------------------------------------

def _rational(values, freq, poles, zeros):
    s = 2j * np.pi * freq
    response = values[0] * np.ones_like(s)
    for k in range(poles):
        response = response / (1 + s / (2 * np.pi * values[1 + k]))
    for k in range(zeros):
        response = response * (1 + s / (2 * np.pi * values[1 + poles + k]))
    return response


def fit_amplifier(freq, gain, f_lo=100.0, f_hi=1e8, max_misfit=0.08):
    """Gain, poles and zeros of the op-amp from its AC response.

    gain is the inverting response OUT/AIN, negative at DC. It is fitted on
    log magnitude and phase between f_lo and f_hi with four real poles and
    three left-half-plane zeros: the two stages, the feedforward path and
    the doublets that the switched bank branches add on the output.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    _finite("fit_amplifier", freq, gain)
    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 20:
        raise MeasurementError(f"fit_amplifier: {np.count_nonzero(inside)} points between {f_lo:g} and {f_hi:g} Hz")
    freq, response = freq[inside], -gain[inside]
    if not response[0].real > 10:
        raise MeasurementError(f"fit_amplifier: low-frequency gain {response[0]:.3g} is not that of an inverting amplifier")

    a0 = abs(response[0])
    below = np.nonzero(np.abs(response) < a0 / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("fit_amplifier: the gain never falls 3 dB")
    first = freq[below[0]]
    unity = freq[np.nonzero(np.abs(response) < 1)[0][0]] if np.any(np.abs(response) < 1) else freq[-1]

    # The upper doublet starts a few times above the unity-gain frequency,
    # where the switched bank branches lift the phase back toward -90 degrees.
    start = [a0, first, 10 * first, unity / 5, 10 * unity, unity / 50, unity / 3, 3 * unity]

    def residual(theta):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            error = np.log(_rational(np.exp(theta), freq, 4, 3) / response)
        error = np.where(np.isfinite(error), error, 1e3)
        return np.concatenate([error.real, error.imag])

    values = _levenberg(residual, start)

    # A pole or zero more than a decade above f_hi moves the response inside
    # by a few degrees at most, so it is dropped, and the rest must still
    # explain the response. One just above f_hi shapes the top of the band and
    # stays.
    limit = 10 * f_hi
    poles = sorted(float(pole) for pole in values[1:5] if pole <= limit)
    zeros = sorted(float(zero) for zero in values[5:8] if zero <= limit)
    if len(zeros) >= len(poles):
        raise MeasurementError(f"fit_amplifier: {len(poles)} poles and {len(zeros)} zeros below {limit:g} Hz, "
                               "so the gain does not fall")
    if len(set(poles)) < len(poles):
        raise MeasurementError("fit_amplifier: two poles coincide")
    model = _rational([values[0], *poles, *zeros], freq, len(poles), len(zeros))
    misfit = float(np.sqrt(np.mean(np.abs(model / response - 1) ** 2)))
    if not misfit <= max_misfit:
        raise MeasurementError(f"fit_amplifier: the response does not fit four poles and three zeros ({100 * misfit:.3g}% rms)")
    return Amplifier(gain=float(values[0]), poles_hz=tuple(poles), zeros_hz=tuple(zeros), misfit=misfit)


def _input_capacitances(freq, admittance, gain, pole):
    """Least-squares c_hf, c_output and c_miller for one Miller pole, with
    the residual relative to the admittance."""
    s = 2j * np.pi * freq
    columns = np.column_stack([s, s * gain, s / (1 + s / (2 * np.pi * pole))]) / np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    matrix = np.vstack([columns.real, columns.imag])
    solution = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)[0]
    error = columns @ solution - target
    return solution, float(np.sqrt(np.mean(np.abs(error) ** 2)))


def fit_input(freq, admittance, gain, f_lo=5e3, f_hi=5e7, max_misfit=0.1):
    """Op-amp input admittance as a capacitance, a capacitance to the output
    and a Miller capacitance behind one pole.

    Y = p c_hf + p c_output A(p) + p c_miller / (1 + p / w_miller), half
    circuit, with A = -gain the measured op-amp response of the same run.
    c_output is the gate-drain capacitance of the feedforward pair, whose
    drains are the outputs, so its Miller current follows the whole op-amp
    gain with both its poles. c_miller is that of the first-stage pair,
    behind the first-stage pole. Fitted between f_lo and f_hi. f_lo stays
    above the few kHz where the bench's DC-loop current outweighs that of
    the input.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    gain = np.asarray(gain, dtype=complex)
    _finite("fit_input", freq, admittance, gain)
    if not freq.shape == admittance.shape == gain.shape:
        raise MeasurementError("fit_input: frequency, admittance and gain differ in length")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 20:
        raise MeasurementError(f"fit_input: {np.count_nonzero(inside)} points between {f_lo:g} and {f_hi:g} Hz")
    freq, admittance, response = freq[inside], admittance[inside], -gain[inside]
    if not response[0].real > 10:
        raise MeasurementError(f"fit_input: low-frequency gain {response[0]:.3g} is not that of an inverting amplifier")
    if not np.all(admittance.imag > 0):
        raise MeasurementError("fit_input: the input admittance is not capacitive")

    # The Miller pole is searched on a grid over the span, then refined on a
    # finer grid about the best point, with the capacitances solved linearly
    # at each.
    grid = np.geomspace(f_lo, f_hi, 241)
    misfits = [_input_capacitances(freq, admittance, response, pole)[1] for pole in grid]
    best = int(np.argmin(misfits))
    fine = np.geomspace(grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)], 101)
    misfits = [_input_capacitances(freq, admittance, response, pole)[1] for pole in fine]
    pole = float(fine[int(np.argmin(misfits))])
    (c_hf, c_output, c_miller), misfit = _input_capacitances(freq, admittance, response, pole)

    if not (c_hf > 0 and c_output >= 0 and c_miller >= 0):
        raise MeasurementError(f"fit_input: a capacitance fits as negative (c_hf {c_hf:.3g} F, "
                               f"c_output {c_output:.3g} F, c_miller {c_miller:.3g} F)")
    if not misfit <= max_misfit:
        raise MeasurementError(f"fit_input: the input admittance does not fit ({100 * misfit:.3g}% rms)")
    return InputAdmittance(float(c_hf), float(c_output), float(c_miller), pole, misfit=misfit)


def fit_cubic(vin, vout, swing):
    """Offset, gain and output compression from a DC sweep of the op-amp.

    vout = g1 (vin - v0) + g2 (vin - v0)^2 + g3 (vin - v0)^3, differential,
    over the points with |vout| <= swing. The half-circuit output is then
    y = y_lin - k3 y_lin^3 with k3 = -4 g3 / g1^3 (half of each voltage).
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    _finite("fit_cubic", vin, vout)
    if vin.shape != vout.shape:
        raise MeasurementError("fit_cubic: input and output differ in length")
    inside = np.abs(vout) <= swing
    if np.count_nonzero(inside) < 12:
        raise MeasurementError(f"fit_cubic: {np.count_nonzero(inside)} points within +/-{swing:g} V of output")
    if vout[inside].max() < 0.8 * swing or vout[inside].min() > -0.8 * swing:
        raise MeasurementError(f"fit_cubic: the sweep does not reach +/-{0.8 * swing:g} V of output")
    x, y = vin[inside], vout[inside]
    # an inverting sweep is read in the sense of its gain
    if np.polyfit(x, y, 1)[0] < 0:
        y = -y
    coefficients = np.polyfit(x, y, 3)
    g3, g2, g1, g0 = coefficients
    if not g1 > 0:
        raise MeasurementError("fit_cubic: no gain across the sweep")
    roots = np.roots(coefficients)
    real = roots[np.abs(roots.imag) < 1e-12].real
    offset = real[np.argmin(np.abs(real))] if real.size else -g0 / g1
    g3, _, g1, _ = np.polyfit(x - offset, np.polyval(coefficients, x), 3)
    misfit = float(np.sqrt(np.mean((np.polyval(coefficients, x) - y) ** 2)) / swing)
    if misfit > 0.01:
        raise MeasurementError(f"fit_cubic: a cubic leaves {100 * misfit:.3g}% of the swing unexplained")
    return Transfer(offset_v=float(offset), gain=float(g1), cubic_per_v2=float(-4 * g3 / g1 ** 3), misfit=misfit)


# -----------------------------------------------------------------------------
# Quantizer and DAC
# -----------------------------------------------------------------------------

def _crossings(time, trace, level, rising):
    above = trace > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - trace[edges]) / (trace[edges + 1] - trace[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def comparator_timing(time, clock, bit, diff, vdd, delay_clocks, period):
    """Delay and offset of the quantizer.

    The first delay_clocks rising clock edges see an alternating +/-1 mV
    input, and the delay is the worst time from a clock edge to the bit
    crossing half the supply, the first edge left out because the bit may
    start in either state. The clocks after them see a slow ramp, and the
    offset is the input at the first decision that follows the ramp's sign.
    """
    for name, trace in (("time", time), ("clock", clock), ("bit", bit), ("diff", diff)):
        _finite(f"comparator_timing, {name}", trace)
    edges = _crossings(time, clock, vdd / 2, True)
    if edges.size < delay_clocks + 4:
        raise MeasurementError(f"comparator_timing: {edges.size} clock edges, {delay_clocks + 4} or more needed")

    changes = np.sort(np.concatenate([_crossings(time, bit, vdd / 2, True), _crossings(time, bit, vdd / 2, False)]))
    delays = []
    for edge in edges[1:delay_clocks]:
        after = changes[(changes > edge) & (changes < edge + period / 2)]
        if after.size != 1:
            raise MeasurementError(f"comparator_timing: bit changes {after.size} times after the edge at {edge * 1e9:.4g} ns")
        delays.append(after[0] - edge)

    ramp_edges = edges[delay_clocks:]
    decisions = np.interp(ramp_edges + 0.45 * period, time, bit) > vdd / 2
    inputs = np.interp(ramp_edges, time, diff)
    if np.all(decisions == decisions[0]):
        raise MeasurementError("comparator_timing: the decision never changes across the ramp")
    flip = np.nonzero(decisions != decisions[0])[0][0]
    offset = (inputs[flip - 1] + inputs[flip]) / 2
    return Comparator(delay_s=float(max(delays)), offset_v=float(offset))


def dac_pulse(time, current, period, first_clock, clocks):
    """Return-to-zero pulse of the DAC, from the current into the summing node.

    The bit is +1 for the clocks from first_clock on and -1 for the same
    number after them. Each edge is fitted as an exponential from its 50 %
    and 90 % points, and the amplitude is set so that the fitted pulse
    carries the measured charge of a clock. The falling edge is followed
    into the first eighth of the next clock, before the next pulse starts,
    because at a short period its tail runs past the clock edge.
    """
    _finite("dac_pulse", time, current)
    start_p = first_clock * period
    start_n = (first_clock + clocks) * period
    shapes = []
    for start, sign in ((start_p, 1.0), (start_n, -1.0)):
        # the last clock of each run, after the others have settled
        t0 = start + (clocks - 1) * period
        inside = (time >= t0) & (time <= t0 + period)
        if np.count_nonzero(inside) < 20:
            raise MeasurementError(f"dac_pulse: {np.count_nonzero(inside)} points in the clock at {t0 * 1e9:.4g} ns")
        t = time[inside] - t0
        i = sign * current[inside]
        charge = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)
        plateau = np.max(i)
        if not plateau > 0:
            raise MeasurementError("dac_pulse: no pulse of the expected sign")
        rise50 = _crossings(t, i, 0.5 * plateau, True)
        rise90 = _crossings(t, i, 0.9 * plateau, True)
        tail = (time >= t0) & (time <= t0 + 1.125 * period)
        t_tail = time[tail] - t0
        i_tail = sign * current[tail]
        fall50 = _crossings(t_tail, i_tail, 0.5 * plateau, False)
        fall10 = _crossings(t_tail, i_tail, 0.1 * plateau, False)
        if min(rise50.size, rise90.size, fall50.size, fall10.size) == 0:
            raise MeasurementError("dac_pulse: the pulse has no clean edges in its clock")
        tau_on = (rise90[0] - rise50[0]) / np.log(5)
        tau_off = (fall10[-1] - fall50[-1]) / np.log(5)
        on = rise50[0] - tau_on * np.log(2)
        off = fall50[-1] - tau_off * np.log(2)
        shapes.append((charge, on, off, tau_on, tau_off))
    charge = (shapes[0][0] + shapes[1][0]) / 2
    asymmetry = (shapes[0][0] - shapes[1][0]) / charge
    on, off, tau_on, tau_off = np.mean([shape[1:] for shape in shapes], axis=0)
    if not 0 < on < off < period or tau_on <= 0 or tau_off <= 0:
        raise MeasurementError(f"dac_pulse: edges out of order (on {on * 1e9:.4g} ns, off {off * 1e9:.4g} ns)")
    # charge of the fitted pulse per ampere, its tail included
    width = off - on - tau_on + tau_off
    return Pulse(current_a=float(charge / width), on_s=float(on), off_s=float(off), tau_on_s=float(tau_on),
                 tau_off_s=float(tau_off), charge_c=float(charge), asymmetry=float(asymmetry))
