import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from bench.logic_cases import ENABLE, FORCE_PI, FORCE_TRIM, interpolator_code, select_moves_legal
from bench.stimulus import pi_controls
from model import prbs


async def clocked(dut, clock="clk"):
    cocotb.start_soon(Clock(getattr(dut, clock), 8, unit="ns").start())
    dut.rst_n.value = 0
    await ClockCycles(getattr(dut, clock), 2)
    await FallingEdge(getattr(dut, clock))
    dut.rst_n.value = 1


def decoder_outputs(dut):
    return {"pi_sel": int(dut.pi_sel.value), "pi_sel_b": int(dut.pi_sel_b.value),
            "pi_therm": int(dut.pi_therm.value), "pi_therm_b": int(dut.pi_therm_b.value)}


def decoded(outputs):
    return interpolator_code(outputs["pi_sel"], outputs["pi_sel_b"], outputs["pi_therm"], outputs["pi_therm_b"])


# interpolator decoder

@cocotb.test()
async def decoder_follows_stimulus_table(dut):
    dut.code.value = 0
    await clocked(dut)
    path = list(range(1, 32)) + [0, 1, 2] + list(range(1, -1, -1)) + list(range(31, 20, -1))
    previous = decoder_outputs(dut)
    assert decoded(previous) == 0
    for code in path:
        dut.code.value = code
        for _ in range(3):
            await FallingEdge(dut.clk)
            outputs = decoder_outputs(dut)
            assert select_moves_legal(previous, outputs), f"select moved under load toward {code}"
            previous = outputs
            if int(dut.applied.value) == code:
                break
        assert int(dut.applied.value) == code, f"code {code} not reached in 3 words"
        expected = pi_controls(code)
        units = sum(expected["therm"])
        assert outputs["pi_therm"] == sum(bit << k for k, bit in enumerate(expected["therm"])), code
        assert outputs["pi_therm_b"] == ~outputs["pi_therm"] & 0xFF
        assert outputs["pi_sel_b"] == ~outputs["pi_sel"] & 0x3
        if units < 8:
            assert outputs["pi_sel"] & 1 == expected["pi_sel"][1], f"even select at {code}"
        if units > 0:
            assert outputs["pi_sel"] >> 1 == expected["pi_sel"][0], f"odd select at {code}"
        assert decoded(outputs) == code


@cocotb.test()
async def decoder_known_codes(dut):
    dut.code.value = 0
    await clocked(dut)
    dut.code.value = 9
    await ClockCycles(dut.clk, 16)
    await FallingEdge(dut.clk)
    assert int(dut.applied.value) == 9
    assert int(dut.pi_sel.value) == 0b01, "code 9 uses IB and Q"
    assert int(dut.pi_therm.value) == 0x7F, "code 9 puts 7 units on Q"
    dut.code.value = 23
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    assert int(dut.pi_sel.value) == 0b11, "code 23 uses IB and QB"
    assert int(dut.pi_therm.value) == 0x7F, "code 23 puts 7 units on QB"


# phase detector

def detector_reference(previous_data, previous_err, data, err, previous_blank=False, blank=False):
    window = [(previous_data >> 14) & 1, (previous_data >> 15) & 1] + [(data >> k) & 1 for k in range(16)]
    errors = [(previous_err >> 15) & 1] + [(err >> k) & 1 for k in range(16)]
    late = 0
    for k in range(0, 16, 2):
        if window[k + 1:k + 4] == [0, 1, 1] and not blank:
            late += 1 if errors[k + 1] else -1
    for k in range(-1, 15, 2):
        if window[k + 1:k + 4] == [1, 1, 0] and not (previous_blank if k < 0 else blank):
            late += -1 if errors[k + 1] else 1
    ones = [k for k in range(16) if (data >> k) & 1 and not blank]
    level = sum(1 if (err >> k) & 1 else -1 for k in ones)
    below = sum(1 for k in ones if not (err >> k) & 1)
    return late, level, below


