# =============================================================================
# test_blockfit.py  block-run fits of the model bench
# =============================================================================

import numpy as np
import pytest

from divreso import MeasurementError
from divreso import blockfit

NETWORK = dict(r1=567e3, r2=75e3, r3=141e3, r4=3.36e6, r5=1.12e6, r6=3.42e6, r7=1.12e6,
               c1=10e-12, c2=5e-12, c3=10e-12, cx=0.6e-12, cy=0.5e-12, csum=0.15e-12, c4mid=0.4e-12)


# -----------------------------------------------------------------------------
# Network
# -----------------------------------------------------------------------------

def network_runs(values, freq=np.logspace(np.log10(4e3), 5, 30)):
    """Node voltages and port currents of the element model, as the bench writes them."""
    g = {k: 1 / values[k] for k in ("r1", "r2", "r3", "r4", "r5", "r6", "r7")}
    runs = {}
    for drive in ("in", "sum", "out"):
        u, s, y = (0.5 if drive == name else 0.0 for name in ("in", "sum", "out"))
        x_all, v_all, i_in, i_sum = [], [], [], []
        for f in freq:
            jw = 2j * np.pi * f
            g4t = 2 * g["r4"]
            # unknowns x, v, w (middle of R4)
            matrix = np.array([
                [jw * (values["c1"] + values["c2"] + values["cx"]) + g["r6"] + g4t + g["r2"], -jw * values["c2"], -g4t],
                [-jw * values["c2"], jw * (values["c2"] + values["c3"] + values["cy"]) + g["r7"] + g["r5"] + g["r3"], 0],
                [-g4t, 0, 2 * g4t + jw * values["c4mid"]]])
            rhs = np.array([jw * values["c1"] * s - g["r6"] * u,
                            g["r7"] * u - g["r5"] * y + jw * values["c3"] * y,
                            g4t * y])
            x, v, _ = np.linalg.solve(matrix, rhs)
            x_all.append(x)
            v_all.append(v)
            i_sum.append(g["r1"] * (s - u) + jw * values["c1"] * (s - x) + jw * values["csum"] * s)
            i_in.append(g["r1"] * (u - s) + g["r7"] * (u - v) + g["r6"] * (u + x))
        runs[drive] = {"frequency": freq, "x": np.array(x_all), "y": np.array(v_all),
                       "i_in": np.array(i_in), "i_sum": np.array(i_sum)}
    return runs


def test_network_values_are_found():
    found = blockfit.fit_network(network_runs(NETWORK))
    for name, value in NETWORK.items():
        assert getattr(found, name) == pytest.approx(value, rel=2e-3), name


def test_network_tells_r4_from_r5():
    # R4 equal to R5 must read as such, not as the design's ratio of 3
    values = dict(NETWORK, r4=1.12e6)
    found = blockfit.fit_network(network_runs(values))
    assert found.r4 / found.r5 == pytest.approx(1.0, rel=1e-2)


def test_network_faults_fail():
    runs = network_runs(NETWORK)
    with pytest.raises(MeasurementError):
        blockfit.fit_network({k: v for k, v in runs.items() if k != "out"})
    broken = {k: dict(v) for k, v in runs.items()}
    broken["sum"]["x"] = broken["sum"]["x"].copy()
    broken["sum"]["x"][3] = np.nan
    with pytest.raises(MeasurementError):
        blockfit.fit_network(broken)
    # VX and VY of one drive swapped: no element model explains it
    swapped = {k: dict(v) for k, v in runs.items()}
    swapped["out"]["x"], swapped["out"]["y"] = runs["out"]["y"], runs["out"]["x"]
    with pytest.raises(MeasurementError):
        blockfit.fit_network(swapped)


# -----------------------------------------------------------------------------
# Op-amp
# -----------------------------------------------------------------------------

def amplifier_response(freq, gain=1850.0, poles=(36e3, 550e3, 1.3e6), zeros=(1.15e6, 7.5e6)):
    s = 2j * np.pi * freq
    response = gain * np.ones_like(s)
    for pole in poles:
        response /= 1 + s / (2 * np.pi * pole)
    for zero in zeros:
        response *= 1 + s / (2 * np.pi * zero)
    return -response


def test_amplifier_values_are_found():
    freq = np.logspace(1, 9, 161)
    found = blockfit.fit_amplifier(freq, amplifier_response(freq))
    assert found.gain == pytest.approx(1850.0, rel=1e-3)
    assert found.poles_hz[0] == pytest.approx(36e3, rel=1e-2)
    assert found.misfit < 1e-3


# op-amp at 2 MHz on the extracted core, tt: the bank load lifts the phase
# from -150 degrees near 2 MHz back to -70 degrees at 50 MHz
LOADED = dict(gain=1668.0, poles=(14.4e3, 64.5e3, 331e3, 85.3e6), zeros=(38.9e3, 6.44e6, 31.7e6))


