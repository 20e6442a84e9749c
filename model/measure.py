import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _bits(bits, name="bits"):
    array = np.asarray(bits)
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} must be a non-empty sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def crossings(t, v, level, edge):
    """Times where v crosses level on 'rise' or 'fall' edges, linearly interpolated."""
    t, v = _waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def sample_phase(clock_edges, aperture, t_first, ui):
    """Median sampling instant within the bit slot, from clock edges plus the slicer aperture.

    Slot phases are taken from t_first modulo ui. Edges whose phases spread over more than
    a quarter UI do not give one sampling instant and raise.
    """
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise ValueError("at least two finite clock edges are needed")
    if ui <= 0 or not np.isfinite(aperture):
        raise ValueError("ui must be positive and the aperture finite")
    phases = (edges + aperture - t_first) % ui
    # unwrap around the circular mean so that a phase near the slot edge is not split
    centre = float(np.angle(np.mean(np.exp(2j * np.pi * phases / ui)))) * ui / (2 * np.pi)
    phases = phases + ui * np.round((centre - phases) / ui)
    if np.ptp(phases) > ui / 4:
        raise ValueError(f"clock edges spread over {np.ptp(phases) / ui:.2f} UI")
    return float(np.median(phases)) % ui


def sample_bus(t, signals, clock, threshold, edge="rise", delay=0.0, band=None, start=None):
    """The word on a bus at every clock edge (plus delay), skipping edges before start.

    The clock and the bits share one threshold. A bit within ``band`` of the
    threshold at the sampling time raises, and the band defaults to a third of
    the threshold (0.3 V for a 0.9 V threshold).
    """
    if band is None:
        band = abs(threshold) / 3
    if not signals:
        raise ValueError("no bus signals given")
    t, clock = _waveform(t, clock)
    waves = [_waveform(t, signal)[1] for signal in signals]
    times = crossings(t, clock, threshold, edge)
    if start is not None:
        times = times[times >= start]
    times = times + delay
    if len(times) == 0:
        raise ValueError("the clock has no edge")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("a sampling time lies outside the waveform")
    words = []
    for moment in times:
        word = []
        for bit, wave in enumerate(waves):
            value = np.interp(moment, t, wave)
            if abs(value - threshold) < band:
                raise ValueError(f"bit {bit} undecided at {moment:.4e} s ({value:.3f} V)")
            word.append(int(value > threshold))
        words.append(word)
    return words


def align_and_count(received, pattern_period):
    """Best alignment of received bits with a periodic pattern, by search over every offset.

    Returns (offset, errors, compared), where received[i] is compared with
    pattern_period[(offset + i) % period]. The stream is never inverted to find a match.
    """
    received = _bits(received, "received")
    pattern = _bits(pattern_period, "pattern")
    period = len(pattern)
    if len(received) < period:
        raise ValueError(f"{len(received)} bits received, fewer than one period of {period}")
    positions = np.arange(len(received))
    errors = [int(np.count_nonzero(received != pattern[(offset + positions) % period])) for offset in range(period)]
    offset = int(np.argmin(errors))
    return offset, errors[offset], len(received)


def errors_at_alignment(words, indices, offset, pattern_period):
    """Bit errors of bus words against a periodic pattern at a given alignment.

    Word k carries stream bits indices[k] * width to indices[k] * width + width - 1, its bit 0
    first, and stream bit i is compared with pattern_period[(offset + i) % period], so a
    slipped bit shows as errors instead of being found again by a new search.
    """
    pattern = _bits(pattern_period, "pattern")
    if len(words) == 0 or len(words) != len(indices):
        raise ValueError("need one stream index for each word, and at least one word")
    width = len(words[0])
    errors = 0
    for word, index in zip(words, indices):
        word = _bits(word, "word")
        if len(word) != width or int(index) != index or index < 0:
            raise ValueError("words must share one width and carry whole non-negative indices")
        positions = int(index) * width + np.arange(width)
        errors += int(np.count_nonzero(word != pattern[(offset + positions) % len(pattern)]))
    return errors, len(words) * width


def _bit_samples(t, v, ui, t_first, bits, phase):
    times = t_first + (np.arange(len(bits)) * ui) + phase
    inside = (times >= t[0]) & (times <= t[-1])
    return np.interp(times[inside], t, v), bits[inside]


