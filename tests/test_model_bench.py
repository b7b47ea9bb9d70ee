# =============================================================================
# test_model_bench.py  step count and rate of the model bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from divreso import MeasurementError, model_sim

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def nominal(**changes):
    values = {}
    for line in NOMINAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, text = line.partition("=")
            values[name.strip()] = float(text)
    return {**values, **changes}


@pytest.fixture(scope="module")
def binary():
    return model_sim.build()


@pytest.mark.parametrize("fclk, steps", [(4e6, 64), (8e6, 64), (2e6, 128), (3e6, 86)])
def test_steps_keep_the_step_of_4mhz(binary, tmp_path, fclk, steps):
    # the nominal op-amp needs fewer than 64 steps at 4 MHz
    path = tmp_path / "params.txt"
    scale = 4e6 / fclk
    values = nominal(fs_hz=fclk, band_hz=fclk / 80)
    values.update(dac_on_s=values["dac_on_s"] * scale, dac_off_s=values["dac_off_s"] * scale)
    assert bench.steps_per_clock(binary, path, values, "test", fclk) == steps


def test_steps_follow_the_stability_check(binary, tmp_path):
    # an op-amp of 60 MHz gain-bandwidth needs more than 64 steps at 4 MHz
    path = tmp_path / "params.txt"
    fast = nominal(amp_gain=3000, amp_pole1_hz=20e3)
    found = bench.steps_per_clock(binary, path, fast, "test", 4e6)
    assert found > 64

    bench.write_parameters(path, {**fast, "steps_per_clock": found}, "test")
    assert model_sim.model_parameters(binary, path)["steps_needed"] == found
    bench.write_parameters(path, {**fast, "steps_per_clock": found - 1}, "test")
    with pytest.raises(MeasurementError):
        model_sim.model_parameters(binary, path)


@pytest.mark.parametrize("changes", [{"r1_ohm": -1.0}, {"amp_pole1_hz": 0.0, "amp_pole2_hz": 0.0}])
def test_bad_parameters_fail(binary, tmp_path, changes):
    with pytest.raises(MeasurementError):
        bench.steps_per_clock(binary, tmp_path / "params.txt", nominal(**changes), "test", 4e6)


@pytest.mark.parametrize("inductance", [1e6, 1e3])
def test_dc_loop_is_taken_out_of_the_admittance(inductance):
    # an op-amp input of 9 pF with gain -2000, seen through the AC deck
    frequency = np.logspace(2, 7, 51)
    jw = 2j * np.pi * frequency
    vin = np.full(frequency.size, 1e-3 + 0j)
    vout = -2000 * vin
    admittance = jw * 9e-12
    iin = admittance * vin / 2 - (vout - vin) / (2 * jw * inductance)
    found = bench.input_admittance(frequency, vin, vout, iin, inductance)
    assert found == pytest.approx(admittance, rel=1e-9)
    # without the inductor term the capacitance at 1 kHz is far off
    assert abs((iin / (vin / 2))[10].imag / (2 * np.pi * frequency[10]) - 9e-12) > 9e-12