@cocotb.test()
async def detector_votes_known_words(dut):
    dut.enable.value = 1
    dut.blank.value = 0
    dut.data_word.value = 0
    dut.err_word.value = 0
    await clocked(dut)

    # ones at bits 2..4 form one 0,1,1 around even bit 2, ones at bits 1..3 one 1,1,0
    # around odd bit 3, and ones at bits 3..4 only patterns that neither slicer votes on
    cases = [
        (0b0000_0000_0001_1100, 0b0000_0000_0000_0100, 1),
        (0b0000_0000_0001_1100, 0b0000_0000_0000_0000, -1),
        (0b0000_0000_0000_1110, 0b0000_0000_0000_1000, -1),
        (0b0000_0000_0000_1110, 0b0000_0000_0000_0000, 1),
        (0b0000_0000_0001_1000, 0b0000_0000_0001_1000, 0),
    ]
    for data, err, late in cases:
        dut.data_word.value = 0
        dut.err_word.value = 0
        await FallingEdge(dut.clk)
        dut.data_word.value = data
        dut.err_word.value = err
        await FallingEdge(dut.clk)
        dut.data_word.value = 0
        dut.err_word.value = 0
        await FallingEdge(dut.clk)
        assert dut.late.value.to_signed() == late, f"data {data:016b} err {err:016b}"
        assert dut.early.value.to_signed() == -late and dut.early_triple.value.to_signed() == -3 * late


@cocotb.test()
async def detector_matches_reference(dut):
    dut.enable.value = 1
    dut.blank.value = 0
    dut.data_word.value = 0
    dut.err_word.value = 0
    await clocked(dut)
    generator = random.Random(5)
    previous = (0, 0, False)
    blanked = 0
    expected = None

    # the totals of a word come out two words after it
    for _ in range(300):
        data, err = generator.getrandbits(16), generator.getrandbits(16)
        blank = generator.random() < 0.3
        dut.data_word.value = data
        dut.err_word.value = err
        dut.blank.value = int(blank)
        await FallingEdge(dut.clk)
        if expected is not None:
            late, level, below, was_blank = expected
            assert dut.late.value.to_signed() == late
            assert dut.early.value.to_signed() == -late
            assert dut.early_triple.value.to_signed() == -3 * late
            assert dut.level_error.value.to_signed() == level
            assert int(dut.below.value) == below
            blanked += was_blank and (late, level, below) == (0, 0, 0)
        expected = detector_reference(previous[0], previous[1], data, err, previous[2], blank) + (blank,)
        previous = (data, err, blank)
    assert blanked > 50, "a blanked word neither votes nor adapts"
    dut.blank.value = 0
    dut.enable.value = 0
    await FallingEdge(dut.clk)
    assert dut.late.value.to_signed() == 0 and dut.level_error.value.to_signed() == 0
    assert dut.early.value.to_signed() == 0 and dut.early_triple.value.to_signed() == 0


@cocotb.test()
async def detector_blank_reaches_the_closing_vote(dut):
    dut.enable.value = 1
    dut.blank.value = 0
    dut.data_word.value = 0
    dut.err_word.value = 0
    await clocked(dut)

    # bits 14 and 15 high with error 1 at bit 15, then a word starting with 0: the 1,1,0 of odd bit 15
    # closes in the next word and votes early (-1) unless the word of its error decision was blanked
    for blank, late in ((0, -1), (1, 0)):
        dut.data_word.value = 0
        dut.err_word.value = 0
        await FallingEdge(dut.clk)
        dut.data_word.value = 0xC000
        dut.err_word.value = 0x8000
        dut.blank.value = blank
        await FallingEdge(dut.clk)
        dut.data_word.value = 0
        dut.err_word.value = 0
        dut.blank.value = 0
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        assert dut.late.value.to_signed() == late, f"blank {blank}"


# loop

def votes(dut, late):
    dut.late.value = late
    dut.early.value = -late
    dut.early_triple.value = -3 * late


async def loop_start(dut, kp, ki):
    dut.run.value = 1
    dut.restart.value = 0
    dut.hold.value = 0
    dut.integrate.value = 1
    dut.track.value = 0
    dut.centre.value = 0
    dut.train.value = 1
    dut.estimate.value = 0
    dut.nudge.value = 0
    votes(dut, 0)
    dut.kp.value = kp
    dut.ki.value = ki
    dut.force_code.value = 0
    dut.target.value = 0
    dut.boost.value = 0
    dut.recall.value = 0
    dut.slow.value = 0
    dut.slow_update.value = 0
    await clocked(dut)


@cocotb.test()
async def loop_proportional_step(dut):
    await loop_start(dut, kp=4, ki=15)
    votes(dut, -1)
    await ClockCycles(dut.clk, 17)
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == 1, "16 early votes at kp 4 make one step up, a word after the votes"
    votes(dut, 1)
    await ClockCycles(dut.clk, 48)
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == 30, "late votes move the code down through the wrap"


