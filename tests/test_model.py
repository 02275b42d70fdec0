import os

import numpy as np
import pytest

from docfin import model, model_blocks
from docfin.measure import ideal_codes

LSB = 1.0 / 81
CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(str(tmp_path_factory.mktemp("verilator")))


# VERILATOR MODEL

def test_ideal_model_is_the_ideal_quantizer_on_a_ramp(binary, tmp_path):
    ideal = model.Model(tmp_path, model.ideal_parameters(), binary=binary)
    count = 3000
    found = ideal.run(model.ramp_stimulus(-0.53, 0.53, count), count)
    x = np.linspace(-0.53, 0.53, count)
    assert found["input"] == pytest.approx(x, abs=1e-9)
    assert np.array_equal(found["codes"], ideal_codes(x, 1.0))
    assert found["flags"][0] == 1 and found["flags"][-1] == 1 and found["flags"][count // 2] == 0


def test_trim_code_moves_every_transition_by_its_step(binary, tmp_path):
    parameters = model.ideal_parameters()
    ideal = model.Model(tmp_path, parameters, binary=binary)
    levels = np.array([0.5, 0.9, 1.1, 1.4, 1.6, 15.5 + 0.9]) * LSB
    # four codes up move the transitions up by 6.4 mV, about half an LSB
    shifted = levels - 4 * parameters["trim_step"]
    assert np.array_equal(ideal.convert(20, levels), ideal_codes(shifted, 1.0))
    assert not np.array_equal(ideal.convert(20, levels), ideal.convert(16, levels))


def test_track_pole_and_aperture_shift_a_sine(binary, tmp_path):
    parameters = model.ideal_parameters()
    parameters["corner"] = 200e6
    parameters["aperture"] = 150e-12
    slow = model.Model(tmp_path, parameters, binary=binary)
    frequency = 1861 / 4096 * 100e6
    found = slow.run(model.Sine(0.45, frequency), 200)
    edges = model.FIRST_EDGE + np.arange(200) * model.PERIOD
    ratio = frequency / 200e6
    lag = np.arctan(ratio) / (2 * np.pi * frequency)
    expected = 0.45 / np.sqrt(1 + ratio ** 2) * np.sin(2 * np.pi * frequency * (edges + 150e-12 - lag))
    # the hold phase interrupts the pole, so the first samples carry its start; later ones settle
    assert found["held"][50:] == pytest.approx(expected[50:], abs=2e-3)


def test_noise_repeats_with_its_seed_and_has_its_sigma(binary, tmp_path):
    parameters = model.ideal_parameters()
    parameters["noise"] = 2e-3
    first = model.Model(tmp_path / "a", parameters, seed=3, binary=binary)
    second = model.Model(tmp_path / "b", parameters, seed=3, binary=binary)
    levels = np.full(4000, 0.1 * LSB)
    held_first = first.run(model.level_stimulus(levels), levels.size)["held"]
    held_second = second.run(model.level_stimulus(levels), levels.size)["held"]
    assert np.array_equal(held_first, held_second)
    assert np.std(held_first) == pytest.approx(2e-3, rel=0.05)
    assert np.mean(held_first) == pytest.approx(0.1 * LSB, abs=1e-4)


def test_stage_residue_mixes_the_previous_sample(binary, tmp_path):
    parameters = model.ideal_parameters()
    parameters["residues"] = np.array([0.0, 0.0, 0.0, 0.02])
    memory = model.Model(tmp_path, parameters, binary=binary)
    # stage 3 alone keeps 2 % of a 40 LSB step, 0.8 LSB, which moves the code when the word disagrees
    levels = np.array([-40.0, 0.1, 0.1]) * LSB
    words = memory.run(model.level_stimulus(levels), 3)["words"]
    clean = model.Model(tmp_path / "clean", model.ideal_parameters(), binary=binary)
    reference = clean.run(model.level_stimulus(levels), 3)["words"]
    stage3 = 0b111 << 12
    assert (words[1] & stage3) != (reference[1] & stage3)
    assert (words[1] & ~stage3) == (reference[1] & ~stage3)
    assert words[2] == reference[2]


def test_parameter_file_refuses_a_comparator_without_crossings(tmp_path):
    parameters = model.ideal_parameters()
    parameters["crossings"][4] = np.array([])
    parameters["slopes"][4] = np.array([])
    with pytest.raises(model.ModelError):
        model.write_parameters(parameters, tmp_path / "parameters.txt")


@pytest.mark.parametrize("name", ["empty", "short", "garbled", "code_range", "order"])
def test_short_or_garbled_model_output_fails(name):
    with pytest.raises(model.ModelError):
        model.read_output(os.path.join(CASES, f"model_output_{name}.txt"), 2)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_output(str(tmp_path / "none.txt"), 2)


# CODE DENSITY

def quantize(x, transitions):
    return np.searchsorted(transitions, x, side="right")


@pytest.mark.parametrize("sign", [1, -1])
def test_code_density_finds_known_transition_errors(sign):
    ideal = (np.arange(1, 81) - 40.5) * LSB
    errors = np.zeros(80)
    errors[20] = sign * 0.6 * LSB      # transition 21
    errors[60] = -sign * 0.3 * LSB     # transition 61
    count = 81 * 400
    x = np.linspace(-0.52, 0.52, count)
    transitions, counts = model.code_density_transitions(quantize(x, ideal + errors), -0.52, 0.52)
    inl, absolute, dnl = model.linearity(transitions)
    assert transitions == pytest.approx(ideal + errors, abs=0.01 * LSB)
    assert inl[20] == pytest.approx(sign * 0.6, abs=0.02)
    assert inl[60] == pytest.approx(-sign * 0.3, abs=0.02)
    assert model.largest(inl) == pytest.approx(0.6, abs=0.02)
    assert dnl[20] == pytest.approx(-sign * 0.6, abs=0.02)
    assert model.largest(absolute) == pytest.approx(0.6, abs=0.02)
    assert np.count_nonzero(counts == 0) == 0


def test_terminal_line_removes_gain_and_offset_but_absolute_keeps_them():
    ideal = (np.arange(1, 81) - 40.5) * LSB
    bent = 1.02 * ideal + 0.25 * LSB
    x = np.linspace(-0.55, 0.55, 81 * 400)
    transitions, _ = model.code_density_transitions(quantize(x, bent), -0.55, 0.55)
    inl, absolute, _ = model.linearity(transitions)
    assert model.largest(inl) < 0.02
    assert absolute[-1] == pytest.approx(0.02 * 39.5 + 0.25, abs=0.02)
    assert absolute[0] == pytest.approx(-0.02 * 39.5 + 0.25, abs=0.02)


def test_missing_code_is_counted():
    ideal = (np.arange(1, 81) - 40.5) * LSB
    ideal[30] = ideal[31]
    x = np.linspace(-0.52, 0.52, 81 * 100)
    _, counts = model.code_density_transitions(quantize(x, ideal), -0.52, 0.52)
    assert np.count_nonzero(counts == 0) == 1


def test_code_density_refuses_a_ramp_short_of_full_scale():
    x = np.linspace(-0.3, 0.52, 81 * 100)
    with pytest.raises(ValueError):
        model.code_density_transitions(quantize(x, (np.arange(1, 81) - 40.5) * LSB), -0.3, 0.52)


def test_density_figures_without_an_end_code_give_no_figures():
    # a part whose transitions all sit 3 LSB high puts its last one past the ramp's end, so no code 80
    x = np.linspace(-0.52, 0.52, 81 * 100)
    shifted = (np.arange(1, 81) - 40.5) * LSB + 3 * LSB
    density, reason = model.density_figures(quantize(x, shifted))
    assert density is None
    assert "end codes" in reason


def test_density_figures_of_an_ideal_ramp():
    x = np.linspace(-0.52, 0.52, 81 * 100)
    density, reason = model.density_figures(quantize(x, (np.arange(1, 81) - 40.5) * LSB))
    assert reason == ""
    assert density["inl"] < 0.05 and density["dnl"] < 0.05 and density["missing"] == 0


def test_density_figures_still_refuse_a_short_record():
    with pytest.raises(ValueError):
        model.density_figures(np.arange(81))


# BLOCK MEASUREMENTS

def ramp_record(places, slopes, lag=2e-3, points=4001):
    """A ramp up and back in x, v = 0.9 x, and a signal crossing at the given places of v,
    seen through a lag of `lag` volts of x in the direction of travel."""
    half = np.linspace(-0.58, 0.58, points)
    x = np.concatenate([half, half[::-1][1:]])
    direction = np.concatenate([np.ones(points), -np.ones(points - 1)])
    v = 0.9 * x
    seen = 0.9 * (x - lag * direction)
    signal = np.zeros_like(x)
    for index, value in enumerate(seen):
        nearest = int(np.argmin(np.abs(np.asarray(places) - value)))
        signal[index] = slopes[nearest] * (value - places[nearest])
    return x, v, signal


def test_crossings_cancel_the_lag_and_keep_their_slopes():
    places, slopes = [-0.2, 0.05, 0.31], [4.0, -6.0, 5.0]
    x, v, signal = ramp_record(places, slopes)
    found, gains = model_blocks.paired_crossings(x, v, signal)
    assert found == pytest.approx(places, abs=1e-5)
    assert gains == pytest.approx(slopes, rel=0.01)


def test_crossing_without_a_partner_fails():
    x, v, signal = ramp_record([-0.2, 0.05], [4.0, -6.0])
    top = int(np.argmax(x))
    signal[top + 1:] = np.abs(signal[top + 1:]) + 0.1
    with pytest.raises(model_blocks.BlockError):
        model_blocks.paired_crossings(x, v, signal)


def test_static_transfer_recovers_a_cubic():
    x = np.linspace(-0.55, 0.55, 501)
    v = 0.002 + 0.93 * x - 0.01 * x ** 2 + 0.05 * x ** 3
    assert model_blocks.static_transfer(x, v) == pytest.approx([0.002, 0.93, -0.01, 0.05], abs=1e-9)


def test_corner_frequency_of_one_pole_and_a_flat_sweep():
    frequency = np.logspace(6, 10, 41)
    magnitude = 0.9 / np.sqrt(1 + (frequency / 420e6) ** 2)
    assert model_blocks.corner_frequency(frequency, magnitude) == pytest.approx(420e6, rel=0.03)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.corner_frequency(frequency, np.full(41, 0.9))


def test_pole_response_lags_a_ramp_by_its_time_constant():
    corner = 300e6
    times = np.array([0.0, 1e-9, 20e-9])
    values = np.array([0.0, 0.0, 1.9])
    late = model_blocks.pole_response(times, values, np.array([15e-9]), corner)[0]
    assert late == pytest.approx(0.1 * (14e-9 - 1 / (2 * np.pi * corner)) * 1e9, rel=1e-6)
    step = model_blocks.pole_response(np.array([0.0, 1e-9, 1.0001e-9, 5e-9]), np.array([0.0, 0.0, 1.0, 1.0]),
                                      np.array([1.0001e-9 + 1 / (2 * np.pi * corner)]), corner)[0]
    assert step == pytest.approx(1 - np.exp(-1), abs=1e-3)


@pytest.mark.parametrize("delay", [-120e-12, 180e-12, 410e-12])
def test_aperture_delay_fitted_to_held_sine_samples(delay):
    samples = [(0.0, 0.0), (20.0, 0.0), (-20.0, 0.0)] + [(None, None)] * model_blocks.APERTURE_SAMPLES
    times, values = model_blocks.clocked_pwl(samples)
    edges = model_blocks.FIRST_EDGE + model_blocks.PERIOD * np.arange(3, len(samples))
    transfer, hold = np.array([1e-3, 0.95, 0.01, -0.02]), np.array([0.0, 0.01, 0.0, -0.01])
    tracked = np.polynomial.polynomial.polyval(model_blocks.pole_response(times, values, edges + delay, 700e6), transfer)
    held = tracked + np.polynomial.polynomial.polyval(tracked, hold)
    found, gain = model_blocks.aperture_delay(0.97 * held, times, values, edges, 700e6, transfer, hold)
    assert found == pytest.approx(delay, abs=1.5e-12)
    assert gain == pytest.approx(0.97, abs=1e-6)


def test_aperture_delay_refuses_samples_that_no_delay_explains():
    samples = [(0.0, 0.0)] * 3 + [(None, None)] * model_blocks.APERTURE_SAMPLES
    times, values = model_blocks.clocked_pwl(samples)
    edges = model_blocks.FIRST_EDGE + model_blocks.PERIOD * np.arange(3, len(samples))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.aperture_delay(np.full(edges.size, 2.0), times, values, edges, 700e6,
                                    np.array([0.0, 1.0, 0.0, 0.0]), np.zeros(4))


def test_clocked_input_holds_its_levels_then_runs_the_sine():
    samples = [(0.0, 0.0), (20.0, 0.0)] + [(None, None)] * 2
    times, values = model_blocks.clocked_pwl(samples)
    edges = model_blocks.FIRST_EDGE + model_blocks.PERIOD * np.arange(4)
    assert np.interp(edges[1], times, values) == pytest.approx(20 * model_blocks.LSB)
    late = edges[2:] + np.array([0.0, 0.33e-9])
    assert np.interp(late, times, values) == pytest.approx(model_blocks.sine_input(late), abs=2e-5)


def test_hold_terms_need_five_levels_and_recover_a_cubic():
    tracked = np.array([-0.45, -0.2, 0.0, 0.2, 0.4])
    held = tracked + 1e-3 - 0.004 * tracked + 0.01 * tracked ** 2 + 0.02 * tracked ** 3
    assert model_blocks.hold_terms(tracked, held) == pytest.approx([1e-3, -0.004, 0.01, 0.02], abs=1e-9)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.hold_terms(tracked[:4], held[:4])


def test_decided_levels_read_the_comparator_nearest_its_zero():
    crossings = [np.array([-0.1, 0.2]), np.array([0.0, 0.3]), np.array([0.1, 0.4])]
    slopes = [np.array([20.0, -20.0]), np.array([20.0, -20.0]), np.array([-20.0, 20.0])]
    # a level of 0.105 V: comparator 2 is 5 mV past its falling crossing at 0.1 V
    measured = np.array([[1.5, 2.1, -0.1], [-0.08, 0.9, 0.7]])
    found = model_blocks.decided_levels(crossings, slopes, measured, [0.11, 0.21])
    assert found == pytest.approx([0.105, 0.204])
    # read 55 mV from its guess, so left out
    assert np.isnan(model_blocks.decided_levels(crossings, slopes, np.array([[1.5, 2.1, -0.1]]), [0.16])[0])


def test_aperture_fit_needs_four_samples():
    samples = [(0.0, 0.0)] * 3 + [(None, None)] * model_blocks.APERTURE_SAMPLES
    times, values = model_blocks.clocked_pwl(samples)
    edges = model_blocks.FIRST_EDGE + model_blocks.PERIOD * np.arange(3, len(samples))
    seen = np.full(edges.size, np.nan)
    seen[:3] = 0.1
    with pytest.raises(model_blocks.BlockError):
        model_blocks.aperture_delay(seen, times, values, edges, 700e6, np.array([0.0, 1.0, 0.0, 0.0]), np.zeros(4))
