import subprocess

import numpy as np
import pytest

from model import measure, rawfile
from model.prbs import PERIOD, prbs7

UI = 500e-12


def nrz(time, bits, t_first, ramp):
    """+-1 NRZ with linear edges of width 2 ramp centred on the slot boundaries, 0 outside the bits."""
    levels = np.concatenate(([0.0], 2.0 * np.asarray(bits) - 1.0, [0.0]))
    position = (time - t_first) / UI
    index = np.clip(np.floor(position).astype(int) + 1, 0, len(levels) - 1)
    wave = levels[index]
    fraction = position - np.round(position)
    boundary = np.clip(np.round(position).astype(int), 0, len(levels) - 2)
    near = np.abs(fraction * UI) < ramp
    before, after = levels[boundary[near]], levels[boundary[near] + 1]
    wave[near] = before + (after - before) * (fraction[near] * UI + ramp) / (2 * ramp)
    return wave


def test_crossings_of_sine():
    time = np.linspace(0, 3e-9, 30001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, wave, 0.5, "rise")
    falling = measure.crossings(time, wave, 0.5, "fall")
    assert np.allclose(rising, (np.arange(3) + 1 / 12) * 1e-9, atol=0.1e-12)
    assert np.allclose(falling, (np.arange(3) + 5 / 12) * 1e-9, atol=0.1e-12)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 3.0, -1.0])
    assert measure.crossings(time, wave, 2.0, "rise").tolist() == [1.5]
    assert measure.crossings(time, wave, 2.0, "fall").tolist() == [2.25]


@pytest.mark.parametrize("arguments", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, np.nan], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
])
def test_crossings_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        measure.crossings(*arguments)


