import subprocess
import sys

import pytest

from bench import pi_walk
from bench.pi_walk import WalkError, check_walk, include_text, parse_walk
from bench.stimulus import ROOT, pi_controls


def controls(code, sel=None):
    wanted = pi_controls(code)
    select = wanted["pi_sel"][0] << 1 | wanted["pi_sel"][1] if sel is None else sel
    return select, sum(bit << k for k, bit in enumerate(wanted["therm"]))


def formula_walk():
    """A walk of 33 steps up and 33 down with each code in its own quadrant's selects."""
    words = [(0, 0, *controls(0))]
    code = 0
    for direction in [1] * 33 + [-1] * 33:
        code = (code + direction) % 32
        words.append((direction, code, *controls(code)))
    return words


def text(words):
    return "\n".join(f"word {d} {c} {s} {t}" for d, c, s, t in words) + "\ndone\n"


def test_a_formula_walk_is_read_back():
    words = formula_walk()
    assert parse_walk(text(words) + "pi_walk_tb.sv:57: $finish called at 573000 (1ps)\n") == words


def test_a_select_only_word_keeps_its_code():
    words = formula_walk()
    # code 8 reached from 7 with the even select of code 7 kept, then flipped
    at = next(index for index, word in enumerate(words) if word[:2] == (1, 8))
    words[at:at] = [(1, 8, *controls(8, sel=0b00))]
    check_walk(words)
    inc = include_text(words)
    assert f"let walk_states = {len(words)}" in inc
    codes = next(line for line in inc.splitlines() if line.startswith("compose walk_code"))
    assert " 7 8 8 9 " in codes


@pytest.mark.parametrize("damage", ["jump", "decode", "order", "count", "start"])
def test_a_wrong_walk_fails(damage):
    words = formula_walk()
    if damage == "jump":
        words[5] = (1, 6, *controls(6))
    elif damage == "decode":
        words[5] = (1, 5, *controls(4))
    elif damage == "order":
        words[3], words[40] = words[40], words[3]
    elif damage == "count":
        words = words[:-1]
    else:
        words[0] = (0, 1, *controls(1))
    with pytest.raises(WalkError):
        check_walk(words)


@pytest.mark.parametrize("output", ["", "word 0 0 0 0\n", "word 0 0 0 0\nword x 1 0 1\ndone\n"])
def test_a_garbled_or_unfinished_walk_fails(output):
    with pytest.raises(WalkError):
        parse_walk(output)


def test_a_failed_run_fails():
    with pytest.raises(WalkError):
        parse_walk(text(formula_walk()), returncode=1)


def test_sources_step_at_the_start_of_each_word():
    inc = include_text(formula_walk())
    lines = inc.splitlines()
    # unit 0 goes to the odd input at code 1, the second word, which starts at 15 ns
    therm0 = lines[lines.index("vpi_therm0 pi_therm[0] 0 pwl(") + 1]
    assert therm0.startswith("+ 0 0 14.9n 0 15n {vdd} ")
    # the odd select moves at code 16, the seventeenth word, 10 + 5 * 16 = 90 ns
    sel1 = lines[lines.index("vpi_sel1 pi_sel[1] 0 pwl(") + 1]
    assert sel1.startswith("+ 0 0 89.9n 0 90n {vdd} ")
    # the retime register makes the complements, so the walk drives none
    assert not any("_b" in line.split()[0] for line in lines if line.startswith("vpi_"))
    assert "let walk_up_states = 32" in inc
    downs = next(line for line in lines if line.startswith("compose walk_down")).split()[3:]
    assert downs == ["0"] * 34 + ["1"] * 33


def test_the_deck_holds_what_the_shipped_decoder_makes():
    ran = subprocess.run([sys.executable, "-m", "bench.pi_walk", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr


def test_the_shipped_decoder_keeps_its_selects_for_a_word_at_each_boundary(tmp_path):
    words = pi_walk.run_walk(tmp_path)
    flips = [(d, c) for (_, before, _, _), (d, c, _, _) in zip(words, words[1:]) if c == before]
    assert sorted(flips) == sorted([(1, 8), (1, 16), (1, 24), (1, 0), (-1, 0), (-1, 24), (-1, 16), (-1, 8)])
