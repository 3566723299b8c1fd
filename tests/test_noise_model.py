import math

import numpy as np
import pytest

from benches.noise import NoiseSources
from model import noise
from model.parameters import plan_values

F_LOW = 1e4
F_HIGH = 1e8


def sources(**values):
    fields = dict(
        corner="tt", temperature_k=300.0, vco_white=0.0, vco_flicker=0.0, pump_white=0.0, pump_flicker=0.0,
        reference_jitter=0.0, reference_flicker=0.0, dtc_jitter=0.0, dtc_flicker=0.0,
    )
    fields.update(values)
    return NoiseSources(**fields)


def first_order(corner_hz):
    """A loop gain whose closed loop is a first-order high-pass for the oscillator."""
    return lambda p, f: corner_hz / (1j * np.asarray(f, dtype=float))


def flat(value):
    return lambda p, f: np.full(np.shape(f), value, dtype=complex)


def test_white_vco_noise_through_a_first_order_high_pass(monkeypatch):
    corner_hz = 2e6
    white = 3e-9
    monkeypatch.setattr(noise.loop, "open_loop_gain", first_order(corner_hz))
    jitter = noise.jitter_by_source(plan_values(), sources(vco_white=white), F_LOW, F_HIGH)
    expected = math.sqrt(white / corner_hz * (math.atan(F_HIGH / corner_hz) - math.atan(F_LOW / corner_hz)))
    assert jitter["vco"] == pytest.approx(expected, rel=2e-3)
    doubled = noise.jitter_by_source(plan_values(), sources(vco_white=2 * white), F_LOW, F_HIGH)
    assert doubled["vco"] == pytest.approx(math.sqrt(2) * expected, rel=2e-3)
    assert jitter["total"] == pytest.approx(expected, rel=2e-3)


def test_reference_jitter_passes_a_wide_loop_unchanged(monkeypatch):
    monkeypatch.setattr(noise.loop, "open_loop_gain", flat(1e9))
    p = plan_values()
    sigma = 1e-12
    jitter = noise.jitter_by_source(p, sources(reference_jitter=sigma), F_LOW, F_HIGH)
    expected = sigma * math.sqrt((F_HIGH - F_LOW) / (p.f_ref / 2))
    assert jitter["reference"] == pytest.approx(expected, rel=1e-4)
    assert jitter["dtc"] == 0.0


def test_pump_noise_is_referred_to_the_input_by_its_current(monkeypatch):
    monkeypatch.setattr(noise.loop, "open_loop_gain", flat(1e9))
    p = plan_values(icp=30e-6)
    white = 1e-24
    jitter = noise.jitter_by_source(p, sources(pump_white=white), F_LOW, F_HIGH)
    expected = math.sqrt(white * (F_HIGH - F_LOW)) / (p.icp * p.f_ref)
    assert jitter["charge_pump"] == pytest.approx(expected, rel=1e-4)
    stronger = noise.jitter_by_source(p.with_changes(icp=60e-6), sources(pump_white=white), F_LOW, F_HIGH)
    assert stronger["charge_pump"] == pytest.approx(expected / 2, rel=1e-4)


def test_flicker_edge_noise_integrates_to_a_logarithm(monkeypatch):
    monkeypatch.setattr(noise.loop, "open_loop_gain", flat(1e9))
    flicker = 1e-30
    jitter = noise.jitter_by_source(plan_values(), sources(dtc_flicker=flicker), F_LOW, F_HIGH)
    assert jitter["dtc"] == pytest.approx(math.sqrt(flicker * math.log(F_HIGH / F_LOW)), rel=1e-4)


def test_resistor_noise_through_its_filter_and_loop(monkeypatch):
    corner_hz = 1e6
    monkeypatch.setattr(noise.loop, "open_loop_gain", first_order(corner_hz))
    # C1 so large that R and C2 alone shape the noise: a low-pass at 1 / (2 pi R C2)
    p = plan_values(c1=1.0, c2=4.5e-12, r=4e3, k_f=0.5)
    temperature = 358.15
    jitter = noise.jitter_by_source(p, sources(temperature_k=temperature), F_LOW, F_HIGH)
    pole = 1 / (2 * math.pi * p.r * p.c2)

    def antiderivative(f):
        return pole**2 / (pole**2 - corner_hz**2) * (math.atan(f / corner_hz) / corner_hz - math.atan(f / pole) / pole)

    scale = 4 * noise.BOLTZMANN * temperature * p.r * p.k_f**2 / (2 * math.pi) ** 2
    expected = math.sqrt(scale * (antiderivative(F_HIGH) - antiderivative(F_LOW)))
    assert jitter["filter_resistor"] == pytest.approx(expected, rel=2e-3)


def test_total_adds_the_sources_in_power():
    p = plan_values()
    found = noise.jitter_by_source(p, sources(vco_white=1e-9, reference_jitter=1e-12, pump_white=1e-24))
    parts = [value for name, value in found.items() if name != "total"]
    assert sorted(found) == sorted(noise.SOURCES + ["total"])
    assert found["total"] == pytest.approx(math.sqrt(sum(v**2 for v in parts)))
    assert found["vco"] > 0 and found["reference"] > 0 and found["charge_pump"] > 0


def test_band_past_the_reference_nyquist_fails():
    with pytest.raises(ValueError):
        noise.jitter_by_source(plan_values(), sources(), F_LOW, 2e8)
    with pytest.raises(ValueError):
        noise.jitter_by_source(plan_values(), sources(), F_HIGH, F_LOW)


@pytest.mark.parametrize("name", ["vco_white", "pump_flicker", "dtc_jitter", "temperature_k"])
def test_garbled_sources_fail(name):
    with pytest.raises(ValueError):
        sources(**{name: float("nan")})
    with pytest.raises(ValueError):
        sources(**{name: -1.0})


def test_phase_noise_of_a_known_level(monkeypatch):
    monkeypatch.setattr(noise.loop, "open_loop_gain", flat(0.0))
    p = plan_values()
    white = 1e-8
    frequency = np.array([1e6])
    level = noise.phase_noise_dbc(p, sources(vco_white=white), frequency)["vco"][0]
    expected = 10 * math.log10((2 * math.pi * p.f_out) ** 2 * white / 1e12 / 2)
    assert level == pytest.approx(expected, abs=1e-6)
