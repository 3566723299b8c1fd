import json

import numpy as np
import pytest

from benches import loop, plots


def settle_result():
    time = np.linspace(0, 200e-9, 9001)
    return {
        "step_error_pct": 2.5,
        "reference": 4e-9 * np.arange(50) + 1e-9,
        "errors_ps": np.linspace(70, 1, 50),
        "model_errors_ps": np.linspace(69, 2, 50),
        "time": time,
        "vctrl": 0.3 + 1e-3 * np.sin(time * 1e8),
    }


def test_settle_record_keeps_every_edge_and_thins_the_wave(tmp_path):
    result = settle_result()
    path = loop.write_settle_record(tmp_path, result, "ss")
    record = plots.read_settle_record(path)
    assert record["corner"] == "ss"
    assert record["errors_ps"][0] == 70 and record["errors_ps"][-1] == 1
    assert record["model_errors_ps"][0] == 69
    assert len(record["reference"]) == 50
    assert 2000 <= len(record["time"]) <= 4501
    assert record["time"][0] == 0
    assert len(record["vctrl"]) == len(record["time"])


def test_plot_from_record(tmp_path):
    path = loop.write_settle_record(tmp_path, settle_result(), "tt")
    target = tmp_path / "lock.png"
    plots.plot_lock(plots.read_settle_record(path), target, "tt", "a named run")
    assert target.stat().st_size > 1000


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.read_settle_record(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(SystemExit):
        plots.read_settle_record(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"corner": "tt", "errors_ps": [1.0]}))
    with pytest.raises(SystemExit, match="lacks"):
        plots.read_settle_record(short)


def noise_inputs():
    from benches.noise import NoiseSources
    from model.parameters import LoopParameters

    p = LoopParameters(ratio=9.6, k_f=0.76, icp=13.3e-6, r=4e3, c1=90e-12, c2=4.5e-12, pump_offset=2e-12,
                       dtc_lsb=1.8e-12, dtc_coarse_step=58e-12, mmd_delay=37e-12, dtc_code0_delay=120e-12, vctrl=0.345)
    sources = NoiseSources(corner="tt", temperature_k=300.15, vco_white=3e-19, vco_flicker=1.4e-13, pump_white=1.6e-25,
                           pump_flicker=1.7e-23, reference_jitter=20e-15, reference_flicker=1e-30, dtc_jitter=60e-15,
                           dtc_flicker=1e-29)
    return p, sources


def test_noise_record_round_trip_and_plot(tmp_path):
    from benches import model, noise_plot
    from model import noise as noise_model

    p, sources = noise_inputs()
    path = model.write_noise_record(tmp_path, "tt", p, sources)
    read_p, read_sources, corner = noise_plot.read_noise_record(path)
    assert corner == "tt" and read_p.k_f == p.k_f and read_sources.vco_flicker == sources.vco_flicker
    jitter = noise_plot.plot(read_p, read_sources, tmp_path / "noise.png", corner, "a named run")
    assert jitter["total"] == pytest.approx(noise_model.jitter_by_source(p, sources)["total"])
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_noise_record_refuses_a_garbled_file(tmp_path):
    from benches import noise_plot

    garbled = tmp_path / "noise_record.json"
    garbled.write_text('{"corner": "tt", "loop": {"k_f": 0.7}}')
    with pytest.raises(SystemExit):
        noise_plot.read_noise_record(garbled)
    with pytest.raises(SystemExit):
        noise_plot.read_noise_record(tmp_path / "absent.json")
