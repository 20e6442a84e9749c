import json
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

from model.link import Link, LinkParameters
from model.wake import FROZEN_WORDS, PPM_PER_LSB, WakeError, evaluate, held_error_ppm

CTRL, STATUS, PI_CODE, LEVEL, PHASE_OFFSET = 0, 1, 2, 3, 4
TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO = 5, 6, 7, 8
LOOP, FREQ, ERRORS, WORDS = 9, 10, 11, 12

ENABLE, IDLE, CAL_START, CDR_ENABLE = 0x01, 0x02, 0x04, 0x08

# steps from the write that clears idle to the first word with ck_en high
IDLE_EXIT_WORDS = 3
FORCE_PI, FORCE_LEVEL, FORCE_TRIM, CLEAR = 0x10, 0x20, 0x40, 0x80

STATES = ("off", "settle", "calibrate", "acquire", "train", "sync", "run", "idle", "wake")
SLICERS = ("de", "do", "ee", "eo")

FIELDS = (
    ("pi_sel", 0, 2), ("pi_sel_b", 2, 2), ("pi_therm", 4, 8), ("pi_therm_b", 12, 8),
    ("level_e", 20, 7), ("level_o", 27, 7),
    ("trim_de", 34, 6), ("trim_do", 40, 6), ("trim_ee", 46, 6), ("trim_eo", 52, 6),
    ("pd", 58, 1), ("cal", 59, 1), ("ck_en", 60, 1), ("vcm_fast", 61, 1), ("rdata", 62, 16),
    ("state", 78, 4), ("level", 82, 7), ("offset", 89, 5), ("integrator", 94, 16),
)


class ControlError(RuntimeError):
    pass


def state_name(value):
    return STATES[value] if value < len(STATES) else f"state {value}"


def signed_trim(value):
    magnitude = value & 0x1F
    return -magnitude if value & 0x20 else magnitude


def signed_offset(value):
    return value - 32 if value & 0x10 else value


def unpack(value):
    return {name: (value >> low) & ((1 << width) - 1) for name, low, width in FIELDS}


def interpolator_code(sel, sel_b, therm, therm_b):
    """Code c = 8q + f from the decoder outputs, or ControlError for an illegal pattern."""
    if sel_b != (~sel & 0x3) or therm_b != (~therm & 0xFF):
        raise ControlError(f"complements disagree: sel {sel:02b}/{sel_b:02b}, therm {therm:08b}/{therm_b:08b}")
    if therm & (therm + 1):
        raise ControlError(f"units are not a thermometer: {therm:08b}")
    units = bin(therm).count("1")
    even, odd = sel & 1, sel >> 1
    if units == 0:
        return 16 if even else 0
    if units == 8:
        return 24 if odd else 8
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[(even, odd)]
    return 8 * quadrant + (units if quadrant % 2 == 0 else 8 - units)


def select_moves_legal(before, after):
    """A select may change only while its input carries no unit, before and after."""
    units_before = bin(before["pi_therm"]).count("1")
    units_after = bin(after["pi_therm"]).count("1")
    if (before["pi_sel"] ^ after["pi_sel"]) & 1 and not (units_before == 8 and units_after == 8):
        return False
    if (before["pi_sel"] ^ after["pi_sel"]) & 2 and not (units_before == 0 and units_after == 0):
        return False
    return True


def code_distance(first, second):
    return (second - first + 16) % 32 - 16


def pack(bits):
    return sum(bit << index for index, bit in enumerate(bits))


