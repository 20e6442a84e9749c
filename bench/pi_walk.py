"""The interpolator controls of the pi deck, as the shipped decoder makes them word by word.

The decoder (rtl/sernap_pi_decoder.sv) runs in Icarus under bench/pi_walk_tb.sv, which walks it up
from code 0 across the wrap to 1 and down across the wrap to 0, so that it passes every quadrant
boundary in both directions. Every word it makes, those
that only move a select included, becomes one 5 ns state of bench/pi_walk.inc: a PWL source for
each of the logic's control lines, which the deck retimes as the receiver does, and, for the deck's
loop, the code of each word and whether the step into it goes down.

    python3 -m bench.pi_walk            rewrite bench/pi_walk.inc
    python3 -m bench.pi_walk --check    exit 1 unless bench/pi_walk.inc is what the decoder makes
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from bench.logic_cases import ControlError, interpolator_code

ROOT = Path(__file__).resolve().parent.parent
DECODER = ROOT / "rtl" / "sernap_pi_decoder.sv"
WALK_BENCH = ROOT / "bench" / "pi_walk_tb.sv"
OUTPUT = ROOT / "bench" / "pi_walk.inc"

# the first word holds until 15 ns, so that the clock path settles, and every later word for 5 ns,
# because the retime register applies a word two to three ns after the logic moves it.
# Controls move in 100 ps, 100 ps before the word starts.
SETTLE_NS = 10
WORD_NS = 5
EDGE_NS = 0.1
CODES = 32
# 32 steps and one more, so that the walk passes code 0 and does not turn on it
STEPS = CODES + 1
WORD = re.compile(r"^word (-?[01]) (\d+) (\d+) (\d+)$")


class WalkError(RuntimeError):
    pass


def run_walk(folder):
    """(direction, code, pi_sel, pi_therm) of every word of the walk."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise WalkError(f"{tool} is not on the PATH")
    image = Path(folder) / "pi_walk.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(DECODER), str(WALK_BENCH)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise WalkError("the walk does not compile: " + compiled.stderr.strip()[-500:])
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return parse_walk(ran.stdout, ran.returncode)


def parse_walk(text, returncode=0):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    # vvp reports the $finish that follows the last line
    while lines and "$finish called" in lines[-1]:
        lines.pop()
    if returncode != 0 or not lines or lines[-1] != "done":
        raise WalkError("the walk did not finish: " + " / ".join(lines[-3:]))
    words = []
    for line in lines[:-1]:
        match = WORD.match(line)
        if not match:
            raise WalkError(f"unread line of the walk: {line!r}")
        words.append(tuple(int(value) for value in match.groups()))
    check_walk(words)
    return words


def check_walk(words):
    """The walk starts at code 0, moves at most one code a word in its direction, and makes 33 code
    steps up, then 33 down; each word's controls decode to its code."""
    if not words or words[0][:2] != (0, 0):
        raise WalkError("the walk does not start at code 0")
    steps = {1: 0, -1: 0}
    for (_, before, _, _), (direction, code, sel, therm) in zip(words, words[1:]):
        if direction not in steps:
            raise WalkError(f"word at code {code} has no direction")
        if (code - before) % CODES not in (0, direction % CODES):
            raise WalkError(f"the walk moved from {before} to {code} going {direction:+d}")
        steps[direction] += code != before
    for direction, count in steps.items():
        if count != STEPS:
            raise WalkError(f"{count} code steps going {direction:+d}, {STEPS} expected")
    if [word[0] for word in words[1:]] != sorted((word[0] for word in words[1:]), reverse=True):
        raise WalkError("the walk does not go up first and down after")
    for direction, code, sel, therm in words:
        try:
            decoded = interpolator_code(sel, ~sel & 0x3, therm, ~therm & 0xFF)
        except ControlError as error:
            raise WalkError(f"controls at code {code}: {error}") from error
        if decoded != code:
            raise WalkError(f"controls of code {code} decode to {decoded}")


def start_ns(word):
    return 0 if word == 0 else SETTLE_NS + WORD_NS * word


def pwl(name, node, levels):
    """A PWL source that holds each word's level, 0 or 1 of vdd."""
    points = [f"0 {level_text(levels[0])}"]
    for word in range(1, len(levels)):
        if levels[word] != levels[word - 1]:
            start = start_ns(word)
            points.append(f"{start - EDGE_NS:g}n {level_text(levels[word - 1])} {start:g}n {level_text(levels[word])}")
    rows = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return [f"{name} {node} 0 pwl("] + [f"+ {row}" for row in rows[:-1]] + [f"+ {rows[-1]})"]


def level_text(level):
    return "{vdd}" if level else "0"


def include_text(words):
    up_states = next(index for index, word in enumerate(words) if word[0] == 1 and word[1] == CODES - 1) + 1
    lines = [
        "* Generated by python3 -m bench.pi_walk from rtl/sernap_pi_decoder.sv; do not edit.",
        "* The interpolator controls of the pi deck as the decoder makes them, one word a state, before",
        f"* the retime register: the first state until {start_ns(1)} ns, then one every {WORD_NS} ns. The walk goes up",
        "* from code 0 across the wrap to 1, then down across the wrap to 0, and keeps the words in which",
        "* only a select moves.",
    ]
    for bit in (1, 0):
        levels = [(word[2] >> bit) & 1 for word in words]
        lines += pwl(f"vpi_sel{bit}", f"pi_sel[{bit}]", levels)
    for bit in range(7, -1, -1):
        levels = [(word[3] >> bit) & 1 for word in words]
        lines += pwl(f"vpi_therm{bit}", f"pi_therm[{bit}]", levels)
    codes = [str(word[1]) for word in words]
    # compose reads "1 -1" as one difference, so the list holds no sign
    downs = [str(int(word[0] < 0)) for word in words]
    lines += [
        ".control",
        "* the code of each state, and whether the step into it goes down (1) or up (0, the first too)",
        f"let walk_states = {len(words)}",
        f"* the states up to the first of code {CODES - 1}",
        f"let walk_up_states = {up_states}",
    ]
    for name, values in (("walk_code", codes), ("walk_down", downs)):
        lines.append(f"compose {name} values " + " ".join(values))
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pi deck's controls from the shipped decoder")
    parser.add_argument("--check", action="store_true", help="compare with the committed file instead")
    options = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="pi_walk_") as folder:
            text = include_text(run_walk(folder))
    except WalkError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.check:
        if not OUTPUT.exists() or OUTPUT.read_text() != text:
            print(f"error: {OUTPUT.relative_to(ROOT)} is not what the decoder makes; run python3 -m bench.pi_walk",
                  file=sys.stderr)
            return 1
        print(f"{OUTPUT.relative_to(ROOT)} matches the decoder")
        return 0
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