def test_amplifier_with_load_doublet_is_found():
    freq = np.logspace(1, 9, 161)
    found = blockfit.fit_amplifier(freq, amplifier_response(freq, **LOADED), f_hi=50e6)
    assert found.gain == pytest.approx(LOADED["gain"], rel=1e-3)
    for fitted, expected in zip(found.poles_hz, LOADED["poles"]):
        assert fitted == pytest.approx(expected, rel=2e-2)
    for fitted, expected in zip(found.zeros_hz, LOADED["zeros"]):
        assert fitted == pytest.approx(expected, rel=2e-2)
    assert found.misfit < 1e-3


def test_amplifier_with_a_resonance_fails():
    # a pole pair of Q 3 at 5 MHz, as a ringing output stage would give, is
    # no sum of real poles
    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    w = 2 * np.pi * 5e6
    response = amplifier_response(freq, **LOADED) / (1 + s / (3 * w) + (s / w) ** 2)
    with pytest.raises(MeasurementError, match="does not fit"):
        blockfit.fit_amplifier(freq, response, f_hi=50e6)


def test_amplifier_of_the_wrong_sign_fails():
    freq = np.logspace(1, 9, 161)
    with pytest.raises(MeasurementError):
        blockfit.fit_amplifier(freq, -amplifier_response(freq))


def test_amplifier_faults_fail():
    freq = np.logspace(1, 9, 161)
    with pytest.raises(MeasurementError):
        blockfit.fit_amplifier(freq[:10], amplifier_response(freq[:10]))
    response = amplifier_response(freq)
    response[40] = np.nan
    with pytest.raises(MeasurementError):
        blockfit.fit_amplifier(freq, response)


# input of the op-amp at 8 MHz on the extracted core, tt
INPUT = dict(c_hf=0.516e-12, c_output=5.16e-15, c_miller=0.91e-12, miller_pole_hz=146e3)


def input_admittance(freq, gain, c_hf, c_output, c_miller, miller_pole_hz):
    s = 2j * np.pi * freq
    return s * c_hf - s * c_output * gain + s * c_miller / (1 + s / (2 * np.pi * miller_pole_hz))


def test_input_admittance_is_found():
    freq = np.logspace(3, 9, 121)
    gain = amplifier_response(freq, **LOADED)
    found = blockfit.fit_input(freq, input_admittance(freq, gain, **INPUT), gain)
    for name, value in INPUT.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-2), name
    assert found.misfit < 1e-3


def test_input_admittance_needs_the_output_part():
    # the capacitance dips below c_hf past the second op-amp pole, which no
    # Miller pole alone follows: with the output swapped in sign it must fail
    freq = np.logspace(3, 9, 121)
    gain = amplifier_response(freq, **LOADED)
    admittance = input_admittance(freq, gain, **INPUT)
    found = blockfit.fit_input(freq, admittance, gain)
    assert found.c_output == pytest.approx(INPUT["c_output"], rel=1e-2)
    with pytest.raises(MeasurementError):
        blockfit.fit_input(freq, admittance, np.conj(gain))


def test_input_admittance_faults_fail():
    freq = np.logspace(3, 9, 121)
    gain = amplifier_response(freq, **LOADED)
    admittance = input_admittance(freq, gain, **INPUT)
    with pytest.raises(MeasurementError, match="differ in length"):
        blockfit.fit_input(freq, admittance, gain[:-1])
    with pytest.raises(MeasurementError, match="not capacitive"):
        blockfit.fit_input(freq, -admittance, gain)
    with pytest.raises(MeasurementError, match="inverting"):
        blockfit.fit_input(freq, admittance, -gain)
    broken = admittance.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        blockfit.fit_input(freq, broken, gain)
    with pytest.raises(MeasurementError, match="points between"):
        blockfit.fit_input(freq[:10], admittance[:10], gain[:10])


def test_cubic_is_found_in_both_senses():
    vin = np.linspace(-3e-4, 3e-4, 61)
    gain, cubic = 1900.0, -2e9
    vout = gain * (vin - 1e-5) + cubic * (vin - 1e-5) ** 3
    for sign in (1, -1):
        found = blockfit.fit_cubic(vin, sign * vout, swing=0.4)
        assert found.gain == pytest.approx(gain, rel=1e-3)
        assert found.offset_v == pytest.approx(1e-5, abs=1e-8)
        # half circuit: k3 = -4 g3 / g1^3
        assert found.cubic_per_v2 == pytest.approx(-4 * cubic / gain ** 3, rel=1e-2)