class Harness:
    def __init__(self, tb, link, trace=False):
        self.tb = tb
        self.link = link
        self.trace = [] if trace else None
        self.bus = deque()
        self.read_address = STATUS
        self.words = 0
        self.violations = []
        self.previous = None
        self.controls = None
        self.max_code_step = 0
        self.driven = (None, None, None)

    async def reset(self, words=4):
        self.tb.rst_n.value = 0
        self.drive(STATUS, 0, 0)
        for _ in range(words):
            await self.step()
        self.tb.rst_n.value = 1

        # release passes two flops on clk125
        for _ in range(3):
            await self.step()

    def drive(self, address, value, write):
        wanted = (address, value, write)
        for index, name in enumerate(("addr", "wdata", "we")):
            if wanted[index] != self.driven[index]:
                getattr(self.tb, name).value = wanted[index]
        self.driven = wanted

    def violation(self, text):
        if len(self.violations) < 20:
            self.violations.append(f"word {self.words}: {text}")

    async def step(self):
        await RisingEdge(self.tb.tick)
        # the bit string is read through the GPI handle, because building a 110-bit LogicArray
        # every word took half of the harness time
        raw = self.tb.controls._handle.get_signal_val_binstr()
        if raw.strip("01"):
            raise ControlError(f"word {self.words}: unknown control bits {raw}")
        controls = unpack(int(raw, 2))
        try:
            code = interpolator_code(controls["pi_sel"], controls["pi_sel_b"], controls["pi_therm"],
                                     controls["pi_therm_b"])
        except ControlError as error:
            self.violation(str(error))
            code = self.controls["code"] if self.controls else 0
        controls["code"] = code
        if self.previous is not None:
            move = abs(code_distance(self.previous["code"], code))
            self.max_code_step = max(self.max_code_step, move)
            if move > 1:
                self.violation(f"code moved {self.previous['code']} -> {code}")
            if not select_moves_legal(self.previous, controls):
                self.violation(f"select moved under load at code {code}")
        trims = tuple(signed_trim(controls[f"trim_{name}"]) for name in SLICERS)
        data, err = self.link.word(code, controls["level_e"], controls["level_o"], trims,
                                   controls["ck_en"], controls["cal"], controls["pd"])
        self.tb.words_in.value = pack(data) | pack(err) << 16

        # bus signals are written only when they change, to keep the word loop short
        if self.bus:
            address, value = self.bus.popleft()
            self.drive(address, value, 1)
        else:
            self.drive(self.read_address, self.driven[1], 0)

        if self.trace is not None:
            self.trace.append({"word": self.words, "pi_code": code, "level": controls["level"],
                               "n": signed_offset(controls["offset"]), "state": state_name(controls["state"]),
                               "integrator": controls["integrator"] - (controls["integrator"] & 0x8000) * 2,
                               "level_e": controls["level_e"],
                               "phase_error": round(self.link.phase_error_ui(self.link.code % 32), 4)})
        self.previous = controls
        self.controls = controls
        self.words += 1
        return controls

    async def write(self, address, value):
        self.bus.append((address, value))
        while self.bus:
            await self.step()

    async def read(self, address):
        self.read_address = address
        await self.step()
        controls = await self.step()
        self.read_address = STATUS
        return controls["rdata"]

    async def run(self, words):
        for _ in range(words):
            await self.step()

    async def run_until(self, condition, limit):
        for _ in range(limit):
            controls = await self.step()
            if condition(controls):
                return True
        return False

    async def registers(self):
        values = {}
        for name, address in (("ctrl", CTRL), ("status", STATUS), ("pi_code", PI_CODE), ("level", LEVEL),
                              ("phase_offset", PHASE_OFFSET), ("trim_de", TRIM_DE), ("trim_do", TRIM_DO),
                              ("trim_ee", TRIM_EE), ("trim_eo", TRIM_EO), ("loop", LOOP), ("freq", FREQ),
                              ("errors", ERRORS), ("words", WORDS)):
            values[name] = await self.read(address)
        return values


def status_fields(status):
    return {
        "state": state_name(status & 0xF),
        "locked": (status >> 4) & 1,
        "cal_fail": (status >> 5) & 0xF,
        "level_at_end": (status >> 9) & 1,
        "phase_fail": (status >> 10) & 1,
        "timeout": (status >> 11) & 1,
    }