@cocotb.test()
async def loop_one_step_a_word(dut):
    await loop_start(dut, kp=0, ki=0)
    votes(dut, -15)
    codes = []
    for _ in range(40):
        await FallingEdge(dut.clk)
        codes.append(int(dut.code.value))
    steps = [(second - first) % 32 for first, second in zip(codes, codes[1:])]
    # 55295 LSB of proportional step and 5120 of integrator a word, 0.92 code
    assert set(steps) <= {0, 1} and 33 <= sum(steps) <= 37, steps


@cocotb.test()
async def loop_integrator_and_average(dut):
    await loop_start(dut, kp=15, ki=0)
    votes(dut, -1)
    await ClockCycles(dut.clk, 5)
    await FallingEdge(dut.clk)
    assert dut.integrator.value.to_signed() == 4 * 1024, "a vote reaches the integrator two words later"
    await ClockCycles(dut.clk, 10)
    assert dut.integrator.value.to_signed() == 5120, "the integrator stops at about 305 ppm"
    votes(dut, 1)
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    votes(dut, 0)
    await ClockCycles(dut.clk, 140)
    held = dut.integrator.value.to_signed()
    assert dut.frequency.value.to_signed() == held
    before = int(dut.code.value)
    dut.hold.value = 1
    await ClockCycles(dut.clk, 64)
    await FallingEdge(dut.clk)
    assert dut.integrator.value.to_signed() == held
    moved = (int(dut.code.value) - before) % 32
    assert abs(moved - 64 * held / 65536) <= 1


@cocotb.test()
async def loop_centres_on_hold(dut):
    await loop_start(dut, kp=4, ki=15)
    dut.integrate.value = 0
    await FallingEdge(dut.clk)
    origin = int(dut.phase.value)
    dut.track.value = 1
    votes(dut, -1)
    await ClockCycles(dut.clk, 16)
    await FallingEdge(dut.clk)
    votes(dut, 0)
    await ClockCycles(dut.clk, 112)
    await FallingEdge(dut.clk)
    assert int(dut.phase.value) - origin == 65536, "sixteen votes at kp 4 make one code"
    dut.hold.value = 1
    dut.centre.value = 1
    await FallingEdge(dut.clk)
    dut.centre.value = 0
    dut.track.value = 0
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)

    # the dither rose by 1/16 code a word for 16 words and then stood; the window sums the middle of
    # the code in use before each of its first 127 words, 17 words in the first code and 110 in the
    # next, and divides by 128
    middle = 32768 - (origin & 0xFFFF)
    mean = (17 * middle + 110 * (65536 + middle)) // 128
    assert int(dut.phase.value) - origin == mean, (int(dut.phase.value) - origin, mean)


@cocotb.test()
async def loop_estimate_sets_the_hold_drift(dut):
    await loop_start(dut, kp=4, ki=15)
    dut.integrate.value = 0
    dut.estimate.value = 1
    votes(dut, -1)
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    votes(dut, 0)
    await ClockCycles(dut.clk, 11)
    await FallingEdge(dut.clk)
    dut.estimate.value = 0
    dut.hold.value = 1
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)

    # four votes of 4096 LSB over a 16-word estimate give 1024 LSB a word in the hold
    before = int(dut.phase.value)
    await ClockCycles(dut.clk, 8)
    await FallingEdge(dut.clk)
    assert int(dut.phase.value) - before == 8 * 1024
    dut.train.value = 0
    await ClockCycles(dut.clk, 4)
    before = int(dut.phase.value)
    await ClockCycles(dut.clk, 8)
    assert int(dut.phase.value) == before, "outside training a hold advances by the frequency alone"


@cocotb.test()
async def loop_nudge_moves_one_code(dut):
    await loop_start(dut, kp=4, ki=15)
    votes(dut, -4)
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    votes(dut, 0)
    dut.hold.value = 1
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    origin = int(dut.phase.value)
    assert origin % 65536 != 0, "the test needs a fraction to keep"

    # a nudge reaches the phase a word after it
    codes = []
    for nudge in (1, 1, 0, -1, -1, -1, 0, 0):
        dut.nudge.value = nudge & 3
        await FallingEdge(dut.clk)
        moved = (int(dut.phase.value) - origin) % 2 ** 21
        codes.append((moved - 2 ** 21 if moved >= 2 ** 20 else moved) / 65536)
    dut.nudge.value = 0
    assert codes == [0, 1, 2, 2, 1, 0, -1, -1], "one whole code a nudge, fraction kept"
    dut.hold.value = 0
    dut.nudge.value = 1
    before = int(dut.phase.value)
    await FallingEdge(dut.clk)
    assert (int(dut.phase.value) - before) % 2 ** 21 < 64, "a nudge acts only in a hold; the integrator moves a few LSB"