def test_cubic_faults_fail():
    vin = np.linspace(-3e-4, 3e-4, 61)
    with pytest.raises(MeasurementError):
        blockfit.fit_cubic(vin, 100 * vin, swing=0.4)
    # a dead zone is no cubic
    dead = np.where(np.abs(vin) > 1e-4, 1900 * (vin - np.sign(vin) * 1e-4), 0.0)
    with pytest.raises(MeasurementError):
        blockfit.fit_cubic(vin, dead, swing=0.4)
    with pytest.raises(MeasurementError):
        blockfit.fit_cubic(vin[:5], 1900 * vin[:5], swing=0.4)


# -----------------------------------------------------------------------------
# Quantizer and DAC
# -----------------------------------------------------------------------------

PERIOD = 250e-9


def comparator_record(delay=1.5e-9, offset=0.3e-3, clocks=30, delay_clocks=5):
    time = np.arange(0, (clocks + 1) * PERIOD, 0.1e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    inputs = []
    for k in range(clocks + 1):
        if k <= delay_clocks:
            inputs.append(1e-3 if k % 2 == 0 else -1e-3)
        else:
            inputs.append(-2e-3 + 4e-3 * (k - delay_clocks - 1) / (clocks - delay_clocks - 1))
    diff = np.array(inputs)[np.minimum((time / PERIOD).astype(int), clocks)]
    bit = np.zeros_like(time)
    state = 0.0
    for k in range(1, clocks + 1):
        state = 1.8 if inputs[k] < offset else 0.0
        bit[time >= k * PERIOD + delay] = state
    # the decision at edge k is held from the edge on
    clock = np.where(time < PERIOD * 0.999, 0.0, clock)
    return time, clock, bit, diff


def test_comparator_delay_and_offset():
    time, clock, bit, diff = comparator_record()
    found = blockfit.comparator_timing(time, clock, bit, diff, 1.8, 5, PERIOD)
    assert found.delay_s == pytest.approx(1.5e-9, abs=0.2e-9)
    assert found.offset_v == pytest.approx(0.3e-3, abs=0.2e-3)


def test_comparator_without_decision_fails():
    time, clock, bit, diff = comparator_record()
    with pytest.raises(MeasurementError):
        blockfit.comparator_timing(time, clock, np.zeros_like(bit), diff, 1.8, 5, PERIOD)


def pulse_record(current=0.7e-6, on=32e-9, off=220e-9, tau_on=1.2e-9, tau_off=2e-9, first=2, clocks=4):
    time = np.arange(0, (first + 2 * clocks) * PERIOD, 0.05e-9)
    total = np.zeros_like(time)
    for k in range(first, first + 2 * clocks):
        sign = 1.0 if k < first + clocks else -1.0
        t = time - k * PERIOD
        rise = 1 - np.exp(-np.maximum(t - on, 0) / tau_on)
        fall = 1 - np.exp(-np.maximum(t - off, 0) / tau_off)
        total += sign * current * (rise - fall)
    return time, total


def test_dac_pulse_is_found():
    time, current = pulse_record()
    found = blockfit.dac_pulse(time, current, PERIOD, 2, 4)
    assert found.current_a == pytest.approx(0.7e-6, rel=1e-2)
    assert found.on_s == pytest.approx(32e-9, abs=0.3e-9)
    assert found.off_s == pytest.approx(220e-9, abs=0.3e-9)
    assert found.tau_off_s == pytest.approx(2e-9, rel=0.1)
    assert abs(found.asymmetry) < 1e-3


def test_dac_pulse_with_its_tail_past_the_clock():
    # 8 MHz: a 9 ns tail from 109 ns is at 17 % of the plateau at the edge
    period = 125e-9
    time = np.arange(0, 11 * period, 0.05e-9)
    total = np.zeros_like(time)
    for k in range(2, 11):
        sign = 1.0 if k < 6 else -1.0
        t = time - k * period
        rise = 1 - np.exp(-np.maximum(t - 16e-9, 0) / 3e-9)
        fall = 1 - np.exp(-np.maximum(t - 109e-9, 0) / 9e-9)
        total += sign * 0.7e-6 * (rise - fall)
    found = blockfit.dac_pulse(time, total, period, 2, 4)
    assert found.off_s == pytest.approx(109e-9, abs=0.3e-9)
    assert found.tau_off_s == pytest.approx(9e-9, rel=0.05)
    assert found.on_s == pytest.approx(16e-9, abs=0.3e-9)
    assert found.current_a == pytest.approx(0.7e-6, rel=1e-2)


def test_dac_pulse_of_the_wrong_sign_fails():
    time, current = pulse_record()
    with pytest.raises(MeasurementError):
        blockfit.dac_pulse(time, -current, PERIOD, 2, 4)


def test_dac_pulse_faults_fail():
    time, current = pulse_record()
    with pytest.raises(MeasurementError):
        blockfit.dac_pulse(time, np.zeros_like(current), PERIOD, 2, 4)
    current[100] = np.inf
    with pytest.raises(MeasurementError):
        blockfit.dac_pulse(time, current, PERIOD, 2, 4)
