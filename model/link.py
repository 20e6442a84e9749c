import json
from collections import deque
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model import measure, prbs

PATTERN = np.array(prbs.prbs7(prbs.PERIOD))
SYMBOLS = 2.0 * PATTERN - 1.0
WORD_BITS = 16
CODES = 32
LEVEL_CODES = 128
TRIM_LIMIT = 31
SLICERS = ("de", "do", "ee", "eo")
PERIOD_UI = 2.0
UI_NS = 0.5


def _cubic_kernel(x):
    # keys cubic convolution kernel, 1 at zero and 0 at every other whole UI
    x = np.abs(x)
    a = -0.5
    near = (a + 2) * x ** 3 - (a + 3) * x ** 2 + 1
    far = a * x ** 3 - 5 * a * x ** 2 + 8 * a * x - 4 * a
    return np.where(x < 1, near, np.where(x < 2, far, 0.0))


def _narrow_pulse(offsets, h0_mv, cursors, lobe_ui, tail_slope_mv_ui):
    """Main lobe of half-width lobe_ui and flat-topped cursor windows, peak at offset 0.

    Each window holds its cursor within 0.3 UI of its whole UI and tapers to zero at 0.7 UI. Half of
    tail_slope_mv_ui tilts the pre-cursor upward and half the post-cursor downward, so h-1 - h1
    rises by tail_slope_mv_ui a UI near the main cursor.
    """
    pulse = np.where(np.abs(offsets) < lobe_ui, h0_mv * np.cos(np.pi * offsets / (2 * lobe_ui)) ** 2, 0.0)
    tilts = {-1: tail_slope_mv_ui / 2, 1: -tail_slope_mv_ui / 2}
    for k, ratio in cursors.items():
        if k == 0:
            continue
        distance = np.abs(offsets - k)
        taper = np.where(distance <= 0.3, 1.0,
                         np.where(distance < 0.7, np.cos(np.pi * (distance - 0.3) / 0.8) ** 2, 0.0))
        pulse = pulse + (h0_mv * ratio + tilts.get(k, 0.0) * (offsets - k)) * taper
    return pulse


def _real_poles(values, step_ui, poles_ghz):
    """Samples passed through first-order low-pass sections, one a pole."""
    for frequency in poles_ghz:
        if not frequency > 0:
            raise ValueError(f"a pole must lie above 0 GHz, got {frequency}")
        decay = np.exp(-2 * np.pi * frequency * UI_NS * step_ui)
        filtered = np.empty_like(values)
        state = 0.0
        for index, value in enumerate(values):
            state = decay * state + (1 - decay) * value
            filtered[index] = state
        values = filtered
    return values


def limiter(values, limit, sharpness):
    """Odd soft clip, linear near zero and tending to +-limit, harder as sharpness rises."""
    if limit <= 0:
        return values
    return values / (1 + np.abs(values / limit) ** sharpness) ** (1 / sharpness)


