from typing import NamedTuple

import numpy as np

from model import measure

FINE_STEPS = 500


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
