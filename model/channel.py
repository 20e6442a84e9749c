import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import rawfile

# one 50 ohm leg, totals over its length
IMPEDANCE = 50.0
DELAY = 1.0e-9
INDUCTANCE = IMPEDANCE * DELAY
CAPACITANCE = DELAY / IMPEDANCE
DC_RESISTANCE = 5.0
LOSS_TANGENT = 0.02

# 14.1 dB at 1 GHz rather than 14.0, so that the fitted ladder stays at or above 14 dB
SKIN_COEFFICIENT = 6.105e-3

PAD_CAPACITANCE = 200e-15
BOARD_CAPACITANCE = 100e-9
TERMINATION = 50.0
SECTIONS = 24

# ladder fitted by `python3 -m model.channel --fit`, totals over the leg
SKIN_BRANCHES = (
    (9.90034, 1.273e-06),
    (24.9027, 2.88764e-07),
    (46.0153, 7.78159e-08),
    (82.773, 2.0661e-08),
    (298.626, 1.08711e-08),
    (3012.79, 9.89117e-09),
)
DIELECTRIC_BRANCHES = (
    (1835.52, 5.81623e-13),
    (37.2782, 2.97815e-12),
    (22.1988, 5.20083e-13),
)
LINE_CAPACITANCE = 1.89296e-11

# checks
AC_BAND = (10e6, 4e9)
AC_TOLERANCE_DB = 0.5
LOSS_TARGET_DB = 14.0
LOSS_TOLERANCE_DB = 0.2
PULSE_WIDTH = 500e-12
PULSE_EDGE = 20e-12
PULSE_START = 100e-12
PULSE_STOP = 20e-9
PULSE_PEAK_TOLERANCE = 0.03
PULSE_SHAPE_TOLERANCE = 0.03
PULSE_SHIFT_TOLERANCE = 10e-12
NGSPICE_TIMEOUT = 300


class ChannelError(RuntimeError):
    pass


def series_impedance(freq, dc_resistance=None, skin=None):
    """Rdc + Rs sqrt(f) (1 + j) + j w L. The skin term's reactance is the internal inductance."""
    freq = np.asarray(freq, dtype=float)
    dc_resistance = DC_RESISTANCE if dc_resistance is None else dc_resistance
    skin = SKIN_COEFFICIENT if skin is None else skin
    return dc_resistance + skin * np.sqrt(freq) * (1 + 1j) + 2j * np.pi * freq * INDUCTANCE


def shunt_admittance(freq, loss_tangent=None):
    freq = np.asarray(freq, dtype=float)
    loss_tangent = LOSS_TANGENT if loss_tangent is None else loss_tangent
    omega_c = 2 * np.pi * freq * CAPACITANCE
    return omega_c * loss_tangent + 1j * omega_c


def _sinhc(x):
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x * x / 6, np.sinh(safe) / safe)


def _line_abcd(impedance, admittance):
    gamma = np.sqrt(impedance * admittance)
    a = np.cosh(gamma)
    return np.array([[a, impedance * _sinhc(gamma)], [admittance * _sinhc(gamma), a]])


def _series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def _shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def _cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def _power(matrix, count):
    result = matrix
    for _ in range(count - 1):
        result = _cascade(result, matrix)
    return result


def _s21(abcd, termination=TERMINATION):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / termination + c * termination + d)


def analytic_s21(freq, dc_resistance=None, skin=None, loss_tangent=None, termination=TERMINATION):
    """S21 of the distributed RLGC leg between equal resistive terminations."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    abcd = _line_abcd(series_impedance(freq, dc_resistance, skin).astype(complex),
                      shunt_admittance(freq, loss_tangent).astype(complex))
    return _s21(abcd, termination)


def _branch(freq, resistance, reactive, kind):
    omega = 2j * np.pi * freq
    if kind == "rl":
        return omega * reactive * resistance / (resistance + omega * reactive)
    return omega * reactive / (1 + omega * resistance * reactive)


def ladder_networks(freq, skin_branches=None, dielectric_branches=None):
    """Series impedance and shunt admittance of the ladder's loss networks, totals over the leg."""
    freq = np.asarray(freq, dtype=float)
    skin_branches = SKIN_BRANCHES if skin_branches is None else skin_branches
    dielectric_branches = DIELECTRIC_BRANCHES if dielectric_branches is None else dielectric_branches
    impedance = DC_RESISTANCE + np.zeros(freq.shape, dtype=complex)
    for resistance, inductance in skin_branches:
        impedance = impedance + _branch(freq, resistance, inductance, "rl")
    admittance = np.zeros(freq.shape, dtype=complex)
    for resistance, capacitance in dielectric_branches:
        admittance = admittance + _branch(freq, resistance, capacitance, "rc")
    return impedance, admittance