@cocotb.test()
async def loop_forced_walk(dut):
    await loop_start(dut, kp=4, ki=8)
    votes(dut, -3)
    await ClockCycles(dut.clk, 30)
    votes(dut, 0)
    dut.force_code.value = 1
    await FallingEdge(dut.clk)
    origin = int(dut.code.value)
    dut.target.value = (origin + 16) % 32
    codes = [origin]
    for _ in range(20):
        await FallingEdge(dut.clk)
        codes.append(int(dut.code.value))
    moves = [(second - first) % 32 for first, second in zip(codes, codes[1:])]
    assert moves[:16] == [1] * 16 and codes[16] == (origin + 16) % 32 and set(moves[16:]) == {0}
    dut.force_code.value = 0
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == codes[-1], "release keeps the code"


@cocotb.test()
async def loop_boost_raises_the_proportional_step_by_half(dut):
    await loop_start(dut, kp=4, ki=15)
    dut.boost.value = 1
    votes(dut, -1)

    # 6144 LSB a vote: ten votes stay below a code, eleven pass it
    await ClockCycles(dut.clk, 11)
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == 0, "ten early votes at kp 4 raised by half stay below one step"
    await FallingEdge(dut.clk)
    assert int(dut.code.value) == 1, "eleven early votes at kp 4 raised by half make one step up"
    votes(dut, 0)
    await ClockCycles(dut.clk, 3)
    assert int(dut.code.value) == 1, "no vote moves nothing"


@cocotb.test()
async def loop_slow_average_and_recall(dut):
    await loop_start(dut, kp=15, ki=0)
    votes(dut, -1)
    await ClockCycles(dut.clk, 3)
    votes(dut, 0)
    await ClockCycles(dut.clk, 140)
    await FallingEdge(dut.clk)
    first = dut.integrator.value.to_signed()
    assert first == 3 * 1024 and dut.frequency.value.to_signed() == first

    # from run on the held frequency starts at the 64-word average and follows the integrator
    # with a time constant of 1024 words
    dut.slow.value = 1
    dut.slow_update.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    votes(dut, -1)
    await FallingEdge(dut.clk)
    votes(dut, 0)
    await FallingEdge(dut.clk)
    second = dut.integrator.value.to_signed()
    assert second == 4 * 1024
    await ClockCycles(dut.clk, 1023)
    await FallingEdge(dut.clk)
    expected = second - (second - first) * (1 - 2 ** -10) ** 1024
    assert abs(dut.frequency.value.to_signed() - expected) <= 3, (dut.frequency.value.to_signed(), expected)
    assert dut.frequency.value.to_signed() < second - 300, "not the 64-word average"

    # no update while held or between updates, and recall loads the integrator from it
    held = dut.frequency.value.to_signed()
    dut.slow_update.value = 0
    await ClockCycles(dut.clk, 100)
    dut.slow_update.value = 1
    dut.hold.value = 1
    await ClockCycles(dut.clk, 100)
    await FallingEdge(dut.clk)
    assert dut.frequency.value.to_signed() == held
    dut.recall.value = 1
    await FallingEdge(dut.clk)
    dut.recall.value = 0
    assert dut.integrator.value.to_signed() == held
    dut.slow.value = 0
    await ClockCycles(dut.clk, 2)
    assert dut.frequency.value.to_signed() != held, "before run FREQ is the 64-word average"


# level

async def level_start(dut):
    for name in ("adapt", "load", "override", "zero", "clear"):
        getattr(dut, name).value = 0
    dut.level_error.value = 0
    dut.load_value.value = 0
    dut.offset.value = 0
    dut.override_level.value = 0
    await clocked(dut)


def level_dither(level, sweep):
    ramp = 2 * ((sweep >> 1) % 32) - 31
    if sweep % 128 >= 64:
        ramp = -ramp
    return (level * ramp * 3 + 128) >> 8


def last_load(sweep):
    """Sweep value at which the taps were last loaded, the odd one before the current value."""
    return (sweep - 1) % 128 if sweep % 2 == 0 else (sweep - 2) % 128