def summary(registers):
    offset = registers["phase_offset"]
    return {
        "pi_code": registers["pi_code"] & 0x1F,
        "level": registers["level"] & 0x7F,
        "phase_offset": signed_offset(offset & 0x1F),
        "margin": (offset >> 8) & 0x7F,
        "trims": {name: signed_trim(registers[f"trim_{name}"]) for name in SLICERS},
        "freq": registers["freq"] - 0x10000 if registers["freq"] & 0x8000 else registers["freq"],
        "errors": registers["errors"],
        "words": registers["words"],
        "status": status_fields(registers["status"]),
    }



class Checks:
    def __init__(self):
        self.items = []

    def expect(self, name, ok, detail=""):
        self.items.append({"check": name, "ok": bool(ok), "detail": str(detail)})

    @property
    def passed(self):
        return all(item["ok"] for item in self.items)


async def start(harness, control, writes=()):
    await harness.reset()
    for address, value in writes:
        await harness.write(address, value)
    await harness.write(CTRL, control)


async def run_to(harness, state, limit, marks):
    for _ in range(limit):
        controls = await harness.step()
        name = state_name(controls["state"])
        if name not in marks:
            marks[name] = harness.words
        if name == state:
            return True
    return False


async def phase_statistics(harness, wait, words):
    await harness.run(wait)
    errors = []
    for _ in range(words):
        await harness.step()
        errors.append(harness.link.phase_error_ui(harness.link.code % 32))
    mean = sum(errors) / len(errors)
    return {"mean_ui": mean, "worst_ui": max(errors, key=abs)}


def check_locked_run(checks, values, phase, reached):
    status = values["status"]
    checks.expect("reaches run", reached and status["state"] == "run", status["state"])
    checks.expect("locked", status["locked"] == 1)
    checks.expect("no time-out", status["timeout"] == 0)
    checks.expect("no phase_fail", status["phase_fail"] == 0)
    checks.expect("no level_at_end", status["level_at_end"] == 0)
    checks.expect("sampling point within 0.1 UI of the eye centre", abs(phase["mean_ui"]) <= 0.1,
                  f"mean {phase['mean_ui']:+.3f} UI, worst {phase['worst_ui']:+.3f} UI")
    checks.expect("checker counts words without errors", values["words"] > 0 and values["errors"] == 0,
                  f"{values['errors']} errors in {values['words']} words")


def finish(harness, checks, figures):
    checks.expect("interpolator controls legal, at most one step a word", not harness.violations,
                  "; ".join(harness.violations[:3]))
    return {"passed": checks.passed, "checks": checks.items, "figures": figures, "words": harness.words}


async def acquire(harness, spec):
    checks = Checks()
    marks = {}
    await start(harness, ENABLE | CDR_ENABLE | (CAL_START if spec.get("calibrate") else 0))
    reached = await run_to(harness, "run", 40000, marks)
    phase = await phase_statistics(harness, 512, 512)
    values = summary(await harness.registers())
    check_locked_run(checks, values, phase, reached)
    if spec.get("settle_words"):
        settle = marks.get("calibrate", marks.get("acquire", 0)) - marks.get("settle", 0)
        checks.expect("vcm_fast held for the settle time", settle >= spec["settle_words"], f"{settle} words")
    if spec.get("calibrate"):
        parameters = harness.link.parameters
        residuals = {name: parameters.offset_mv[name] + values["trims"][name] * parameters.trim_step_mv[name]
                     for name in SLICERS}
        worst = max(residuals.values(), key=abs)
        checks.expect("no cal_fail", values["status"]["cal_fail"] == 0, values["status"]["cal_fail"])
        checks.expect("offset after trim within one trim step",
                      all(abs(residuals[name]) <= parameters.trim_step_mv[name] for name in SLICERS),
                      ", ".join(f"{name} {value:+.2f} mV" for name, value in residuals.items()))
    else:
        worst = None
    figures = {
        "lock_words": marks.get("train", marks.get("sync", harness.words)) - marks.get("acquire", 0),
        "train_words": marks.get("sync", harness.words) - marks.get("train", 0),
        "phase_offset": values["phase_offset"],
        "margin_codes": values["margin"],
        "mean_phase_ui": round(phase["mean_ui"], 4),
        "worst_phase_ui": round(phase["worst_ui"], 4),
        "freq": values["freq"],
        "level": values["level"],
    }
    if worst is not None:
        figures["worst_residual_mv"] = round(worst, 2)
    return finish(harness, checks, figures)