def bus_waveforms(words, period=4e-9, edge=100e-12, high=1.8):
    """Clock rising at (k + 0.5) period, bus word k held from k period to (k + 1) period."""
    time = np.arange(0, len(words) * period, 10e-12)
    clock = high * (((time / period) % 1.0) >= 0.5)
    signals = []
    for bit in range(len(words[0])):
        levels = np.array([word[bit] for word in words], dtype=float)
        slot = np.minimum((time // period).astype(int), len(words) - 1)
        signals.append(high * levels[slot])
    # finite edges so that a sample near a change sees a mid-rail value
    kernel = np.ones(int(edge / 10e-12)) / int(edge / 10e-12)
    smooth = [np.convolve(signal, kernel, mode="same") for signal in [clock] + signals]
    return time, smooth[1:], smooth[0]


def test_sample_bus_words():
    words = [[1, 0, 0], [0, 1, 1], [1, 1, 0], [0, 0, 1]]
    time, signals, clock = bus_waveforms(words)
    assert measure.sample_bus(time, signals, clock, 0.9) == words


def test_sample_bus_delay_and_edge():
    words = [[1, 0, 0], [0, 1, 1], [1, 1, 0], [0, 0, 1]]
    time, signals, clock = bus_waveforms(words)
    late = measure.sample_bus(time, signals, clock, 0.9, edge="fall", delay=1e-9)
    assert late == words[1:]
    early = measure.sample_bus(time, signals, clock, 0.9, edge="fall", delay=-1e-9)
    assert early == words[:3]
    with pytest.raises(ValueError, match="outside"):
        measure.sample_bus(time, signals, clock, 0.9, delay=2.5e-9)


def test_sample_bus_start_skips_early_edges():
    words = [[1, 0, 0], [0, 1, 1], [1, 1, 0], [0, 0, 1]]
    time, signals, clock = bus_waveforms(words)
    signals[0][time < 4e-9] = 0.9
    assert measure.sample_bus(time, signals, clock, 0.9, start=4e-9) == words[1:]
    with pytest.raises(ValueError, match="undecided"):
        measure.sample_bus(time, signals, clock, 0.9)


def test_sample_bus_undecided_raises():
    words = [[1, 0], [0, 1], [1, 1]]
    time, signals, clock = bus_waveforms(words)
    with pytest.raises(ValueError, match="undecided"):
        measure.sample_bus(time, signals, clock, 0.9, delay=2e-9)


def test_sample_bus_bad_input_raises():
    words = [[1, 0], [0, 1]]
    time, signals, clock = bus_waveforms(words)
    with pytest.raises(ValueError):
        measure.sample_bus(time, [], clock, 0.9)
    with pytest.raises(ValueError):
        measure.sample_bus(time, [signals[0][:-1]], clock, 0.9)
    with pytest.raises(ValueError):
        measure.sample_bus(time, signals, clock, 0.9, delay=100e-9)
    with pytest.raises(ValueError):
        measure.sample_bus(time, signals, np.zeros_like(time), 0.9)


@pytest.mark.parametrize("start", [3, 120])
def test_align_and_count(start):
    pattern = prbs7(PERIOD)
    received = [pattern[(start + i) % PERIOD] for i in range(300)]
    for position in (10, 150, 299):
        received[position] ^= 1
    assert measure.align_and_count(received, pattern) == (start, 3, 300)


def test_align_prefers_fewest_errors_in_either_order():
    pattern = [0, 0, 1, 0, 1, 1, 1, 0]
    received = pattern[5:] + pattern[:5]
    received[1] ^= 1
    assert measure.align_and_count(received, pattern) == (5, 1, 8)
    received = pattern[2:] + pattern[:2]
    received[0] ^= 1
    assert measure.align_and_count(received, pattern) == (2, 1, 8)


def test_inverted_stream_counts_errors():
    pattern = prbs7(PERIOD)
    received = [1 - bit for bit in pattern * 2]
    offset, errors, compared = measure.align_and_count(received, pattern)
    assert compared == 2 * PERIOD
    assert errors == 2 * 63


@pytest.mark.parametrize("received", [[0, 1] * 10, [0, 1, 2] + [0] * PERIOD, [0.5] * PERIOD, []])
def test_align_bad_input_raises(received):
    with pytest.raises(ValueError):
        measure.align_and_count(received, prbs7(PERIOD))


# eye of v = A x(t) + C x(t - UI) with edges of half-width r: the height is 2 (A - C),
# the inner eye at zero threshold opens at C r / A and closes at the end of the slot
AMPLITUDE, CURSOR, RAMP, T_FIRST = 0.3, 0.1, 50e-12, 2.0e-9


def isi_signal(bits, t_first=T_FIRST):
    time = np.arange(0, t_first + (len(bits) + 4) * UI, 1e-12)
    wave = AMPLITUDE * nrz(time, bits, t_first, RAMP) + CURSOR * nrz(time, bits, t_first + UI, RAMP)
    return time, wave


def test_eye_known_answer():
    bits = prbs7(PERIOD)
    time, wave = isi_signal(bits)
    result = measure.eye(time, wave, UI, T_FIRST, bits, 5e-12, sample_phase=0.5 * UI)
    assert result["height"] == pytest.approx(2 * (AMPLITUDE - CURSOR), abs=1e-6)
    assert result["left_edge"] == pytest.approx(CURSOR * RAMP / AMPLITUDE, abs=0.3e-12)
    assert result["right_edge"] == pytest.approx(UI, abs=0.3e-12)
    assert result["width_ui"] == pytest.approx(1 - CURSOR * RAMP / AMPLITUDE / UI, abs=0.002)
    assert result["height_at_sample"] == pytest.approx(0.4, abs=1e-6)
    assert result["margin_left_ui"] == pytest.approx(0.5 - CURSOR * RAMP / AMPLITUDE / UI, abs=0.002)
    assert result["margin_right_ui"] == pytest.approx(0.5, abs=0.002)


def test_eye_sample_phase_outside():
    bits = prbs7(PERIOD)
    time, wave = isi_signal(bits)
    result = measure.eye(time, wave, UI, T_FIRST, bits, 5e-12, sample_phase=3 * UI + 0.02 * UI)
    assert result["margin_left_ui"] == pytest.approx(0.02 - CURSOR * RAMP / AMPLITUDE / UI, abs=0.002)
    assert result["margin_left_ui"] < 0
    assert result["margin_right_ui"] == pytest.approx(0.98, abs=0.002)
    result = measure.eye(time, wave, UI, T_FIRST, bits, 5e-12, sample_phase=2.01 * UI)
    assert result["margin_left_ui"] == pytest.approx(1.01 - CURSOR * RAMP / AMPLITUDE / UI, abs=0.002)
    assert result["margin_right_ui"] == pytest.approx(-0.01, abs=0.002)


def test_eye_inverted_is_closed():
    bits = prbs7(PERIOD)
    time, wave = isi_signal(bits)
    result = measure.eye(time, -wave, UI, T_FIRST, bits, 5e-12, sample_phase=0.5 * UI)
    assert result["height"] < 0
    assert result["width_ui"] == 0
    assert result["margin_left_ui"] <= 0 or result["margin_right_ui"] <= 0


def test_eye_bad_input_raises():
    bits = prbs7(PERIOD)
    time, wave = isi_signal(bits)
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, T_FIRST, [2] + bits[1:], 5e-12)
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, T_FIRST, [1] * 20, 5e-12)
    with pytest.raises(ValueError):
        measure.eye(time, wave[:-1], UI, T_FIRST, bits, 5e-12)
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, T_FIRST, bits, UI)