@cocotb.test()
async def level_lms_and_taps(dut):
    await level_start(dut)
    dut.adapt.value = 1
    dut.level_error.value = 8
    await ClockCycles(dut.clk, 32)
    await FallingEdge(dut.clk)
    assert int(dut.level.value) == 8, "eight signs a word at five fraction bits"
    dut.adapt.value = 0
    dut.load.value = 1
    dut.load_value.value = 64
    await FallingEdge(dut.clk)
    dut.load.value = 0
    for offset, even, odd in ((8, 72, 56), (-8, 56, 72), (15, 79, 49), (0, 64, 64)):
        dut.offset.value = offset & 0x1F
        await ClockCycles(dut.clk, 8)
        await FallingEdge(dut.clk)
        shift = level_dither(64, last_load(int(dut.sweep.value)))
        assert (int(dut.level_e.value), int(dut.level_o.value)) == (even + shift, odd + shift), offset
    dut.override.value = 1
    dut.override_level.value = 17
    await ClockCycles(dut.clk, 2)
    assert int(dut.level_e.value) == 17 and int(dut.level_o.value) == 17
    dut.zero.value = 1
    await ClockCycles(dut.clk, 2)
    assert int(dut.level_e.value) == 0 and int(dut.level_o.value) == 0


@cocotb.test()
async def level_dither_is_common(dut):
    await level_start(dut)
    dut.load.value = 1
    dut.load_value.value = 64
    dut.offset.value = 8
    await FallingEdge(dut.clk)
    dut.load.value = 0

    # the products take six words to reach the taps
    await ClockCycles(dut.clk, 8)
    await FallingEdge(dut.clk)
    even, odd, changed = [], [], []
    for _ in range(128):
        await FallingEdge(dut.clk)
        even.append(int(dut.level_e.value))
        odd.append(int(dut.level_o.value))
        changed.append(int(dut.changed.value))
    assert all(first - second == 16 for first, second in zip(even, odd)), "the dither is common to both taps"
    assert sum(even) == 128 * 72 and sum(odd) == 128 * 56, "the dither averages to zero over its period"
    assert (min(even), max(even)) == (72 - 23, 72 + 23), "the dither spans 0.36 L"
    assert sorted(even) == sorted(72 + level_dither(64, sweep) for sweep in range(128))
    moves = [index for index in range(1, 128) if even[index] != even[index - 1]]
    assert all(second - first >= 2 for first, second in zip(moves, moves[1:])), "taps move every second word"
    assert [index for index in range(1, 128) if changed[index]] == moves, "changed marks every move"


@cocotb.test()
async def level_end_flag(dut):
    await level_start(dut)
    dut.adapt.value = 1
    dut.level_error.value = 16
    await ClockCycles(dut.clk, 400)
    await FallingEdge(dut.clk)
    assert int(dut.level.value) == 127
    assert int(dut.at_end.value) == 1, "pushed against code 127 for more than 64 words"
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    dut.level_error.value = -4
    await ClockCycles(dut.clk, 100)
    assert int(dut.at_end.value) == 0 and int(dut.level.value) < 127


# balance shift training

async def train_on(dut, lowest_sample, lock, limit=6000):
    """Run a training on a fake eye: lowest_sample(p) is the lowest d = 1 sample in level codes at
    code p, and lock(n) the code at which the loop locks for offset n."""
    dut.start.value = 0
    dut.level.value = 80
    dut.below.value = 0
    dut.late.value = 0
    await clocked(dut)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    walked = 0
    offsets = []
    contours = set()
    for _ in range(limit):
        await FallingEdge(dut.clk)
        offset = dut.offset.value.to_signed()
        if not offsets or offsets[-1] != offset:
            offsets.append(offset)
        walked += dut.nudge.value.to_signed()
        position = lock(offset) + walked
        low = lowest_sample(position)
        if dut.override.value and dut.contour.value:
            contours.add((int(dut.opening.value), int(dut.override_level.value)))
        dut.below.value = 5 if dut.override.value and int(dut.override_level.value) > low else 0
        if dut.done.value:
            return {"offset": offset, "walked": walked, "margin": int(dut.margin.value),
                    "phase_fail": int(dut.phase_fail.value), "offsets": offsets, "contours": contours}
    raise AssertionError("training did not finish")