async def unreachable(harness, spec):
    checks = Checks()
    marks = {}
    await start(harness, ENABLE | CAL_START)
    await run_to(harness, "calibrate", 2000, marks)
    left = await run_to(harness, "sync", 10000, marks)
    values = summary(await harness.registers())
    flags = values["status"]["cal_fail"]
    checks.expect("calibration finishes", left, marks)
    checks.expect("slicer beyond the trim range flagged", flags & 1, f"cal_fail {flags:04b}")
    checks.expect("slicers within the range not flagged", flags & 0b1110 == 0, f"cal_fail {flags:04b}")
    checks.expect("no time-out", values["status"]["timeout"] == 0)
    return finish(harness, checks, {"cal_fail": flags, "flagged": flags & 1, "trims": values["trims"]})


async def level_end(harness, spec):
    checks = Checks()
    marks = {}
    await start(harness, ENABLE | CDR_ENABLE)
    await run_to(harness, "acquire", 1000, marks)
    await harness.run(1200)
    values = summary(await harness.registers())
    checks.expect("level pinned at its end code", values["level"] == 127, values["level"])
    checks.expect("level_at_end flagged", values["status"]["level_at_end"] == 1)
    return finish(harness, checks, {"level": values["level"], "level_at_end": values["status"]["level_at_end"]})


async def pi_walk(harness, spec):
    checks = Checks()
    marks = {}
    control = ENABLE | CDR_ENABLE | FORCE_LEVEL
    await start(harness, FORCE_LEVEL, ((CTRL, FORCE_LEVEL), (LEVEL, spec["level"]),
                                       (PHASE_OFFSET, spec["phase_offset"] & 0x1F)))
    await harness.write(CTRL, control)
    reached = await run_to(harness, "run", 20000, marks)
    checks.expect("reaches run", reached)
    await harness.run(256)

    await harness.write(CTRL, control | FORCE_PI)
    origin = harness.controls["code"]
    target = (origin + 16) % 32
    await harness.write(PI_CODE, target)
    codes = []
    for _ in range(40):
        codes.append((await harness.step())["code"])
    moves = [code_distance(first, second) for first, second in zip([origin] + codes, codes)]
    arrival = codes.index(target) + 1 if target in codes else None
    checks.expect("walks up to c + 16", arrival is not None and all(move in (0, 1) for move in moves),
                  f"from {origin}, arrived after {arrival} words")
    checks.expect("walk takes 16 steps", sum(moves) == 16, sum(moves))

    await harness.write(CTRL, control | FORCE_PI | CLEAR)
    held = [(await harness.step())["code"] for _ in range(8)]
    checks.expect("clear never moves the code", all(code == target for code in held), held)

    await harness.write(CTRL, control)
    released = [(await harness.step())["code"] for _ in range(4)]
    checks.expect("release starts from the current code", abs(code_distance(target, released[0])) <= 1,
                  released)
    phase = await phase_statistics(harness, 1024, 512)
    values = summary(await harness.registers())
    checks.expect("relocks after release", values["status"]["state"] == "run" and abs(phase["mean_ui"]) <= 0.1,
                  f"mean {phase['mean_ui']:+.3f} UI")
    figures = {"origin": origin, "target": target, "arrival_words": arrival, "largest_step": harness.max_code_step,
               "mean_phase_ui": round(phase["mean_ui"], 4)}
    return finish(harness, checks, figures)


