import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import prbs

# one integrator LSB a word is 2^-16 code of 1/16 UI in a word of 16 UI
PPM_PER_LSB = 1e6 / 2 ** 24
WORD_BITS = 16
FROZEN_WORDS = 8

# held frequency error applied with both signs during idle; 12.5 ppm leaves 0.25 UI after 10 us
HELD_ERROR_PPM = 12.5
IDLE_WORDS = (1250, 1093, 937, 781, 625, 468, 312, 156)
HOST_PPM = (200.0, -200.0)
CHECK_WORDS = 256

# the first idle waits for the long average of FREQ to settle, and each wake is followed by 18 us
# of run so that every idle starts from a settled loop
RUN_WORDS = 8300
GAP_WORDS = 2048

# state of the generator after each bit of one period
_STATES = {}
_state = 0x7F
for _index in range(prbs.PERIOD):
    _state = ((_state << 1) | (((_state >> 6) ^ (_state >> 5)) & 1)) & 0x7F
    _STATES[_state] = _index


class WakeError(ValueError):
    pass


def pattern_position(state):
    """Index within the PRBS7 period of the newest bit that a checker state holds."""
    if not isinstance(state, int) or state not in _STATES:
        raise WakeError(f"checker state {state!r} is not a PRBS7 state")
    return _STATES[state]


def alignment(state, word):
    """Pattern bit that the checker expects at bit 0 of word 0, constant while no bit slips."""
    if int(word) != word or word < 0:
        raise WakeError(f"word index {word!r} is not a whole number")
    return (pattern_position(state) - WORD_BITS * int(word)) % prbs.PERIOD


def _records(records, name):
    if not isinstance(records, list) or not records:
        raise WakeError(f"{name} holds no words")
    for record in records:
        missing = {"word", "synced", "state", "errors"} - set(record)
        if missing:
            raise WakeError(f"a word of {name} lacks {', '.join(sorted(missing))}")
    words = [record["word"] for record in records]
    if any(second != first + 1 for first, second in zip(words, words[1:])):
        raise WakeError(f"the words of {name} are not consecutive")
    return records


def evaluate(cycle):
    """Words from the rise of ck_en to the first word of a resynchronised, error-free checker.

    The checker must hold, from that word to the end of the record, the alignment that it had
    before idle and no new error. A checker that resynchronises on a slipped bit keeps counting
    without errors, so only its alignment shows the slip.
    """
    before = _records(cycle.get("before"), "before")
    after = _records(cycle.get("after"), "after")
    rise = cycle.get("rise")
    if not isinstance(rise, int) or after[0]["word"] != rise:
        raise WakeError("the record after idle must start at the word in which ck_en rose")

    synced = [alignment(record["state"], record["word"]) for record in before if record["synced"]]
    if len(synced) != len(before) or len(set(synced)) != 1:
        raise WakeError("the checker was not synchronised on one alignment before idle")
    reference = synced[0]
    errors = before[-1]["errors"]

    # a checker still counting errors before idle was left on a slipped bit by the wake before
    clean = before[0]["errors"] == errors

    # the error counter of a word includes the word itself, so a clean word adds no error
    first = None
    slipped = False
    counted = errors
    for record in after:
        aligned = record["synced"] and alignment(record["state"], record["word"]) == reference
        slipped = slipped or (record["synced"] and not aligned)
        if aligned and record["errors"] == counted:
            first = first or record
        else:
            first = None
        counted = record["errors"]
    shifts = sorted({(alignment(record["state"], record["word"]) - reference + 63) % prbs.PERIOD - 63
                     for record in after if record["synced"]} - {0})
    return {
        "wake_words": None if first is None else first["word"] - rise,
        "slipped": slipped,
        "slips_bits": shifts,
        "new_errors": after[-1]["errors"] - errors,
        "observed_words": len(after),
        "clean_start": clean,
    }


def held_error_ppm(frequency_lsb, host_ppm):
    """Held frequency less the host's offset, in ppm; a late-running host needs a negative integrator."""
    return -frequency_lsb * PPM_PER_LSB - host_ppm


def idle_plan(lengths=IDLE_WORDS, error_ppm=HELD_ERROR_PPM):
    return [[int(words), sign * error_ppm, None] for words in lengths for sign in (1.0, -1.0)]


def summarise(cycles, host_ppm):
    """One line of figures a wake, in the order run."""
    rows = []
    for cycle in cycles:
        figures = evaluate(cycle)
        rows.append({
            "host_ppm": host_ppm,
            "idle_words": cycle["idle_words"],
            "applied_error_ppm": cycle["applied_error_ppm"],
            "held_error_ppm": held_error_ppm(cycle["held_lsb"], host_ppm),
            "drift_ui": (cycle["phase_at_rise"] - cycle["phase_at_fall"] + 0.5) % 1.0 - 0.5,
            **figures,
        })
    return rows


def worst(rows):
    """Worst wake over the rows; a wake that never came counts as the whole record after it."""
    if not rows:
        raise WakeError("no wake was run")
    counts = [row["observed_words"] if row["wake_words"] is None or row["slipped"] or not row["clean_start"]
              else row["wake_words"] for row in rows]
    return max(counts)