@cocotb.test()
async def training_centres_the_contour(dut):
    # lock at code n, eye centred on code 3 with a 60-code opening that falls 6 codes a code
    result = await train_on(dut, lambda p: 60 - 6 * abs(p - 3), lambda n: n)
    assert result["offset"] == 3, result
    assert result["walked"] == 0, "every walk returns to the lock"
    assert result["margin"] == 60 and result["phase_fail"] == 0, result
    assert result["offsets"][:3] == [-1, 7, 3], "n is bisected on the sign of the asymmetry"
    assert (60, 45) in result["contours"]

    # an early eye with a steep early side: the lock at -4 has an opening of 46 codes, and its
    # contour at 35 codes reaches from -6 to -2, so -4 is the middle and not the peak at -5
    result = await train_on(dut, lambda p: 50 - (4 if p > -5 else 8) * abs(p + 5), lambda n: n)
    assert result["offset"] == -4, result
    assert (46, 35) in result["contours"], "46 * 3/4 is 34.5, rounded up"


@cocotb.test()
async def training_rounds_the_contour(dut):
    # small openings on a shallow eye centred on code 2, which loses one level code every 4 codes
    for opening, contour in ((3, 2), (5, 4), (6, 5), (7, 5)):
        result = await train_on(dut, lambda p: opening - abs(p - 2) / 4, lambda n: n, limit=20000)
        assert result["offset"] == 2 and result["margin"] == opening, result
        assert (opening, contour) in result["contours"], result
        assert all(level == int(0.75 * width + 0.5) for width, level in result["contours"]), result


@cocotb.test()
async def training_flags_a_shut_eye(dut):
    result = await train_on(dut, lambda p: 2, lambda n: n)
    assert result["margin"] == 2 and result["phase_fail"] == 1, result
    assert result["contours"] == {(2, 2)}, result


# offset calibration

def slicer_words(trims, offsets_mv, step_mv, feedthrough_mv):
    data = err = 0
    for k in range(16):
        even = k % 2 == 0
        data_slicer, error_slicer = (0, 2) if even else (1, 3)
        signal = feedthrough_mv if k % 4 < 2 else -feedthrough_mv
        if signal > offsets_mv[data_slicer] + trims[data_slicer] * step_mv:
            data |= 1 << k
        if signal > offsets_mv[error_slicer] + trims[error_slicer] * step_mv:
            err |= 1 << k
    return data, err


async def calibrate(dut, offsets_mv, step_mv=2.5, latency=3, feedthrough_mv=0.0):
    dut.start.value = 0
    dut.data_word.value = 0
    dut.err_word.value = 0
    await clocked(dut)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    pipeline = [(0, 0)] * latency
    for _ in range(63 * 72 + 20):
        trims = [dut.trim[index].value.to_signed() for index in range(4)]
        pipeline.append(slicer_words(trims, offsets_mv, step_mv, feedthrough_mv))
        dut.data_word.value, dut.err_word.value = pipeline.pop(0)
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            break
    assert int(dut.done.value) == 1, "calibration did not finish"
    return [dut.trim[index].value.to_signed() for index in range(4)], int(dut.fail.value)


@cocotb.test()
async def calibration_finds_trims(dut):
    offsets = (-20.0, 33.0, 0.5, -71.0)
    trims, fail = await calibrate(dut, offsets)
    assert fail == 0
    for offset, trim in zip(offsets, trims):
        assert abs(offset + 2.5 * trim) <= 2.5, (offsets, trims)
    assert trims[0] == 8 and trims[1] == -13


@cocotb.test()
async def calibration_centres_flat_count(dut):
    # +-6 mV of data feedthrough keeps the count at half from -6 to +6 mV of threshold
    offsets = (-20.0, 33.0, 0.5, -71.0)
    trims, fail = await calibrate(dut, offsets, feedthrough_mv=6.0)
    assert fail == 0
    assert trims[0] == 8, trims
    for offset, trim in zip(offsets, trims):
        assert abs(offset + 2.5 * trim) <= 2.5, (offsets, trims)


@cocotb.test()
async def calibration_flags_unreachable(dut):
    offsets = (100.0, -15.0, -100.0, 5.0)
    trims, fail = await calibrate(dut, offsets)
    assert fail == 0b0101
    assert trims[0] == -31 and trims[2] == 31, "unreachable slicers keep the nearer end code"
    assert abs(-15.0 + 2.5 * trims[1]) <= 2.5 and abs(5.0 + 2.5 * trims[3]) <= 2.5


# checker

def prbs_words(count, start=0, flip=None):
    bits = prbs.prbs7(16 * (count + start) + 16)[16 * start:]
    words = []
    for index in range(count):
        word = sum(bit << k for k, bit in enumerate(bits[16 * index:16 * index + 16]))
        if flip and index in flip:
            word ^= flip[index]
        words.append(word)
    return words