def ladder_s21(freq, skin_branches=None, dielectric_branches=None, line_capacitance=None, sections=SECTIONS):
    """S21 of the netlisted leg: T lines carrying L and the remaining C, with a loss section between each."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    line_capacitance = LINE_CAPACITANCE if line_capacitance is None else line_capacitance
    impedance, admittance = ladder_networks(freq, skin_branches, dielectric_branches)
    omega = 2j * np.pi * freq
    half = _line_abcd(omega * INDUCTANCE / (2 * sections), omega * line_capacitance / (2 * sections))
    section = _cascade(half, _series(impedance / sections), _shunt(admittance / sections), half)
    return _s21(_power(section, sections))


def _fit_branches(freq, target, corners, kind, real_only):
    from scipy.optimize import least_squares, nnls

    def basis(corner_set):
        # unit branches: resistance 1 ohm (rl) or conductance 1 S (rc) at each corner
        omega_ratio = 1j * freq[:, None] / corner_set[None, :]
        return omega_ratio / (1 + omega_ratio)

    def residual(parameters):
        count = len(corners)
        values = basis(np.exp(parameters[count:])) @ np.exp(parameters[:count])
        error = values / target - 1
        return error.real if real_only else np.concatenate([error.real, error.imag])

    matrix = basis(corners) / target[:, None]
    rows = matrix.real if real_only else np.vstack([matrix.real, matrix.imag])
    right = np.ones(len(freq)) if real_only else np.concatenate([np.ones(len(freq)), np.zeros(len(freq))])
    weights, _ = nnls(rows, right)
    weights = np.maximum(weights, 1e-6 * weights.max())
    solution = least_squares(residual, np.concatenate([np.log(weights), np.log(corners)]))
    count = len(corners)
    weights, corners = np.exp(solution.x[:count]), np.exp(solution.x[count:])
    if kind == "rl":
        return [(float(r), float(r / (2 * np.pi * corner))) for r, corner in zip(weights, corners)]
    return [(float(1 / g), float(g / (2 * np.pi * corner))) for g, corner in zip(weights, corners)]


def fit_ladder(skin_count=6, dielectric_count=3, sections=SECTIONS):
    """Fit the ladder: branch networks to R(f) and G(f), then their values to the whole leg's S21."""
    from scipy.optimize import least_squares

    wide = np.logspace(np.log10(3e6), np.log10(20e9), 300)
    skin_target = SKIN_COEFFICIENT * np.sqrt(wide) * (1 + 1j)
    skin = _fit_branches(wide, skin_target, np.logspace(6.5, 10.6, skin_count), "rl", False)
    upper = wide[wide >= 100e6]
    dielectric_target = (2 * np.pi * upper * CAPACITANCE * LOSS_TANGENT).astype(complex)
    dielectric = _fit_branches(upper, dielectric_target, np.logspace(8.0, 10.8, dielectric_count), "rc", True)

    # the branches add capacitance, so the T lines carry less to keep C at 1 GHz
    _, admittance = ladder_networks(np.array([1e9]), skin, dielectric)
    line_capacitance = CAPACITANCE - float(admittance.imag[0]) / (2 * np.pi * 1e9)

    freq = np.logspace(np.log10(AC_BAND[0]), np.log10(AC_BAND[1]), 120)
    target = analytic_s21(freq)
    at_1ghz = int(np.argmin(np.abs(freq - 1e9)))

    def scaled(parameters):
        skin_scaled = [(r * np.exp(p), l * np.exp(p)) for (r, l), p in zip(skin, parameters[:skin_count])]
        dielectric_scaled = [(r * np.exp(-p), c * np.exp(p)) for (r, c), p in zip(dielectric, parameters[skin_count:])]
        return skin_scaled, dielectric_scaled

    def residual(parameters):
        error = np.log(ladder_s21(freq, *scaled(parameters), line_capacitance, sections) / target)
        decibels = error.real * 20 / np.log(10)
        return np.concatenate([decibels, 2 * error.imag, [10 * decibels[at_1ghz]], 0.5 * parameters])

    solution = least_squares(residual, np.zeros(skin_count + dielectric_count))
    skin, dielectric = scaled(solution.x)
    return {"skin": skin, "dielectric": dielectric, "line_capacitance": line_capacitance}