@dataclass
class LinkParameters:
    pulse_mv: list
    pulse_start_ui: float
    pulse_step_ui: float
    pi_phase_ui: list
    pi_phase_odd_ui: list
    level_mv: list
    offset_mv: dict
    trim_step_mv: dict
    limit_mv: float = 0.0
    limit_sharpness: float = 2.0
    output_limit_mv: float = 0.0
    output_limit_sharpness: float = 2.0
    post_taps: list = field(default_factory=lambda: [1.0])
    slicer_noise_mv: float = 0.0
    front_noise_mv: float = 0.0
    rj_rms_ui: float = 0.0
    dj_pp_ui: float = 0.0
    cal_feedthrough: float = 0.0
    clock_start_ns: float = 0.0
    ctle_restart_ns: float = 0.0
    control_latency_words: int = 1
    decision_latency_words: int = 2
    tap_kick_mv: float = 44.0
    tap_time_constant_ns: float = 2.2
    source: str = "synthetic"

    def __post_init__(self):
        self.check()

    def check(self):
        pulse = np.asarray(self.pulse_mv, dtype=float)
        if pulse.ndim != 1 or len(pulse) < 4 or not np.all(np.isfinite(pulse)):
            raise ValueError("pulse_mv must be a finite list of at least four samples")
        if not 0 < self.pulse_step_ui <= 0.25:
            raise ValueError(f"pulse_step_ui must lie in (0, 0.25], got {self.pulse_step_ui}")
        for name in ("pi_phase_ui", "pi_phase_odd_ui"):
            table = np.asarray(getattr(self, name), dtype=float)
            if table.shape != (CODES,) or not np.all(np.isfinite(table)):
                raise ValueError(f"{name} must hold {CODES} finite phases")
            if np.any(np.diff(table) <= 0) or table[-1] - table[0] >= PERIOD_UI:
                raise ValueError(f"{name} must rise with the code and span less than one clock period")
        levels = np.asarray(self.level_mv, dtype=float)
        if levels.shape != (LEVEL_CODES,) or not np.all(np.isfinite(levels)):
            raise ValueError(f"level_mv must hold {LEVEL_CODES} finite levels")
        for name in ("offset_mv", "trim_step_mv"):
            table = getattr(self, name)
            if not isinstance(table, dict) or set(table) != set(SLICERS):
                raise ValueError(f"{name} must name exactly the slicers {', '.join(SLICERS)}")
            if not all(np.isfinite(float(value)) for value in table.values()):
                raise ValueError(f"{name} holds a non-finite value")
        taps = np.asarray(self.post_taps, dtype=float)
        if taps.ndim != 1 or len(taps) == 0 or not np.all(np.isfinite(taps)):
            raise ValueError("post_taps must be a non-empty finite list")
        for name in ("limit_sharpness", "output_limit_sharpness"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("limit_mv", "output_limit_mv", "slicer_noise_mv", "front_noise_mv", "rj_rms_ui", "dj_pp_ui",
                     "clock_start_ns", "ctle_restart_ns", "tap_kick_mv", "tap_time_constant_ns"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be finite and not negative, got {value}")
        for name in ("control_latency_words", "decision_latency_words"):
            value = getattr(self, name)
            if int(value) != value or value < 0:
                raise ValueError(f"{name} must be a whole number of words, got {value}")

    @classmethod
    def synthetic(cls, h0_mv=300.0, hm1_ratio=0.05, h1_ratio=-0.10, h2_ratio=0.0, delay_ui=2.0,
                  pi_start_ui=0.0, odd_skew_ui=0.0, level_lsb_mv=4.0, offsets_mv=(0.0, 0.0, 0.0, 0.0),
                  trim_step_mv=2.5, limit_mv=0.0, output_limit_mv=0.0, slicer_noise_mv=1.0, front_noise_mv=0.0,
                  rj_rms_ui=0.0, dj_pp_ui=0.0, cal_feedthrough=0.0, clock_start_ns=0.0, ctle_restart_ns=0.0,
                  control_latency_words=1, decision_latency_words=2, lobe_ui=None, tail_slope_mv_ui=0.0,
                  poles_ghz=(), tap_kick_mv=44.0, tap_time_constant_ns=2.2):
        step = 1 / 64
        start = delay_ui - 4.0
        offsets = start + step * np.arange(int(round(9.0 / step)) + 1)
        cursors = {-1: hm1_ratio, 0: 1.0, 1: h1_ratio, 2: h2_ratio}

        # the cubic kernel spans +-2 UI, and a narrow lobe ends lobe_ui from its peak
        if lobe_ui is None:
            if tail_slope_mv_ui:
                raise ValueError("a tail slope needs a narrow lobe")
            pulse = sum(h0_mv * ratio * _cubic_kernel(offsets - delay_ui - k) for k, ratio in cursors.items())
        elif 0.5 <= lobe_ui < 1.0:
            pulse = _narrow_pulse(offsets - delay_ui, h0_mv, cursors, lobe_ui, tail_slope_mv_ui)
        else:
            raise ValueError(f"lobe_ui must lie in [0.5, 1), got {lobe_ui}")
        pulse = _real_poles(pulse, step, poles_ghz)
        codes = np.arange(CODES)
        phases = pi_start_ui + codes * PERIOD_UI / CODES
        return cls(
            pulse_mv=[float(value) for value in pulse],
            pulse_start_ui=float(start),
            pulse_step_ui=step,
            pi_phase_ui=[float(value) for value in phases],
            pi_phase_odd_ui=[float(value) for value in phases + 1.0 + odd_skew_ui],
            level_mv=[float(level_lsb_mv * code) for code in range(LEVEL_CODES)],
            offset_mv=dict(zip(SLICERS, (float(value) for value in offsets_mv))),
            trim_step_mv={name: float(trim_step_mv) for name in SLICERS},
            limit_mv=float(limit_mv),
            output_limit_mv=float(output_limit_mv),
            slicer_noise_mv=float(slicer_noise_mv),
            front_noise_mv=float(front_noise_mv),
            rj_rms_ui=float(rj_rms_ui),
            dj_pp_ui=float(dj_pp_ui),
            cal_feedthrough=float(cal_feedthrough),
            clock_start_ns=float(clock_start_ns),
            ctle_restart_ns=float(ctle_restart_ns),
            control_latency_words=int(control_latency_words),
            decision_latency_words=int(decision_latency_words),
            tap_kick_mv=float(tap_kick_mv),
            tap_time_constant_ns=float(tap_time_constant_ns),
            source="synthetic",
        )

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        values = json.loads(Path(path).read_text())
        if not isinstance(values, dict):
            raise ValueError(f"{path} holds no parameter table")
        known = {item.name for item in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ValueError(f"{path} has unknown parameters: {', '.join(sorted(unknown))}")
        return cls(**values)

    def table(self):
        """Noiseless slicer input in mV over one PRBS7 period, on the pulse grid from pulse_start_ui."""
        step = self.pulse_step_ui
        points = int(round(1 / step))
        if abs(points * step - 1) > 1e-9:
            raise ValueError(f"pulse_step_ui must divide one UI, got {step}")
        length = prbs.PERIOD * points
        pulse = np.zeros(length)
        samples = np.asarray(self.pulse_mv, dtype=float)
        np.add.at(pulse, np.arange(len(samples)) % length, samples)
        symbols = np.zeros(length)
        symbols[::points] = SYMBOLS
        linear = np.fft.irfft(np.fft.rfft(symbols) * np.fft.rfft(pulse), length)
        linear = limiter(linear, self.limit_mv, self.limit_sharpness)
        taps = np.zeros(length)
        given = np.asarray(self.post_taps, dtype=float)
        np.add.at(taps, np.arange(len(given)) % length, given)
        output = np.fft.irfft(np.fft.rfft(linear) * np.fft.rfft(taps), length)
        return limiter(output, self.output_limit_mv, self.output_limit_sharpness)

    def slicer_input(self, positions, table=None):
        """Noiseless differential slicer input in mV at transmitter positions in UI (bit k starts at k)."""
        table = self.table() if table is None else table
        grid = (np.asarray(positions, dtype=float) - self.pulse_start_ui) / self.pulse_step_ui
        low = np.floor(grid)
        fraction = grid - low
        index = low.astype(np.int64) % len(table)
        return table[index] * (1 - fraction) + table[(index + 1) % len(table)] * fraction

    def sample_phase_ui(self, code, odd=False):
        table = self.pi_phase_odd_ui if odd else self.pi_phase_ui
        turns, index = divmod(int(code), CODES)
        return float(table[index]) + PERIOD_UI * turns

    def first_slot(self):
        """Start of the slot of bit 0 at the slicers, half a UI before the whole UI nearest the pulse peak."""
        pulse = np.asarray(self.pulse_mv, dtype=float)
        peak = self.pulse_start_ui + self.pulse_step_ui * int(np.argmax(pulse))
        return float(np.floor(peak) - 0.5)

    def eye(self, phase_step_ui=1 / 128):
        """Noiseless eye at the data slicers, as measure.eye finds it on the transistor lane."""
        first = self.first_slot()
        grid_step = phase_step_ui / 2
        count = 3 * prbs.PERIOD
        time = np.arange(first - 1.0, first + count + 1.0, grid_step)
        signal = self.slicer_input(time)
        bits = PATTERN[np.arange(count) % prbs.PERIOD]
        result = measure.eye(time, signal, 1.0, first, bits, phase_step_ui)
        result["first"] = float(first)
        result["centre"] = float(first + (result["left_edge"] + result["right_edge"]) / 2)
        return result

    def balance(self, offsets_ui=(-0.1, 0.0, 0.1)):
        """h-1 - h1 of the pulse in mV at offsets from the centre of the eye, in UI."""
        if self.limit_mv or self.output_limit_mv or list(self.post_taps) != [1.0]:
            raise ValueError("the balance is read from a linear pulse without limiters or later taps")
        pulse = np.asarray(self.pulse_mv, dtype=float)
        times = self.pulse_start_ui + self.pulse_step_ui * np.arange(len(pulse))
        peak = times[int(np.argmax(pulse))]
        centre = self.eye()["centre"]
        main = centre - np.round(centre - peak) + np.asarray(offsets_ui, dtype=float)
        if main.min() - 1 < times[0] or main.max() + 1 > times[-1]:
            raise ValueError("the pulse does not reach one UI either side of the eye centre")
        return np.interp(main - 1, times, pulse) - np.interp(main + 1, times, pulse)

    def balance_slope_mv_ui(self, span_ui=0.1):
        """Slope of h-1 - h1 through the eye centre, fitted over +-span_ui."""
        offsets = np.linspace(-span_ui, span_ui, 9)
        return float(np.polyfit(offsets, self.balance(offsets), 1)[0])

    def error_rate_exponent(self, phase, threshold_mv=0.0, points=121):
        """-log10 of the estimated error rate of a data slicer sampling at phase (UI, bit k starts at k).

        The noise is Gaussian, and the jitter is dual-Dirac at +-dj/2 convolved with a Gaussian.
        """
        sigma = float(np.hypot(self.slicer_noise_mv, self.front_noise_mv))
        if sigma <= 0:
            raise ValueError("an error rate needs a noise figure above zero")
        if self.rj_rms_ui > 0:
            offsets = np.linspace(-7, 7, points) * self.rj_rms_ui
            weights = np.exp(-0.5 * (offsets / self.rj_rms_ui) ** 2)
        else:
            offsets, weights = np.zeros(1), np.ones(1)
        jitter = np.concatenate((offsets - self.dj_pp_ui / 2, offsets + self.dj_pp_ui / 2))
        log_weights = np.log(np.concatenate((weights, weights)) / (2 * weights.sum()))
        positions = phase + np.arange(prbs.PERIOD)[:, None] + jitter[None, :]
        values = self.slicer_input(positions) - threshold_mv
        # a sample decides the bit whose slot of the eye holds it
        shift = int(np.floor(phase - self.first_slot()))
        signs = SYMBOLS[(np.arange(prbs.PERIOD) + shift) % prbs.PERIOD][:, None]
        log_error = log_ndtr(-signs * values / sigma)
        per_bit = logsumexp(log_error + log_weights[None, :], axis=1)
        log_rate = logsumexp(per_bit) - np.log(prbs.PERIOD)
        return float(-log_rate / np.log(10))


class Link:
    def __init__(self, parameters, ppm=0.0, start_phase_ui=0.0, seed=1):
        parameters.check()
        self.parameters = parameters
        self.ppm = float(ppm)
        self.start_phase_ui = float(start_phase_ui)
        self.rng = np.random.default_rng(seed)
        self.sample = 0
        self.drift = 0.0
        self.code = 0
        self.last = {"even": (0, 0), "odd": (0, 0)}
        self.clock_wait_ui = 0.0
        self.ctle_wait_ui = 0.0
        self.taps = (0, 0)
        self.kicked_words = 0
        reset = self._controls(0, 0, 0, (0, 0, 0, 0), 1, 0, 0)
        self.pending = deque([reset] * parameters.control_latency_words)
        empty = ([0] * WORD_BITS, [0] * WORD_BITS)
        self.delivery = deque([empty] * parameters.decision_latency_words)
        self.waveform = parameters.table()
        self._centre = None

    @staticmethod
    def _controls(pi_code, level_e, level_o, trims, ck_en, cal, pd):
        if int(pi_code) != pi_code or not 0 <= pi_code < CODES:
            raise ValueError(f"pi_code must be 0..{CODES - 1}, got {pi_code}")
        for name, level in (("level_e", level_e), ("level_o", level_o)):
            if int(level) != level or not 0 <= level < LEVEL_CODES:
                raise ValueError(f"{name} must be 0..{LEVEL_CODES - 1}, got {level}")
        trims = tuple(trims)
        if len(trims) != 4 or any(int(t) != t or abs(t) > TRIM_LIMIT for t in trims):
            raise ValueError(f"trims must be four integers within +-{TRIM_LIMIT}, got {trims}")
        for name, flag in (("ck_en", ck_en), ("cal", cal), ("pd", pd)):
            if flag not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, got {flag}")
        return {"pi_code": int(pi_code), "level_e": int(level_e), "level_o": int(level_o),
                "trims": dict(zip(SLICERS, (int(t) for t in trims))), "ck_en": ck_en, "cal": cal, "pd": pd}

    def advance(self, words):
        """Let words pass without decisions, as the drift does."""
        self.drift += self.ppm * 1e-6 * WORD_BITS * int(words)
        self.sample += WORD_BITS * int(words)

    def drift_ui(self, sample=None):
        """Drift at a sample, accumulated word by word, so that ppm may change between words."""
        sample = self.sample if sample is None else sample
        return self.drift + self.ppm * 1e-6 * (sample - self.sample)

    def position(self, code, sample, odd=False):
        """Transmitter position of a sampling instant in UI, without jitter."""
        theta = self.parameters.sample_phase_ui(code, odd)
        return sample - (1.0 if odd else 0.0) + theta - self.start_phase_ui + self.drift_ui(sample)

    def centre(self):
        if self._centre is None:
            self._centre = self.parameters.eye()["centre"]
        return self._centre

    def phase_error_ui(self, pi_code):
        position = self.position(pi_code % CODES, self.sample)
        return float((position - self.centre() + 0.5) % 1.0 - 0.5)

    def eye_centre_code(self):
        errors = [abs(self.phase_error_ui(code)) for code in range(CODES)]
        return int(np.argmin(np.round(errors, 9)))

    def _step_code(self, code):
        delta = (code - self.code % CODES + CODES // 2) % CODES - CODES // 2
        self.code += delta

    def word(self, pi_code, level_e, level_o, trims, ck_en=1, cal=0, pd=0):
        self.pending.append(self._controls(pi_code, level_e, level_o, trims, ck_en, cal, pd))
        controls = self.pending.popleft()
        self._step_code(controls["pi_code"])
        self.delivery.append(self._decide(controls))
        return self.delivery.popleft()

    def _decide(self, controls):
        p = self.parameters
        samples = self.sample + np.arange(WORD_BITS)
        odd = samples % 2 == 1
        theta = np.where(odd, p.sample_phase_ui(self.code, True) - 1.0, p.sample_phase_ui(self.code))
        positions = samples + theta - self.start_phase_ui + self.drift_ui(samples)
        edges = WORD_BITS // 2
        jitter = np.zeros(edges)
        if p.rj_rms_ui > 0:
            jitter += self.rng.normal(0.0, p.rj_rms_ui, edges)
        if p.dj_pp_ui > 0:
            jitter += p.dj_pp_ui / 2 * self.rng.choice((-1.0, 1.0), edges)
        # ck0 and ck180 come from one interpolator, so both edges of a pair share the jitter draw
        positions = positions + np.repeat(jitter, 2)
        self.drift = self.drift_ui(self.sample + WORD_BITS)
        self.sample += WORD_BITS

        # after pd the CTLE output is taken as absent until it has settled, and after ck_en the
        # latches hold until the first slicer-clock edge
        signal = p.slicer_input(positions, self.waveform)
        within = np.arange(WORD_BITS)
        if controls["pd"]:
            signal = np.zeros(WORD_BITS)
            self.ctle_wait_ui = p.ctle_restart_ns / UI_NS
        else:
            signal = np.where(within < self.ctle_wait_ui, 0.0, signal)
            self.ctle_wait_ui = max(0.0, self.ctle_wait_ui - WORD_BITS)
        if controls["cal"]:
            signal = p.cal_feedthrough * signal
        if p.front_noise_mv > 0:
            signal = signal + self.rng.normal(0.0, p.front_noise_mv, WORD_BITS)
        stopped = within < (WORD_BITS if not controls["ck_en"] else self.clock_wait_ui)
        if controls["ck_en"]:
            self.clock_wait_ui = max(0.0, self.clock_wait_ui - WORD_BITS)
        else:
            self.clock_wait_ui = p.clock_start_ns / UI_NS

        # a level code change settles with the DAC's time constant, and it kicks the other tap for the
        # first two samples of that tap's slicer in the word
        taps = (controls["level_e"], controls["level_o"])
        tap_shift = [np.zeros(WORD_BITS), np.zeros(WORD_BITS)]
        if taps != self.taps:
            self.kicked_words += 1
            instants = (within + 0.5) * UI_NS
            for tap in (0, 1):
                step = p.level_mv[taps[tap]] - p.level_mv[self.taps[tap]]
                if step:
                    tap_shift[tap] -= step * np.exp(-instants / p.tap_time_constant_ns)
                    other = within[(within % 2) != tap][:2]
                    tap_shift[1 - tap][other] += np.sign(step) * p.tap_kick_mv
            self.taps = taps

        data, err = [], []
        for k in range(WORD_BITS):
            phase = "odd" if odd[k] else "even"
            if stopped[k]:
                decision = self.last[phase]
            else:
                data_name, error_name = ("do", "eo") if odd[k] else ("de", "ee")
                level = p.level_mv[controls["level_o" if odd[k] else "level_e"]]
                noise = self.rng.normal(0.0, p.slicer_noise_mv, 2) if p.slicer_noise_mv > 0 else (0.0, 0.0)
                data_threshold = p.offset_mv[data_name] + controls["trims"][data_name] * p.trim_step_mv[data_name]
                error_threshold = (level + tap_shift[int(odd[k])][k] + p.offset_mv[error_name]
                                   + controls["trims"][error_name] * p.trim_step_mv[error_name])
                decision = (int(signal[k] + noise[0] > data_threshold), int(signal[k] + noise[1] > error_threshold))
                self.last[phase] = decision
            data.append(decision[0])
            err.append(decision[1])
        return data, err