async def checker_start(dut):
    for name in ("sync", "count", "clear"):
        getattr(dut, name).value = 0
    dut.data_word.value = 0
    await clocked(dut)


@cocotb.test()
async def checker_syncs_and_counts(dut):
    await checker_start(dut)
    words = prbs_words(120, start=3, flip={60: 0x0100, 70: 0xFFFF})
    dut.sync.value = 1
    synced_at = None
    for index, word in enumerate(words):
        dut.data_word.value = word
        await FallingEdge(dut.clk)
        if synced_at is None and int(dut.synced.value):
            synced_at = index
            dut.sync.value = 0
            dut.count.value = 1
    assert synced_at is not None and synced_at <= 6
    counted = 120 - 1 - synced_at
    assert counted - 2 <= int(dut.words.value) <= counted + 1
    assert int(dut.errors.value) == 1 + 16, "one flipped bit and one inverted word"
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    assert int(dut.errors.value) == 0 and int(dut.words.value) == 0


@cocotb.test()
async def checker_rejects_constant_data(dut):
    await checker_start(dut)
    dut.sync.value = 1
    for word in (0x0000, 0xFFFF):
        dut.data_word.value = word
        await ClockCycles(dut.clk, 20)
        assert int(dut.synced.value) == 0, f"synchronised on {word:04x}"


# sequencer

async def sequencer_start(dut):
    for name in ("enable", "cal_request", "cdr_enable", "train_request", "cal_done", "train_done", "synced", "idle"):
        getattr(dut, name).value = 0
    dut.late.value = 0
    dut.level_error.value = 0
    await clocked(dut)


async def wait_state(dut, state, limit):
    for word in range(limit):
        await FallingEdge(dut.clk)
        if int(dut.state.value) == state:
            return word + 1
    raise AssertionError(f"state {state} not reached in {limit} words, at {int(dut.state.value)}")


@cocotb.test()
async def sequencer_steps_and_outputs(dut):
    await sequencer_start(dut)
    assert int(dut.pd.value) == 1 and int(dut.vcm_fast.value) == 0
    for name in ("enable", "cal_request", "cdr_enable", "train_request"):
        getattr(dut, name).value = 1
    await wait_state(dut, 1, 4)
    fast = 0
    while int(dut.state.value) == 1:
        fast += int(dut.vcm_fast.value)
        await FallingEdge(dut.clk)
    assert fast == 40, "vcm_fast for the settle words"
    assert int(dut.state.value) == 2 and int(dut.cal.value) == 1 and int(dut.pd.value) == 0
    dut.cal_done.value = 1
    await FallingEdge(dut.clk)
    dut.cal_done.value = 0
    words = await wait_state(dut, 4, 400)
    assert 128 <= words <= 260, f"lock after {words} quiet words"
    assert int(dut.locked.value) == 1 and int(dut.loop_run.value) == 1
    dut.train_done.value = 1
    await wait_state(dut, 5, 4)
    dut.train_done.value = 0
    dut.synced.value = 1
    await wait_state(dut, 6, 4)
    assert int(dut.check_count.value) == 1 and int(dut.timeout.value) == 0
    dut.enable.value = 0
    await wait_state(dut, 0, 2)
    await FallingEdge(dut.clk)
    assert int(dut.locked.value) == 0 and int(dut.pd.value) == 1


@cocotb.test()
async def sequencer_time_outs(dut):
    await sequencer_start(dut)
    for name in ("enable", "cal_request", "cdr_enable", "train_request"):
        getattr(dut, name).value = 1
    await wait_state(dut, 2, 60)
    words = await wait_state(dut, 3, 200)
    assert 98 <= words <= 101, f"calibration time-out after {words} words"
    assert int(dut.timeout.value) == 1
    dut.late.value = 3
    words = await wait_state(dut, 4, 400)
    assert 298 <= words <= 301, f"acquisition time-out after {words} words"
    assert int(dut.locked.value) == 0, "one-sided votes never lock"


def sequencer_outputs(dut):
    return {name: int(getattr(dut, name).value) for name in ("ck_en", "pd", "hold", "adapt", "boost", "pause",
                                                              "check_sync", "check_count", "loop_run", "slow",
                                                              "slow_update")}