@pytest.mark.parametrize("t_first", [1.2345e-9, 3.0101e-9])
def test_find_delay(t_first):
    bits = prbs7(300)
    time = np.arange(0, t_first + 310 * UI, 2e-12)
    wave = 0.25 * nrz(time, bits, t_first, 60e-12)
    assert measure.find_delay(time, wave, UI, bits) == pytest.approx(t_first, abs=2e-12)


def test_find_delay_rejects_inverted_and_unrelated():
    bits = prbs7(300)
    time = np.arange(0, 2e-9 + 310 * UI, 2e-12)
    wave = 0.25 * nrz(time, bits, 2e-9, 60e-12)
    with pytest.raises(ValueError):
        measure.find_delay(time, -wave, UI, bits)
    other = list(np.random.default_rng(7).integers(0, 2, 300))
    with pytest.raises(ValueError):
        measure.find_delay(time, wave, UI, other)
    with pytest.raises(ValueError):
        measure.find_delay(time[:1000], wave[:1000], UI, bits)


def test_energy_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    supplies = [(np.full_like(time, 1.8), np.full_like(time, 10e-3)),
                (np.full_like(time, 1.2), np.where(time < 50e-9, 5e-3, 15e-3))]
    # 18 mW for 100 ns plus 1.2 V x 10 mA on average, over 200 bits at 2 Gb/s
    assert measure.energy_pj_per_bit(time, supplies, 0, 100e-9, 2e9) == pytest.approx(9 + 6, rel=1e-3)
    # the second half only: 18 mW + 18 mW over 100 bits
    assert measure.energy_pj_per_bit(time, supplies, 50e-9, 100e-9, 2e9) == pytest.approx(18, rel=1e-3)
    assert measure.energy_pj_per_bit(time, supplies, 25.05e-9, 75.05e-9, 2e9) == pytest.approx(15, rel=1e-3)


def test_energy_sign_from_ngspice(tmp_path):
    deck = "* load on a supply\nvdd vdd 0 1.8\nrload vdd 0 180\n.control\nset num_threads=1\n" \
           "tran 1n 100n\nwrite load.raw v(vdd) i(vdd)\n.endc\n.end\n"
    (tmp_path / "load.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "load.sp"], cwd=tmp_path, capture_output=True, timeout=60)
    data, _ = rawfile.read(tmp_path / "load.raw")
    supplies = [(data["vdd"], -data["i(vdd)"])]
    assert measure.energy_pj_per_bit(data["time"], supplies, 0, 100e-9, 2e9) == pytest.approx(9, rel=1e-6)
    with pytest.raises(ValueError, match="sign"):
        measure.energy_pj_per_bit(data["time"], [(data["vdd"], data["i(vdd)"])], 0, 100e-9, 2e9)


def test_energy_bad_input_raises():
    time = np.linspace(0, 10e-9, 11)
    flat = np.ones_like(time)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [], 0, 10e-9, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [(flat, flat)], 0, 20e-9, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [(flat, flat)], 5e-9, 5e-9, 2e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [(flat, flat[:-1])], 0, 10e-9, 2e9)


RUN_BITS = [1] * 7 + [0] * 5 + [1, 0] + [1] * 5 + [0] * 6 + [1, 0]