async def train_run(harness, spec):
    marks = {}
    await start(harness, ENABLE | CAL_START | CDR_ENABLE)
    if spec.get("words"):
        await harness.run(max(0, spec["words"] - harness.words))
    elif await run_to(harness, "run", spec.get("limit", 80000), marks):
        await harness.run(1024)
    controls = harness.controls
    values = summary(await harness.registers())
    return {"values": values, "level_e": controls["level_e"], "level_o": controls["level_o"],
            "violations": harness.violations, "words": harness.words}


class Probe:
    """Checker state and held frequency, read through the hierarchy around each idle only."""

    def __init__(self, tb):
        self.state = tb.dut.prbs_checker.state
        self.synced = tb.dut.prbs_checker.synced
        self.errors = tb.dut.errors
        self.frequency = tb.dut.frequency

    def checker(self, word):
        return {"word": word, "synced": int(self.synced.value), "state": int(self.state.value),
                "errors": int(self.errors.value)}

    def held(self):
        return self.frequency.value.to_signed()


def phase_now(harness):
    return harness.link.phase_error_ui(harness.link.code % 32)


async def idle_cycle(harness, control, idle_words, error_ppm, check_words, held=None, registers=False):
    """One idle of about idle_words words and its wake, with the host error during the hold set to the
    held frequency plus error_ppm, and the latches holding the decisions held from the stop."""
    probe = Probe(harness.tb)
    host_ppm = harness.link.ppm
    record = {"requested_words": idle_words, "applied_error_ppm": error_ppm, "held": held}
    before = []
    for _ in range(16):
        await harness.step()
        before.append(probe.checker(harness.words))
    record["before"] = before
    if registers:
        record["registers_before"] = summary(await harness.registers())

    await harness.write(CTRL, control | IDLE)
    entered = await harness.run_until(lambda controls: not controls["ck_en"], 80)
    record["entered"] = entered
    if not entered:
        return record
    fall = harness.words
    record["fall"] = fall
    record["code_at_fall"] = harness.controls["code"]
    record["level_at_fall"] = harness.controls["level"]
    record["phase_at_fall"] = phase_now(harness)
    if held is not None:
        harness.link.last = {"even": tuple(held), "odd": tuple(held)}

    # the frequency register takes the last update of the slow average a word after it
    await harness.step()
    record["held_lsb"] = probe.held()
    harness.link.ppm = -record["held_lsb"] * PPM_PER_LSB + error_ppm

    reads = 26 if registers else 0
    if registers:
        record["registers_idle_start"] = summary(await harness.registers())
    await harness.run(max(0, fall + idle_words - IDLE_EXIT_WORDS - reads - harness.words))
    if registers:
        record["registers_idle_end"] = summary(await harness.registers())
    await harness.write(CTRL, control)
    woke = await harness.run_until(lambda controls: controls["ck_en"], 8)
    record["woke"] = woke
    if not woke:
        harness.link.ppm = host_ppm
        return record
    rise = harness.words
    record["rise"] = rise
    record["idle_words"] = rise - fall
    record["code_at_rise"] = harness.controls["code"]
    record["level_at_rise"] = harness.controls["level"]
    record["phase_at_rise"] = phase_now(harness)

    # the loop advances by the held frequency until the frozen words end
    after = []
    for since in range(check_words):
        if since:
            await harness.step()
        if since == FROZEN_WORDS:
            harness.link.ppm = host_ppm
        entry = probe.checker(harness.words)
        entry.update(since=since, phase_error=round(phase_now(harness), 4),
                     sequencer=state_name(harness.controls["state"]), code=harness.controls["code"])
        after.append(entry)
    harness.link.ppm = host_ppm
    record["after"] = after
    return record