def eye(t, v, ui, t_first, bits, phase_step, sample_phase=None):
    """Eye of a differential signal whose bit k occupies [t_first + k ui, t_first + (k + 1) ui).

    The phase runs from -ui/2 to 3ui/2 so that an eye near a slot edge is not cut.
    The height at a phase is the lowest 1-sample minus the highest 0-sample. The
    width is the inner eye at zero threshold: the widest run of phases where every
    1-sample is above zero and every 0-sample below it, with its edges
    interpolated between phase steps. The margins are the distances in UI from
    the sampling phase (taken modulo the UI, in the copy nearest the eye) to the
    left and right edges, negative when the phase lies outside.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits)
    if ui <= 0 or phase_step <= 0 or phase_step > ui / 4:
        raise ValueError("ui must be positive and phase_step between 0 and ui/4")
    phases = np.arange(-ui / 2, 1.5 * ui + phase_step / 2, phase_step)
    heights = np.empty(len(phases))
    margins = np.empty(len(phases))
    for index, phase in enumerate(phases):
        samples, sampled = _bit_samples(t, v, ui, t_first, bits, phase)
        ones, zeros = samples[sampled == 1], samples[sampled == 0]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError(f"no 1-bits or no 0-bits inside the waveform at phase {phase:.3e} s")
        heights[index] = ones.min() - zeros.max()
        margins[index] = min(ones.min(), -zeros.max())

    best = int(np.argmax(heights))
    left, right = _widest_open_run(phases, margins)
    result = {
        "phases": phases,
        "heights": heights,
        "height": float(heights[best]),
        "best_phase": float(phases[best]),
        "width_ui": (right - left) / ui,
        "left_edge": left,
        "right_edge": right,
    }
    if sample_phase is not None:
        centre = (left + right) / 2
        phase = sample_phase % ui
        phase += ui * np.round((centre - phase) / ui)
        result["sample_phase"] = float(phase)
        result["height_at_sample"] = float(np.interp(phase, phases, heights))
        result["margin_left_ui"] = (phase - left) / ui
        result["margin_right_ui"] = (right - phase) / ui
    return result


def _widest_open_run(phases, margins):
    is_open = margins > 0
    if not np.any(is_open):
        best = phases[int(np.argmax(margins))]
        return float(best), float(best)
    runs = []
    start = None
    for index, state in enumerate(is_open):
        if state and start is None:
            start = index
        if start is not None and (not state or index == len(is_open) - 1):
            stop = index if state else index - 1
            runs.append((start, stop))
            start = None
    start, stop = max(runs, key=lambda run: _edge(phases, margins, run[1], +1) - _edge(phases, margins, run[0], -1))
    return _edge(phases, margins, start, -1), _edge(phases, margins, stop, +1)


def _edge(phases, margins, index, direction):
    neighbour = index + direction
    if neighbour < 0 or neighbour >= len(phases):
        return float(phases[index])
    inside, outside = margins[index], margins[neighbour]
    fraction = inside / (inside - outside)
    return float(phases[index] + fraction * (phases[neighbour] - phases[index]))


def find_delay(t, v, ui, bits, points_per_ui=64, min_correlation=0.25):
    """t_first of the bit sequence at a node, by correlation with its NRZ waveform.

    The slots land where the signal correlates best with the ideal NRZ waveform,
    which centres a symmetric pulse in its slot. Only delays that keep every bit
    inside the waveform are searched. A normalised correlation below
    min_correlation raises (an inverted or unrelated signal).
    """
    t, v = _waveform(t, v)
    bits = _bits(bits)
    step = ui / points_per_ui
    grid = np.arange(t[0], t[-1], step)
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    template = np.repeat(2.0 * bits - 1.0, points_per_ui)
    lags = len(grid) - len(template) + 1
    if lags < 1:
        raise ValueError("waveform is shorter than the bit sequence")
    size = 1 << int(np.ceil(np.log2(len(grid) + len(template))))
    product = np.fft.rfft(samples, size) * np.conj(np.fft.rfft(template, size))
    correlation = np.fft.irfft(product, size)[:lags]
    energy = np.concatenate(([0.0], np.cumsum(samples ** 2)))
    window = energy[len(template):len(template) + lags] - energy[:lags]
    normalised = correlation / np.sqrt(np.maximum(window, 1e-300) * len(template))
    best = int(np.argmax(normalised))
    if normalised[best] < min_correlation:
        raise ValueError(f"signal does not follow the bits (correlation {normalised[best]:.2f})")

    # refine between grid points on the exact slot integrals of the signal
    integral = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)))
    signs = 2.0 * bits - 1.0
    edges = np.arange(len(bits) + 1) * ui
    candidates = grid[0] + best * step + np.linspace(-step, step, 201)
    candidates = candidates[(candidates >= t[0]) & (candidates + len(bits) * ui <= t[-1])]
    slots = np.diff(np.interp(candidates[:, None] + edges[None, :], t, integral), axis=1)
    return float(candidates[int(np.argmax(slots @ signs))])


def energy_pj_per_bit(t, supplies, t0, t1, bits_per_second):
    """Energy drawn from the supplies over [t0, t1] divided by the bits sent in it, in pJ.

    Each supply is (voltage, current into the circuit). ngspice reports the
    current of a voltage source flowing into its positive terminal through the
    source, which is negative for a source that delivers power, so pass
    -i(vsource). A negative total raises because it points to a sign slip.
    """
    if not supplies:
        raise ValueError("no supplies given")
    if not t1 > t0 or bits_per_second <= 0:
        raise ValueError("need t1 > t0 and a positive bit rate")
    t = np.asarray(t, dtype=float)
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError("integration window lies outside the waveform")
    energy = 0.0
    for voltage, current in supplies:
        _, voltage = _waveform(t, voltage)
        _, current = _waveform(t, current)
        inside = (t > t0) & (t < t1)
        times = np.concatenate(([t0], t[inside], [t1]))
        power = np.interp(times, t, voltage * current)
        energy += float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2)
    if energy < 0:
        raise ValueError(f"supplies deliver negative energy ({energy:.3e} J): check the current sign")
    return energy / ((t1 - t0) * bits_per_second) * 1e12


def pad_symmetry(t, v, ui, t_first, bits, min_run=5):
    """Pad levels at the middle of the last bit of every run of at least min_run equal bits.

    Returns (high_mean, low_mean, asymmetry) with asymmetry = |high + low| / (high - low).
    """
    t, v = _waveform(t, v)
    bits = _bits(bits)
    if min_run < 1:
        raise ValueError("min_run must be at least 1")
    levels = {0: [], 1: []}
    run = 1
    for k in range(len(bits)):
        last = k == len(bits) - 1 or bits[k + 1] != bits[k]
        if last:
            moment = t_first + (k + 0.5) * ui
            if run >= min_run and t[0] <= moment <= t[-1]:
                levels[int(bits[k])].append(np.interp(moment, t, v))
            run = 1
        else:
            run += 1
    if not levels[0] or not levels[1]:
        raise ValueError(f"no run of {min_run} equal bits of each polarity inside the waveform")
    high, low = float(np.mean(levels[1])), float(np.mean(levels[0]))
    if high <= low:
        raise ValueError(f"high level {high:.3f} V is not above low level {low:.3f} V")
    return high, low, abs(high + low) / (high - low)


def latency_ui(edge, pad_first, offset, ui, period=127):
    """Pad-to-bus latency of the bit that a word edge delivers first, in UI.

    The first bit of the word at ``edge`` is pattern bit ``offset`` modulo the
    period; its slot at the pads starts at pad_first + k ui for some k of that
    residue. The latency is taken to the latest such slot that starts before
    the edge, so it lies between 0 and one period.
    """
    if ui <= 0 or period < 1:
        raise ValueError("ui and period must be positive")
    if not 0 <= offset < period:
        raise ValueError(f"offset {offset} lies outside the period {period}")
    slots = np.floor((edge - pad_first - offset * ui) / (period * ui))
    start = pad_first + (offset + slots * period) * ui
    if start < pad_first:
        raise ValueError("the word edge comes before its first bit reached the pads")
    return float((edge - start) / ui)


def peak_distortion_centre(offsets, response, ui, cursors=(-8, 40)):
    """Sampling offset of the widest worst-case opening of a pulse response.

    The pulse response is the node's answer to one symbol against its baseline,
    at the given time offsets from the symbol's start. At each offset within
    half a UI of the peak, the opening is the main cursor less the sum of the
    magnitudes of the other cursors (peak distortion). Returns (offset, opening).
    """
    offsets, response = _waveform(offsets, response)
    if ui <= 0:
        raise ValueError("ui must be positive")
    peak = offsets[int(np.argmax(response))]
    steps = np.arange(cursors[0], cursors[1])
    others = steps[steps != 0]
    best = None
    for offset in np.arange(peak - ui / 2, peak + ui / 2, ui / 250):
        main = np.interp(offset, offsets, response)
        tails = np.interp(offset + ui * others, offsets, response, left=0.0, right=0.0)
        opening = main - np.sum(np.abs(tails))
        if best is None or opening > best[1]:
            best = (float(offset), float(opening))
    return best


def bit_boundary(t, v, ui, t_first, bits, phase_step=2e-12):
    """Time at which bit 0 begins at a node, from the middle of the data crossings.

    The eye centre found by ``eye`` lies half a UI after the crossings, so the
    boundary is t_first plus the centre phase (reduced to one UI) less half a UI.
    """
    result = eye(t, v, ui, t_first, bits, phase_step)
    if result["width_ui"] <= 0:
        raise ValueError("the eye is closed, so the crossings are not defined")
    centre = ((result["left_edge"] + result["right_edge"]) / 2) % ui
    return float(t_first + centre - ui / 2)