def run_signal(bits, offset=0.0):
    """Bit j of a run (from 0) settles at 0.1 V + 20 mV x j, so only a run's last bit reaches its full level."""
    time = np.arange(0, (len(bits) + 4) * UI, 5e-12)
    levels = []
    position = 0
    for k, bit in enumerate(bits):
        position = position + 1 if k and bits[k - 1] == bit else 0
        levels.append((1 if bit else -1) * (0.1 + 0.02 * position) + offset)
    slots = np.clip(((time - UI) // UI).astype(int), 0, len(bits) - 1)
    return time, np.asarray(levels)[slots]


def test_pad_symmetry_known_answer():
    time, wave = run_signal(RUN_BITS)
    high, low, asymmetry = measure.pad_symmetry(time, wave, UI, UI, RUN_BITS)
    assert high == pytest.approx((0.22 + 0.18) / 2)
    assert low == pytest.approx(-(0.18 + 0.20) / 2)
    assert asymmetry == pytest.approx(0.01 / 0.39)
    flipped = [1 - bit for bit in RUN_BITS]
    time, wave = run_signal(flipped)
    high, low, asymmetry = measure.pad_symmetry(time, wave, UI, UI, flipped)
    assert (high, low) == (pytest.approx(0.19), pytest.approx(-0.20))


def test_pad_symmetry_offset_and_run_length():
    time, wave = run_signal(RUN_BITS, offset=0.02)
    _, _, asymmetry = measure.pad_symmetry(time, wave, UI, UI, RUN_BITS)
    assert asymmetry == pytest.approx(0.05 / 0.39)
    high, low, asymmetry = measure.pad_symmetry(time, wave, UI, UI, RUN_BITS, min_run=6)
    assert high == pytest.approx(0.22 + 0.02)
    assert low == pytest.approx(-0.20 + 0.02)
    assert asymmetry == pytest.approx(0.06 / 0.42)


def test_pad_symmetry_bad_input_raises():
    time, wave = run_signal(RUN_BITS)
    with pytest.raises(ValueError):
        measure.pad_symmetry(time, -wave, UI, UI, RUN_BITS)
    with pytest.raises(ValueError):
        measure.pad_symmetry(time, wave, UI, UI, [0, 1] * 15)
    with pytest.raises(ValueError):
        measure.pad_symmetry(time, wave, UI, UI, RUN_BITS, min_run=8)
    with pytest.raises(ValueError):
        measure.pad_symmetry(time, wave[:-1], UI, UI, RUN_BITS)


def test_latency_of_a_known_word():
    from model.measure import latency_ui
    ui = 500e-12
    pad_first = 6.4e-9
    edge = pad_first + 30 * ui + 13.5 * ui
    assert latency_ui(edge, pad_first, 30, ui) == pytest.approx(13.5)
    assert latency_ui(edge + 127 * ui, pad_first, 30, ui) == pytest.approx(13.5)
    assert latency_ui(edge, pad_first, 31, ui) == pytest.approx(12.5)


def test_latency_rejects_an_edge_before_its_bit_and_a_bad_offset():
    from model.measure import latency_ui
    with pytest.raises(ValueError):
        latency_ui(1e-9, 6e-9, 0, 500e-12)
    with pytest.raises(ValueError):
        latency_ui(80e-9, 6e-9, 127, 500e-12)


def gaussian(offsets, centre, sigma, amplitude=1.0):
    return amplitude * np.exp(-0.5 * ((offsets - centre) / sigma) ** 2)


def test_peak_distortion_centre_of_a_clean_pulse():
    from model.measure import peak_distortion_centre
    offsets = np.arange(0, 20e-9, 1e-12)
    response = gaussian(offsets, 1.4e-9, 80e-12, 0.3)
    offset, opening = peak_distortion_centre(offsets, response, 500e-12)
    assert offset == pytest.approx(1.4e-9, abs=3e-12)
    assert opening == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_distortion_counts_a_post_cursor_of_either_sign(sign):
    from model.measure import peak_distortion_centre
    offsets = np.arange(0, 20e-9, 1e-12)
    response = gaussian(offsets, 1.4e-9, 80e-12, 0.3) + gaussian(offsets, 1.9e-9, 80e-12, sign * 0.06)
    offset, opening = peak_distortion_centre(offsets, response, 500e-12)
    assert opening == pytest.approx(0.24, abs=0.01)
    assert offset < 1.4e-9 + 1e-12


def test_peak_distortion_centre_moves_away_from_the_larger_tail():
    from model.measure import peak_distortion_centre
    offsets = np.arange(0, 20e-9, 1e-12)
    main = gaussian(offsets, 1.4e-9, 150e-12, 0.3)
    early, _ = peak_distortion_centre(offsets, main + gaussian(offsets, 2.0e-9, 150e-12, 0.1), 500e-12)
    late, _ = peak_distortion_centre(offsets, main + gaussian(offsets, 0.8e-9, 150e-12, 0.1), 500e-12)
    assert early < 1.4e-9 < late


def test_peak_distortion_rejects_garbled_input():
    from model.measure import peak_distortion_centre
    with pytest.raises(ValueError):
        peak_distortion_centre(np.arange(10.0), np.arange(9.0), 500e-12)
    with pytest.raises(ValueError):
        peak_distortion_centre(np.arange(10.0), np.full(10, np.nan), 500e-12)


@pytest.mark.parametrize("offset", [0.0, 0.3 * UI, -0.4 * UI])
def test_bit_boundary_finds_the_crossings(offset):
    bits = prbs7(127)
    t_first = 3e-9
    time = np.arange(0, t_first + 130 * UI, 1e-12)
    wave = nrz(time, bits, t_first, 40e-12)
    boundary = measure.bit_boundary(time, wave, UI, t_first + offset, bits)
    assert boundary == pytest.approx(t_first, abs=3e-12)


def test_bit_boundary_of_a_closed_eye_fails():
    bits = prbs7(127)
    time = np.arange(0, 3e-9 + 130 * UI, 1e-12)
    noise = np.random.default_rng(1).normal(0, 1, len(time))
    with pytest.raises(ValueError):
        measure.bit_boundary(time, noise, UI, 3e-9, bits)


def test_errors_at_alignment_counts_against_the_given_offset():
    pattern = prbs7(127)
    stream = [pattern[(5 + i) % 127] for i in range(40 * 8)]
    words = [stream[8 * k:8 * k + 8] for k in range(40)]
    later = list(range(30, 40))
    assert measure.errors_at_alignment([words[k] for k in later], later, 5, pattern) == (0, 80)

    # one bit slipped: the same words read against the old alignment are wrong about half the time
    slipped = [pattern[(6 + i) % 127] for i in range(40 * 8)]
    moved = [slipped[8 * k:8 * k + 8] for k in later]
    errors, compared = measure.errors_at_alignment(moved, later, 5, pattern)
    assert compared == 80 and 20 < errors < 60

    # the indices place each word, so swapping two words is caught
    swapped = [words[31], words[30]]
    assert measure.errors_at_alignment(swapped, [30, 31], 5, pattern)[0] > 0


def test_errors_at_alignment_rejects_garbled_input():
    pattern = prbs7(127)
    with pytest.raises(ValueError):
        measure.errors_at_alignment([[0, 1, 1]], [0, 1], 0, pattern)
    with pytest.raises(ValueError):
        measure.errors_at_alignment([[0, 1, 1], [0, 1]], [0, 1], 0, pattern)
    with pytest.raises(ValueError):
        measure.errors_at_alignment([[0, 2, 1]], [0], 0, pattern)
    with pytest.raises(ValueError):
        measure.errors_at_alignment([], [], 0, pattern)


@pytest.mark.parametrize("aperture", [0.0, 40e-12])
def test_sample_phase_of_a_steady_clock(aperture):
    ui = 500e-12
    edges = 3e-9 + 120e-12 + 2 * ui * np.arange(20)
    assert measure.sample_phase(edges, aperture, 3e-9, ui) == pytest.approx(120e-12 + aperture)


def test_sample_phase_near_the_slot_edge_is_not_split():
    ui = 500e-12
    edges = 2 * ui * np.arange(1, 11) + np.where(np.arange(10) < 7, -5e-12, 15e-12)
    assert measure.sample_phase(edges, 0.0, 0.0, ui) == pytest.approx(ui - 5e-12)
    assert measure.sample_phase(edges, 10e-12, 0.0, ui) == pytest.approx(5e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, float("nan")], [0.0, 1.15e-9, 2.0e-9]])
def test_sample_phase_rejects_garbled_edges(edges):
    with pytest.raises(ValueError):
        measure.sample_phase(edges, 0.0, 0.0, 500e-12)