def delays(setup):
    """CTLE restart and slicer-clock start after wake, from the transistor decks of the corner."""
    from bench.stimulus import LaneError, run_deck

    with ThreadPoolExecutor(2) as pool:
        ctle_job = pool.submit(run_deck, setup, "wake_ctle", "bench/ctle_pd.sp")
        clock_job = pool.submit(run_deck, setup, "wake_clock", "bench/clock_gate.sp", clock_start_only())
        ctle, clock = ctle_job.result(), clock_job.result()
    for figures, key, deck in ((ctle, "pd_settle_ns", "ctle_pd"), (clock, "wake_clock_ns", "clock_gate")):
        if key not in figures:
            raise LaneError(f"the {deck} deck printed no {key}")
    return ctle["pd_settle_ns"], clock["wake_clock_ns"]


# the clock_gate deck cut to one enable toggle at 14 ns, once the clocks have settled, and to the
# time from the rise of ck_en to the first edge of each slicer clock; the latch lets the enable
# through only in part of a ck0 period, so a whole period is added for the phase of the toggle
CLOCK_GATE_DECK = Path(__file__).resolve().parents[1] / "bench" / "clock_gate.sp"
ONE_TOGGLE = "ven enable_source 0 pwl(0 {vdd} 14.0000n {vdd} 14.0500n 0 20.0625n 0 20.1125n {vdd})\n"
START_ONLY = ("tran 2p 26n 0 10p\nlinearize\n"
              "let enable_half = v(vdd)[0]/2\n"
              "let clock_half = v(vddclk)[0]/2\n"
              "meas tran enable_rise when v(ck_en)=$&enable_half rise=1 from=15n\n"
              "meas tran ck0_start when v(ck0)=$&clock_half rise=1 from=$&enable_rise\n"
              "meas tran ck180_start when v(ck180)=$&clock_half rise=1 from=$&enable_rise\n"
              "let wake_clock_ns = (max(ck0_start, ck180_start) - enable_rise) * 1e9 + 1\n"
              "echo \"wake_clock_ns = $&wake_clock_ns\"\n"
              "quit\n")


def clock_start_only(text=None):
    """Substitutions that cut the clock_gate deck, found in the deck itself."""
    text = CLOCK_GATE_DECK.read_text() if text is None else text
    enable = re.search(r"^ven enable_source 0 pwl\(.*?\)\n", text, re.MULTILINE | re.DOTALL)
    transient = re.search(r"^tran [^\n]*\nlinearize\n", text, re.MULTILINE)
    if enable is None or transient is None:
        raise ValueError("the clock_gate deck has no enable source or no transient to cut")
    return ((enable.group(0), ONE_TOGGLE), (transient.group(0), START_ONLY))


def run(parameters, folder, host_ppm, seed, start_phase_ui=0.3, settle_words=64, plan=None):
    """Bring the logic up on the model at one host offset, then idle and wake it over the plan."""
    from model.train import SimulationError, build, simulate

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "parameters.json"
    parameters.save(parameter_path)
    image = build(folder / "build", settle_words)
    spec = {"scenario": "wake", "parameters": str(parameter_path), "ppm": float(host_ppm),
            "start_phase_ui": float(start_phase_ui), "seed": int(seed), "calibrate": True,
            "idles": plan or idle_plan(), "check_words": CHECK_WORDS, "run_words": RUN_WORDS,
            "gap_words": GAP_WORDS}
    outcome = simulate(image, folder / "run", spec)
    if "cycles" not in outcome:
        raise SimulationError(f"the wake run at {host_ppm:+.0f} ppm did not reach run: {outcome.get('checks')}")
    return outcome


def wake_words(parameters, folder, setup=None, jobs=2):
    """Wake figures of the logic on the model: 8 idle lengths, both held errors, at +-200 ppm."""
    from dataclasses import replace

    folder = Path(folder)
    if setup is not None:
        ctle_ns, clock_ns = delays(setup)
        parameters = replace(parameters, ctle_restart_ns=float(ctle_ns), clock_start_ns=float(clock_ns))
        print(f"wake_ctle_restart_ns = {ctle_ns:.2f}")
        print(f"wake_clock_start_ns = {clock_ns:.2f}")

    runs = [(ppm, seed) for seed, ppm in enumerate(HOST_PPM, start=11)]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        outcomes = list(pool.map(lambda item: run(parameters, folder / f"wake_{item[1]}", *item), runs))

    rows = []
    for (ppm, _), outcome in zip(runs, outcomes):
        rows += summarise(outcome["cycles"], ppm)
    for row in rows:
        wake = "none" if row["wake_words"] is None else row["wake_words"]
        print(f"wake {row['host_ppm']:+.0f} ppm, idle {row['idle_words']} words, held error "
              f"{row['applied_error_ppm']:+.1f} ppm applied ({row['held_error_ppm']:+.2f} ppm left by the logic), "
              f"drift {row['drift_ui']:+.3f} UI: {wake} words, slipped {'yes' if row['slipped'] else 'no'}, "
              f"{row['new_errors']} new errors{'' if row['clean_start'] else ', checker counting errors before idle'}")
    figures = {
        "wake_words": worst(rows),
        "wake_cases": len(rows),
        "wake_slips": sum(row["slipped"] for row in rows),
        "held_frequency_error_ppm": max(abs(row["held_error_ppm"]) for row in rows),
    }
    print(f"wake_words = {figures['wake_words']}")
    print(f"wake_cases = {figures['wake_cases']}")
    print(f"wake_slips = {figures['wake_slips']}")
    print(f"held_frequency_error_ppm = {figures['held_frequency_error_ppm']:.2f}")
    trace = [{"host_ppm": ppm, "cycles": outcome["cycles"]} for (ppm, _), outcome in zip(runs, outcomes)]
    (folder / "wake.json").write_text(json.dumps({"rows": rows, "runs": trace}) + "\n")
    return dict(figures, rows=rows)