def _value(number):
    return f"{number:.6g}"


def line_netlist(sections=SECTIONS):
    """One leg: T-line halves at the ends, full T lines between the loss sections."""
    if not SKIN_BRANCHES or not DIELECTRIC_BRANCHES:
        raise ChannelError("the ladder has no fitted branches")
    impedance = np.sqrt(INDUCTANCE / LINE_CAPACITANCE)
    delay = np.sqrt(INDUCTANCE * LINE_CAPACITANCE) / sections
    lines = [".subckt line a b"]

    # rel=10 stops ngspice from setting a breakpoint at every reflection between the T lines,
    # which otherwise stretches a 170 ns run from seconds to many minutes
    lines.append(f"t0 a 0 s1 0 z0={_value(impedance)} td={_value(delay / 2)} rel=10")
    for k in range(1, sections + 1):
        lines.append(f"rdc{k} s{k} m{k}_0 {_value(DC_RESISTANCE / sections)}")
        for index, (resistance, inductance) in enumerate(SKIN_BRANCHES, 1):
            end = f"p{k}" if index == len(SKIN_BRANCHES) else f"m{k}_{index}"
            lines.append(f"rs{k}_{index} m{k}_{index - 1} {end} {_value(resistance / sections)}")
            lines.append(f"ls{k}_{index} m{k}_{index - 1} {end} {_value(inductance / sections)}")
        for index, (resistance, capacitance) in enumerate(DIELECTRIC_BRANCHES, 1):
            lines.append(f"rd{k}_{index} p{k} d{k}_{index} {_value(resistance * sections)}")
            lines.append(f"cd{k}_{index} d{k}_{index} 0 {_value(capacitance / sections)}")
        end = "b" if k == sections else f"s{k + 1}"
        step = delay / 2 if k == sections else delay
        lines.append(f"t{k} p{k} 0 {end} 0 z0={_value(impedance)} td={_value(step)} rel=10")
    lines.append(".ends line")
    return "\n".join(lines) + "\n"


def channel_netlist():
    return "\n".join([
        ".subckt channel txp txn padp padn",
        f"ctxp txp 0 {_value(PAD_CAPACITANCE)}",
        f"ctxn txn 0 {_value(PAD_CAPACITANCE)}",
        f"cboardp txp legp {_value(BOARD_CAPACITANCE)}",
        f"cboardn txn legn {_value(BOARD_CAPACITANCE)}",
        "xlegp legp padp line",
        "xlegn legn padn line",
        f"cpadp padp 0 {_value(PAD_CAPACITANCE)}",
        f"cpadn padn 0 {_value(PAD_CAPACITANCE)}",
        ".ends channel",
    ]) + "\n"


