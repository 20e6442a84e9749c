from typing import NamedTuple

import numpy as np

from model import measure
from model.link import limiter

FINE_STEPS = 500
LINK_BITS = 127
LINK_PULSE_BIT = 40


class Cursors(NamedTuple):
    pre: float
    main: float
    post: float


def _pulse(offsets, response, ui):
    offsets, response = measure._waveform(offsets, response)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets do not increase")
    if not ui > 0:
        raise ValueError("ui must be positive")
    return offsets, response


def _inside(offsets, start, stop, what):
    if start < offsets[0] or stop > offsets[-1]:
        raise ValueError(f"{what} reaches outside the pulse response ({offsets[0]:.4e} to {offsets[-1]:.4e} s)")


def cursors(offsets, response, ui, centre):
    """h-1, h0 and h1 of a sampled single-bit response, h0 taken at centre."""
    offsets, response = _pulse(offsets, response, ui)
    _inside(offsets, centre - ui, centre + ui, "a cursor")
    pre, main, post = np.interp([centre - ui, centre, centre + ui], offsets, response)
    return Cursors(float(pre), float(main), float(post))


def balance_slope(offsets, response, ui, centre, half_width=0.1):
    """Least-squares slope of h-1 - h1 against sampling phase over centre +- half_width UI, per UI.

    A pulse whose pre-cursor side rises and post-cursor side falls gives a positive slope.
    """
    offsets, response = _pulse(offsets, response, ui)
    if not 0 < half_width <= 0.5:
        raise ValueError(f"half_width must lie in (0, 0.5] UI, got {half_width}")
    _inside(offsets, centre - (1 + half_width) * ui, centre + (1 + half_width) * ui, "the balance slope window")
    phases = np.linspace(-half_width, half_width, 2 * FINE_STEPS + 1)
    times = centre + phases * ui
    balance = np.interp(times - ui, offsets, response) - np.interp(times + ui, offsets, response)
    slope, _ = np.polyfit(phases, balance, 1)
    return float(slope)


def eye_centre(offsets, response, ui):
    """Peak-distortion centre of the eye opened by this pulse response."""
    offsets, response = _pulse(offsets, response, ui)
    centre, _ = measure.peak_distortion_centre(offsets, response, ui)
    return centre


def mm_lock_offset(offsets, response, ui, centre):
    """Balance point of a plain Mueller-Muller detector nearest to centre, in UI from centre.

    The balance is where response(t - ui) equals response(t + ui).
    """
    offsets, response = _pulse(offsets, response, ui)
    _inside(offsets, centre - 1.5 * ui, centre + 1.5 * ui, "the search for a balance")
    times = centre + np.linspace(-ui / 2, ui / 2, 2 * FINE_STEPS + 1)
    difference = np.interp(times - ui, offsets, response) - np.interp(times + ui, offsets, response)

    roots = list(times[difference == 0])
    change = np.nonzero(difference[:-1] * difference[1:] < 0)[0]
    for index in change:
        d0, d1 = difference[index], difference[index + 1]
        roots.append(times[index] + d0 * (times[index + 1] - times[index]) / (d0 - d1))
    if not roots:
        raise ValueError("no Mueller-Muller balance lies within 0.5 UI of the centre")
    nearest = min(roots, key=lambda root: abs(root - centre))
    return float((nearest - centre) / ui)


def link_pulse(parameters, ui):
    """The model's slicer input for one +1 bit against a run of -1 bits, as (offsets from the bit, response / 2) in V."""
    step = parameters.pulse_step_ui
    points = int(round(1 / step))
    if abs(points * step - 1) > 1e-9:
        raise ValueError(f"pulse_step_ui must divide one UI, got {step}")
    length = LINK_BITS * points
    samples = np.asarray(parameters.pulse_mv, dtype=float)
    linear_pulse = np.zeros(length)
    np.add.at(linear_pulse, np.arange(len(samples)) % length, samples)
    given = np.asarray(parameters.post_taps, dtype=float)
    taps = np.zeros(length)
    np.add.at(taps, np.arange(len(given)) % length, given)

    # the same chain as the model's table, with its limiters, on a chosen pattern
    def slicer_input(symbols):
        spread = np.zeros(length)
        spread[::points] = symbols
        linear = np.fft.irfft(np.fft.rfft(spread) * np.fft.rfft(linear_pulse), length)
        linear = limiter(linear, parameters.limit_mv, parameters.limit_sharpness)
        output = np.fft.irfft(np.fft.rfft(linear) * np.fft.rfft(taps), length)
        return limiter(output, parameters.output_limit_mv, parameters.output_limit_sharpness)

    baseline = -np.ones(LINK_BITS)
    single = baseline.copy()
    single[LINK_PULSE_BIT] = 1.0
    response = (slicer_input(single) - slicer_input(baseline)) / 2 * 1e-3
    offsets = (parameters.pulse_start_ui + step * np.arange(length) - LINK_PULSE_BIT) * ui
    return offsets, response
