"""Known answers and failure cases of the chain model and its bench."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, chain  # noqa: E402
from model.tables import TableError, read_figures, read_table  # noqa: E402

TEMP_K = 300.15


def detector(zeta=1.0, tau=20e-12):
    return chain.Detector(load_ohm=400.0, i0=100e-6, zeta=zeta, temp_k=TEMP_K, tau=tau)


def small_chain(step=3e-3, zero_rms=0.4e-3):
    stages = [chain.Stage(6.0, 0.4, tau=20e-12), chain.Stage(-6.0, 0.4, tau=20e-12), chain.Stage(-4.0, 0.3, tau=20e-12)]
    return chain.Chain(chain.InputNetwork(1.0, 50e9, 1.5), detector(), chain.Limiter(stages),
                       chain.Noise(zero_rms, 2e-18, 5e9), step, 0.0)


# square law and tanh

def test_detector_follows_the_square_law_at_small_input():
    vb = 1e-3
    formula = 400.0 * 100e-6 * vb ** 2 / (8 * chain.thermal_voltage(TEMP_K) ** 2)
    assert float(detector().level(vb)) == pytest.approx(formula, rel=1e-3)
    assert float(detector().square_law(vb)) == pytest.approx(formula, rel=1e-12)


def test_detector_expands_as_the_bessel_series():
    x = 0.6
    vb = 2 * chain.thermal_voltage(TEMP_K) * x
    series = x ** 2 / 4 + x ** 4 / 64 + x ** 6 / 2304
    assert float(detector().level(vb)) == pytest.approx(2 * 400.0 * 100e-6 * series, rel=1e-4)


def test_zeta_scales_the_input():
    assert float(detector(zeta=2.0).level(2e-3)) == pytest.approx(float(detector().level(1e-3)), rel=1e-9)


def test_stage_has_its_gain_at_the_centre_and_its_swing_at_the_ends():
    stage = chain.Stage(gain=5.0, swing=0.3, offset_in=1e-3, offset_out=-0.02)
    slope = (stage.transfer(1e-3 + 1e-7) - stage.transfer(1e-3 - 1e-7)) / 2e-7
    assert slope == pytest.approx(5.0, rel=1e-6)
    assert stage.transfer(10.0) == pytest.approx(0.28, abs=1e-9)
    assert stage.transfer(-10.0) == pytest.approx(-0.32, abs=1e-9)


def test_q_function_known_values():
    assert chain.q_function(0.0) == pytest.approx(0.5)
    assert chain.q_function(7.034) == pytest.approx(1e-12, rel=0.01)


# fits recover what made the data

def test_stage_fit_recovers_gain_sign_and_swing():
    true = chain.Stage(gain=-6.0, swing=0.41, offset_in=0.5e-3, offset_out=0.01)
    x = np.concatenate([np.linspace(-0.02, 0.02, 60), np.linspace(0.02, -0.02, 60) + 1e-5])
    fitted = chain.fit_stage(x, true.transfer(x))
    assert fitted.gain == pytest.approx(-6.0, rel=1e-3)
    assert fitted.swing == pytest.approx(0.41, rel=1e-3)


def test_zeta_fit_recovers_zeta():
    true = detector(zeta=1.07)
    vb = np.array([6e-3, 12e-3, 30e-3])
    fitted = chain.fit_zeta(detector(zeta=1.0), vb, true.level(vb))
    assert fitted.zeta == pytest.approx(1.07, rel=1e-4)


def test_input_fit_recovers_the_band_pass():
    freq = np.linspace(40e9, 60e9, 41)
    true = chain.InputNetwork(0.97, 47.6e9, 1.6)
    fitted = chain.fit_input(freq, true.ratio(freq))
    assert float(fitted.ratio(50e9)) == pytest.approx(float(true.ratio(50e9)), rel=2e-3)


# comparison with the transistors

def test_gain_error_of_a_factor_of_two_is_caught():
    assert bench.gain_error_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert bench.gain_error_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)
    assert bench.gain_error_db(1.05, 1.0) < 1


def test_gain_of_swapped_sign_is_caught():
    with pytest.raises(bench.BenchError):
        bench.gain_error_db(1.0, -1.0)
    with pytest.raises(bench.BenchError):
        bench.gain_error_db(-1.0, 1.0)


def test_best_code_in_either_order():
    assert bench.best_code({3: 0.040, 5: 0.031, 6: 0.033}) == 5
    assert bench.best_code({6: 0.033, 5: 0.031, 3: 0.040}) == 5
    assert bench.best_code({5: 0.031, 2: 0.031}) == 2
    with pytest.raises(bench.BenchError):
        bench.best_code({})


def test_bit_errors_fall_with_input_and_floor_at_the_zero_level():
    model = small_chain()
    assert model.bit_error_ratio(40e-3) < model.bit_error_ratio(30e-3) < model.bit_error_ratio(20e-3)
    floor = 0.5 * chain.q_function(3e-3 / 0.4e-3)
    assert model.bit_error_ratio(0.2) == pytest.approx(floor, rel=1e-6)


def test_sensitivity_is_none_where_the_zero_level_alone_misses():
    assert small_chain(step=3e-3, zero_rms=0.5e-3).sensitivity(1e-12) is None
    emf = small_chain(step=3.75e-3, zero_rms=0.4e-3).sensitivity(1e-12)
    assert emf is not None and 0.01 < emf < 0.1


def test_residual_moves_the_threshold_up_from_the_zero_level():
    model = small_chain(step=3e-3, zero_rms=0.4e-3)
    sigma_one = model.noise.one_rms(model.detector, model.base_peak(30e-3))
    q_zero, q_one = model.q_factors(30e-3)
    plus_zero, plus_one = model.q_factors(30e-3, residual=1.5e-3)
    assert q_zero == pytest.approx(3e-3 / 0.4e-3, rel=1e-12)
    assert plus_zero - q_zero == pytest.approx(1.5e-3 / 0.4e-3, rel=1e-9)
    assert q_one - plus_one == pytest.approx(1.5e-3 / sigma_one, rel=1e-9)
    minus = model.bit_error_ratio(30e-3, residual=-1.5e-3)
    assert minus == pytest.approx(0.5 * (chain.q_function(1.5e-3 / 0.4e-3)
                                         + chain.q_function(q_one + 1.5e-3 / sigma_one)), rel=1e-9)


def test_jitter_grows_with_residual_either_way():
    model = small_chain()
    model.step = model.one_level(30e-3) / 2
    centred, plus, minus = chain.edge_jitter(model, 30e-3, [0.0, 1.5e-3, -1.5e-3], repeats=2)
    assert centred < plus and centred < minus


def test_threshold_outside_the_eye_gives_one_bit_period():
    model = small_chain()
    spread = chain.edge_jitter(model, 30e-3, [-model.step - 1e-3], repeats=2)[0]
    assert spread == pytest.approx(0.4e-9)


# missing or garbled input

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "model_input.txt", ["ratio"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_input.txt"
    path.write_text(" 4e10 0.84\n 4.05e10 nan_or_worse\n")
    with pytest.raises(TableError):
        read_table(path, ["ratio"])
    path.write_text(" 4e10 0.84 4e10\n 4.05e10 0.86 4.05e10\n")
    with pytest.raises(TableError):
        read_table(path, ["ratio"])
    path.write_text(" 4e10 0.84\n 4.05e10 nan\n")
    with pytest.raises(TableError):
        read_table(path, ["ratio"])


def test_missing_or_garbled_figure_fails():
    with pytest.raises(TableError):
        read_figures("det0 = 1e-3\n", ["det0", "det30"])
    with pytest.raises(TableError):
        read_figures("det0 = 1e-3\ndet30 = inf\n", ["det0", "det30"])
    assert read_figures("det0              =  -3.7e-04 from=  1e-10 to=  3e-10\n", ["det0"]) == {"det0": -3.7e-4}


def test_bench_fails_without_the_corner_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["model", "--folder", str(tmp_path)]) == 1