def write(folder):
    """Write channel.spice (channel and line) and line.spice into folder, return the channel's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line = line_netlist()
    (folder / "line.spice").write_text(line)
    path = folder / "channel.spice"
    path.write_text(channel_netlist() + "\n" + line)
    return path


def _run(folder, name, body, raw):
    folder = Path(folder)
    line = folder / "line.spice"
    if not line.is_file():
        raise ChannelError(f"{line} is missing")
    deck = folder / f"{name}.sp"
    raw_path = folder / raw
    raw_path.unlink(missing_ok=True)
    deck.write_text("\n".join([f"* channel leg {name}", f".include {line.resolve()}"] + body + [".end"]) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ChannelError(f"ngspice timed out on {deck}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [text for text in log.splitlines() if text.lower().startswith(("error", "fatal"))
                or "unknown subckt" in text.lower() or "could not find" in text.lower()]
    if result.returncode != 0 or problems or not raw_path.is_file():
        detail = problems[0] if problems else f"exit {result.returncode}"
        raise ChannelError(f"ngspice failed on {deck}: {detail}")
    data, _ = rawfile.read(raw_path)
    return data


def _terminated(analysis, raw):
    return [
        "vsource source 0 dc 0 ac 1 pulse(0 1 "
        f"{PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {PULSE_WIDTH - PULSE_EDGE:g} 1)",
        f"rsource source a {TERMINATION:g}",
        "xline a b line",
        f"rload b 0 {TERMINATION:g}",
        ".control",
        "set num_threads=1",
        analysis,
        f"write {raw} v(source) v(b)",
        ".endc",
    ]


def ac_response(folder, points_per_decade=20):
    """ngspice .ac of line.spice between 50 ohm terminations as (freq, S21)."""
    start, stop = AC_BAND
    data = _run(folder, "ac", _terminated(f"ac dec {points_per_decade} {start:g} {stop:g}", "ac.raw"), "ac.raw")
    return _ac_s21(data)


def _ac_s21(data):
    for name in ("frequency", "source", "b"):
        if name not in data:
            raise ChannelError(f"ac results have no {name}")
    return np.real(data["frequency"]), 2 * data["b"] / data["source"]


def loss_db(folder, freq=1e9):
    """Differential loss of the line alone at freq (1 GHz), from ngspice .ac of line.spice."""
    data = _run(folder, "loss", _terminated(f"ac lin 1 {freq:g} {freq:g}", "loss.raw"), "loss.raw")
    frequency, s21 = _ac_s21(data)
    if len(frequency) != 1 or not np.isclose(frequency[0], freq):
        raise ChannelError(f"loss run returned frequencies {frequency}")
    return float(-20 * np.log10(np.abs(s21[0])))


def check_ac(freq, s21):
    """Largest magnitude error against the analytic S21 in dB, and whether it is within tolerance."""
    freq, s21 = np.asarray(freq, dtype=float), np.asarray(s21)
    if freq.ndim != 1 or freq.shape != s21.shape or len(freq) < 10:
        raise ChannelError("ac results are empty or malformed")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise ChannelError("ac results contain zero or non-finite values")
    if freq.min() > AC_BAND[0] * 1.01 or freq.max() < AC_BAND[1] * 0.99:
        raise ChannelError(f"ac results span {freq.min():.3g} to {freq.max():.3g} Hz, short of the band")
    error = 20 * np.log10(np.abs(s21) / np.abs(analytic_s21(freq)))
    worst = float(np.max(np.abs(error)))
    return worst, worst <= AC_TOLERANCE_DB


def check_loss(loss):
    return abs(loss - LOSS_TARGET_DB) <= LOSS_TOLERANCE_DB


def pulse_response(folder, step=1e-12):
    """ngspice transient of line.spice driven by a 500 ps pulse, 50 ohm at each end, as (t, v(b))."""
    analysis = f"tran {step:g} {PULSE_STOP:g} 0 {2 * step:g}"
    data = _run(folder, "pulse", _terminated(analysis, "pulse.raw"), "pulse.raw")
    for name in ("time", "b"):
        if name not in data:
            raise ChannelError(f"pulse results have no {name}")
    return data["time"], data["b"]


def analytic_pulse(time):
    """Output of the analytic leg for the same pulse, by inverse FFT on a long grid."""
    step = 1e-12
    count = 1 << 18
    grid = np.arange(count) * step
    rise = np.clip((grid - PULSE_START) / PULSE_EDGE, 0, 1)
    fall = np.clip((grid - PULSE_START - PULSE_WIDTH) / PULSE_EDGE, 0, 1)
    source = rise - fall
    freq = np.fft.rfftfreq(count, step)
    output = np.fft.irfft(np.fft.rfft(source) * analytic_s21(freq) / 2, count)
    return np.interp(time, grid, output)


def check_pulse(time, simulated):
    """Peak, peak-time and shape errors of the simulated pulse response against the analytic one."""
    time, simulated = np.asarray(time, dtype=float), np.asarray(simulated, dtype=float)
    if time.ndim != 1 or time.shape != simulated.shape or len(time) < 100:
        raise ChannelError("pulse results are empty or malformed")
    if not np.all(np.isfinite(simulated)) or time[-1] < PULSE_STOP * 0.999:
        raise ChannelError("pulse results are non-finite or end early")
    grid = np.arange(0, PULSE_STOP, 1e-12)
    simulated = np.interp(grid, time, simulated)
    expected = analytic_pulse(grid)
    peak = expected.max()
    figures = {
        "peak_error": float((simulated.max() - peak) / peak),
        "peak_shift": float(grid[np.argmax(simulated)] - grid[np.argmax(expected)]),
        "shape_error": float(np.max(np.abs(simulated - expected)) / peak),
        "peak_mv": float(peak * 1e3),
    }
    passed = (abs(figures["peak_error"]) <= PULSE_PEAK_TOLERANCE
              and abs(figures["peak_shift"]) <= PULSE_SHIFT_TOLERANCE
              and figures["shape_error"] <= PULSE_SHAPE_TOLERANCE)
    return figures, passed


def plot(path, freq, s21, time, simulated):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (loss_axis, pulse_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    dense = np.logspace(np.log10(AC_BAND[0]), np.log10(AC_BAND[1]), 300)
    loss_axis.semilogx(dense, 20 * np.log10(np.abs(analytic_s21(dense))), label="analytic RLGC")
    loss_axis.semilogx(freq, 20 * np.log10(np.abs(s21)), "o", markersize=3, label="ngspice ladder")
    loss_axis.set_xlabel("frequency (Hz)")
    loss_axis.set_ylabel("S21 (dB)")
    loss_axis.grid(True, which="both", alpha=0.3)
    loss_axis.legend()
    grid = np.arange(0, 6e-9, 1e-12)
    pulse_axis.plot(grid * 1e9, analytic_pulse(grid) * 1e3, label="analytic (inverse FFT)")
    pulse_axis.plot(grid * 1e9, np.interp(grid, time, simulated) * 1e3, "--", label="ngspice ladder")
    pulse_axis.set_xlabel("time (ns)")
    pulse_axis.set_ylabel("output (mV)")
    pulse_axis.grid(True, alpha=0.3)
    pulse_axis.legend()
    figure.suptitle("Channel leg between 50 ohm terminations, 500 ps pulse of 1 V at the source", fontsize=10)
    figure.text(0.01, 0.01, f"python3 -m model.channel --plot: ngspice .ac and .tran of line.spice, {SECTIONS} sections",
                fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def print_fit(values):
    print("SKIN_BRANCHES = (")
    for resistance, inductance in values["skin"]:
        print(f"    ({resistance:.6g}, {inductance:.6g}),")
    print(")")
    print("DIELECTRIC_BRANCHES = (")
    for resistance, capacitance in values["dielectric"]:
        print(f"    ({resistance:.6g}, {capacitance:.6g}),")
    print(")")
    print(f"LINE_CAPACITANCE = {values['line_capacitance']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel")
    parser.add_argument("--out", default="build/channel")
    parser.add_argument("--plot")
    parser.add_argument("--fit", action="store_true", help="refit the ladder and print its values")
    args = parser.parse_args(argv)

    if args.fit:
        print_fit(fit_ladder())
        return 0

    try:
        write(args.out)
        freq, s21 = ac_response(args.out)
        ac_error, ac_passed = check_ac(freq, s21)
        loss = loss_db(args.out)
        time, simulated = pulse_response(args.out)
        pulse, pulse_passed = check_pulse(time, simulated)
    except (ChannelError, rawfile.RawFileError, OSError) as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        return 1

    loss_passed = check_loss(loss)
    analytic_loss = float(-20 * np.log10(np.abs(analytic_s21(1e9)[0])))
    print(f"channel_loss_db = {loss:.3f}")
    print(f"channel_loss_analytic_db = {analytic_loss:.3f}")
    print(f"ac_error_max_db = {ac_error:.3f}")
    print(f"pulse_peak_mv = {pulse['peak_mv']:.2f}")
    print(f"pulse_peak_error_pct = {pulse['peak_error'] * 100:.2f}")
    print(f"pulse_peak_shift_ps = {pulse['peak_shift'] * 1e12:.1f}")
    print(f"pulse_shape_error_pct = {pulse['shape_error'] * 100:.2f}")
    checks = [
        ("loss at 1 GHz", loss_passed, f"{loss:.3f} dB, {LOSS_TARGET_DB} +- {LOSS_TOLERANCE_DB} dB"),
        ("ac magnitude", ac_passed, f"{ac_error:.3f} dB, at most {AC_TOLERANCE_DB} dB over 10 MHz to 4 GHz"),
        ("pulse", pulse_passed, f"peak {pulse['peak_error'] * 100:.2f} %, shift {pulse['peak_shift'] * 1e12:.1f} ps, "
                                f"shape {pulse['shape_error'] * 100:.2f} % of the peak"),
    ]
    for name, passed, detail in checks:
        print(f"check {name}: {'pass' if passed else 'FAIL'} ({detail})")

    if args.plot:
        plot(args.plot, freq, s21, time, simulated)
    return 0 if all(passed for _, passed, _ in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