@cocotb.test()
async def sequencer_idle_and_wake(dut):
    await sequencer_start(dut)
    dut.enable.value = 1
    dut.cdr_enable.value = 1
    dut.synced.value = 1
    await wait_state(dut, 6, 600)
    assert sequencer_outputs(dut) == {"ck_en": 1, "pd": 0, "hold": 0, "adapt": 1, "boost": 0, "pause": 0,
                                      "check_sync": 0, "check_count": 1, "loop_run": 1, "slow": 1,
                                      "slow_update": 1}

    # idle waits until the slow average has run 50 words
    await ClockCycles(dut.clk, 20)
    dut.idle.value = 1
    words = await wait_state(dut, 7, 60)
    assert 25 <= words <= 32, f"idle after {words} more words of run"
    assert int(dut.recall.value) == 1, "the integrator takes the held frequency as idle starts"
    idle_outputs = {"ck_en": 0, "pd": 1, "hold": 1, "adapt": 0, "boost": 0, "pause": 1, "check_sync": 0,
                    "check_count": 0, "loop_run": 1, "slow": 1, "slow_update": 0}
    for _ in range(20):
        await FallingEdge(dut.clk)
        assert int(dut.state.value) == 7 and int(dut.recall.value) == 0
        assert sequencer_outputs(dut) == idle_outputs

    # wake: clocks and ctle at once, 8 frozen words, 16 at raised gain (8 voting) with the checker syncing
    dut.idle.value = 0
    dut.synced.value = 0
    await wait_state(dut, 8, 3)
    seen = []
    for _ in range(24):
        outputs = sequencer_outputs(dut)
        seen.append((outputs["ck_en"], outputs["pd"], outputs["hold"], outputs["adapt"], outputs["boost"],
                     outputs["check_sync"], outputs["pause"], outputs["slow_update"]))
        await FallingEdge(dut.clk)
    assert seen == [(1, 0, 1, 0, 0, 0, 1, 0)] * 8 + [(1, 0, 0, 1, 1, 1, 1, 0)] * 16, seen
    assert int(dut.state.value) == 5 and int(dut.check_sync.value) == 1
    dut.synced.value = 1
    await wait_state(dut, 6, 3)
    paused = updated = 0
    for _ in range(120):
        paused += int(dut.pause.value)
        updated += int(dut.slow_update.value)
        await FallingEdge(dut.clk)
    assert 32 <= paused <= 40, f"integrator paused until 64 words after ck_en rose, {paused} words in run"
    assert 42 <= updated <= 50, f"slow average resumed 100 words after ck_en rose, {updated} of 120 in run"
    assert int(dut.slow.value) == 1 and int(dut.timeout.value) == 0
    dut.enable.value = 0
    await wait_state(dut, 0, 2)
    await FallingEdge(dut.clk)
    assert int(dut.slow.value) == 0 and int(dut.pause.value) == 0


# registers at the top level

async def bus(dut, address, value=None):
    dut.addr.value = address
    dut.we.value = int(value is not None)
    if value is not None:
        dut.wdata.value = value
    await FallingEdge(dut.clk125)
    dut.we.value = 0
    await FallingEdge(dut.clk125)
    return int(dut.rdata.value)


@cocotb.test()
async def registers_read_back(dut):
    dut.data.value = 0
    dut.err.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    await RisingEdge(dut.clk250)
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    dut.rst_n.value = 0
    await ClockCycles(dut.clk125, 2)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk125, 3)
    await FallingEdge(dut.clk125)

    assert await bus(dut, 9) == 0x43, "loop gains reset to kp 3, ki 4"
    assert await bus(dut, 9, 0x3A) == 0x3A
    assert await bus(dut, 5, 0x25) == 0, "trims are read-only until forced"
    await bus(dut, 0, FORCE_TRIM)
    assert await bus(dut, 0) == FORCE_TRIM
    assert await bus(dut, 6, 0x25) == 0x25
    assert await bus(dut, 2, 7) == 0, "the code is read-only until forced"
    assert await bus(dut, 1) & 0xF == 0, "sequencer off"
    await bus(dut, 0, ENABLE)
    assert await bus(dut, 1) & 0xF == 1, "settling"
    await bus(dut, 0, FORCE_PI)
    await bus(dut, 2, 3)
    await ClockCycles(dut.clk125, 8)
    assert await bus(dut, 2) == 3
    assert await bus(dut, 1, 0xFFFF) & 0xF == 0, "status is read-only"
    assert await bus(dut, 13) == 0 and await bus(dut, 15) == 0
    assert int(dut.pi_therm.value) == 0x07
