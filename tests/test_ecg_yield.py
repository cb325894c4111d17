import math

import numpy as np
import pytest

from yamfilt import ecg, model, trim, trim_yield
from test_model import ideal_blocks


# ecg

def flat(value):
    return lambda frequency: np.full(len(frequency), value, dtype=complex)


def test_a_flat_response_scales_the_ecg_and_the_interferer_alike():
    values, _ = ecg.figures(flat(0.5))
    assert values["interferer_suppression_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert values["qrs_error_pct"] == pytest.approx(-50.0, abs=1e-9)
    assert values["interferer_out_uv"] == pytest.approx(1500.0, rel=1e-9)


def test_a_notch_at_the_interferer_leaves_the_ecg():
    def notch(frequency):
        return np.where(np.abs(frequency - ecg.INTERFERER_HZ) < 0.1, 1e-3, 1.0).astype(complex)
    values, _ = ecg.figures(notch)
    assert values["interferer_suppression_db"] == pytest.approx(60.0, abs=1e-6)
    assert values["qrs_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_the_qrs_is_about_a_millivolt_and_the_record_wraps():
    time, period = ecg.time_axis()
    signal = ecg.ecg(time, period)
    assert 1.0e-3 < ecg.qrs_amplitudes(time, signal, period).mean() < 1.4e-3
    assert signal[0] == pytest.approx(signal[-1], abs=1e-6)
    assert np.argmax(signal[: len(signal) // ecg.BEATS]) / ecg.SAMPLE_HZ == pytest.approx(period / 2, abs=1e-3)


def test_a_tone_off_the_bins_fails():
    time, _ = ecg.time_axis()
    with pytest.raises(ValueError):
        ecg.tone_amplitude(np.sin(2 * math.pi * 300.1 * time), 300.1)


def test_the_model_response_reaches_the_dc_bin():
    blocks, top = ideal_blocks()
    response = ecg.model_response(blocks, top)(np.array([0.0, 10.0]))
    assert abs(response[0]) == pytest.approx(abs(response[1]), rel=0.02)


# trim yield

def test_spread_of_known_ratios():
    blocks, _ = ideal_blocks()
    samples = [blocks.scaled(pair=(math.exp(0.01), 1.0, 1.0), capacitors={"c2": math.exp(-0.02)}),
               blocks.scaled(pair=(math.exp(-0.01), 1.0, 1.0), capacitors={"c2": math.exp(0.02)})]
    sigma = trim_yield.spread(blocks, samples)
    assert sigma["pair1"] == pytest.approx(0.01 * math.sqrt(2), rel=1e-6)
    assert sigma["c2"] == pytest.approx(0.02 * math.sqrt(2), rel=1e-6)
    assert sigma["pair2"] == pytest.approx(0.0, abs=1e-12)
    assert sigma["divider1_1"] == pytest.approx(0.0, abs=1e-12)


def test_one_sample_gives_no_spread():
    blocks, _ = ideal_blocks()
    with pytest.raises(model.ModelError):
        trim_yield.spread(blocks, [blocks])


def test_draws_repeat_with_their_seed():
    sigma = {name: 0.01 for name in trim_yield.figures_of(ideal_blocks()[0])}
    first = trim_yield.draw(sigma, np.random.default_rng(3))
    again = trim_yield.draw(sigma, np.random.default_rng(3))
    assert first == again
    assert len(first["divider"]) == 3 and len(first["divider"][2]) == 3


class FixedNominal:
    """The ideal blocks at every point, with the cutoff scaled as the DAC law scales the current."""

    def __init__(self, scale_by_point):
        self.base, _ = ideal_blocks()
        self.scale_by_point = scale_by_point

    def blocks(self, point, code):
        scale = self.scale_by_point[point] * trim.dac_gain(code) / trim.dac_gain(trim.MID_CODE)
        return self.base.scaled(pair=(scale,) * 3)

    def prepare(self, codes, workers):
        pass


def test_a_slow_filter_is_trimmed_into_the_window():
    nominal = FixedNominal({point: 0.9 for point in trim.RANGE_POINTS})
    _, top = ideal_blocks()
    sigma = {name: 0.0 for name in trim_yield.figures_of(nominal.base)}
    results = trim_yield.run_draws(nominal, sigma, top, 3, 1, 1)
    assert [item["code"] for item in results] == [trim.trim_code(0.9 * trim.TARGET_HZ)] * 3
    assert results[0]["fc_mid_hz"] == pytest.approx(135.0, rel=1e-3)
    assert abs(results[0]["fc_low_hz"] / trim.TARGET_HZ - 1) < 0.01
    text = trim_yield.summary(results, sigma, 2, "test")
    assert "trim_yield_pct = 100.0" in text


def test_drift_over_the_points_fails_the_draws():
    scales = {point: 1.0 for point in trim.RANGE_POINTS}
    scales[(0.55, 70.0)] = 1.08
    nominal = FixedNominal(scales)
    _, top = ideal_blocks()
    sigma = {name: 0.0 for name in trim_yield.figures_of(nominal.base)}
    results = trim_yield.run_draws(nominal, sigma, top, 2, 1, 1)
    assert results[0]["fc_high_hz"] == pytest.approx(162.0, rel=2e-3)
    assert "trim_yield_pct = 0.0" in trim_yield.summary(results, sigma, 2, "test")