def check_cycle(checks, record, label):
    checks.expect(f"{label}: ck_en falls after the request", record["entered"])
    if not record["entered"]:
        return None
    checks.expect(f"{label}: ck_en rises after idle is cleared", record.get("woke"))
    if not record.get("woke"):
        return None
    expected = record["held_lsb"] * record["idle_words"] / 65536
    moved = code_distance(record["code_at_fall"], record["code_at_rise"])
    checks.expect(f"{label}: code advances by the held frequency", abs((moved - expected + 16) % 32 - 16) <= 1.5,
                  f"moved {moved} modulo 32, held frequency gives {expected:+.2f}")
    checks.expect(f"{label}: level frozen from ck_en falling to rising",
                  record["level_at_fall"] == record["level_at_rise"],
                  f"{record['level_at_fall']} to {record['level_at_rise']}")
    if "registers_idle_end" in record:
        first, start, end = record["registers_before"], record["registers_idle_start"], record["registers_idle_end"]
        checks.expect(f"{label}: LEVEL kept through idle", start["level"] == end["level"] == record["level_at_fall"],
                      f"{start['level']}, {end['level']}, {record['level_at_fall']} at the stop")
        for name in ("phase_offset", "trims"):
            checks.expect(f"{label}: {name} kept across idle", first[name] == start[name] == end[name],
                          f"{first[name]}, {start[name]}, {end[name]}")
        checks.expect(f"{label}: FREQ held through idle", start["freq"] == end["freq"] == record["held_lsb"],
                      f"{start['freq']}, {end['freq']}, held {record['held_lsb']}")
        checks.expect(f"{label}: checker counters frozen",
                      (start["errors"], start["words"]) == (end["errors"], end["words"]),
                      f"{start['errors']}/{start['words']} to {end['errors']}/{end['words']}")
    try:
        figures = evaluate(record)
    except WakeError as error:
        checks.expect(f"{label}: wake record complete", False, error)
        return None
    wake = figures["wake_words"]
    checks.expect(f"{label}: checker resynchronised error-free within 32 words of ck_en rising",
                  wake is not None and wake <= 32, f"{wake} words")
    checks.expect(f"{label}: no slipped bit", not figures["slipped"],
                  f"alignment moved by {figures['slips_bits']} bits")
    checks.expect(f"{label}: no error after wake", figures["new_errors"] == 0, figures["new_errors"])
    return figures


async def wake_run(harness, spec):
    checks = Checks()
    marks = {}
    control = ENABLE | CDR_ENABLE | (CAL_START if spec.get("calibrate") else 0)
    await start(harness, control)
    reached = await run_to(harness, "run", 80000, marks)
    checks.expect("reaches run", reached)
    if not reached:
        return finish(harness, checks, {})
    await harness.run(spec.get("run_words", 512))

    cycles = []
    figures = {}
    for index, (words, error_ppm, held) in enumerate(spec["idles"]):
        record = await idle_cycle(harness, control, words, error_ppm, spec.get("check_words", 256), held,
                                  spec.get("registers", False))
        cycles.append(record)
        await harness.run(spec.get("gap_words", 0))
        result = check_cycle(checks, record, f"idle {index}")
        if result:
            figures[f"wake_{index}"] = result["wake_words"]
            figures[f"held_{index}_ppm"] = round(held_error_ppm(record["held_lsb"], spec["ppm"]), 2)
    result = finish(harness, checks, figures)
    result["cycles"] = cycles
    return result


SCENARIOS = {"acquire": acquire, "train": train_run, "unreachable": unreachable, "level_end": level_end,
             "pi_walk": pi_walk, "wake": wake_run}


@cocotb.test()
async def case(dut):
    spec = json.loads(Path(os.environ["SERNAP_LOGIC_CASE"]).read_text())
    parameters = LinkParameters.load(spec["parameters"])
    link = Link(parameters, ppm=spec["ppm"], start_phase_ui=spec["start_phase_ui"], seed=spec["seed"])
    harness = Harness(dut, link, trace=spec.get("trace", False))
    result = await SCENARIOS[spec["scenario"]](harness, spec)
    if harness.trace is not None:
        result["trace"] = harness.trace
    Path(spec["result"]).write_text(json.dumps(result) + "\n")
