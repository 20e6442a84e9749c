import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "deser.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VDD = 1.8

# ck0b rises through half of vdd at 0.125 ns and every 1 ns after; clk250 rises 300 ps after the
# ck0b edge at 8.125 ns, so every load window opens at a ck0b edge 2.125 ns after a multiple of 4 ns
OPENING = 2.125e-9
PORTS = ("de do ee eo ck0d ck180d rst_n ck_en ck_en0 ck_en180 data7 data6 data5 data4 data3 data2 data1 data0 "
         "err7 err6 err5 err4 err3 err2 err1 err0 clk250 clk125 vdd vss")


def stub(load_delay, load_width=900e-12, load_peak=VDD, load_node="load_next", load_source=None):
    """A deserialiser of sources: ck0b, clk250, clk125 and the enables, a still bus and load_next."""
    lines = [
        ".subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1",
        "cgate g s 1f",
        ".ends",
        ".subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1",
        "cgate g s 1f",
        ".ends",
        f".subckt deser {PORTS}",
        "vck0b ck0b vss pulse(0 {vdd} 100p 50p 50p 450p 1n)",
        "vclk250 clk250 vss pulse(0 {vdd} 8.4n 50p 50p 1950p 4n)",
        "vclk125 clk125 vss pulse(0 {vdd} 8.4n 50p 50p 3950p 8n)",
        "ven0 ck_en0 vss pwl(0 0 32n 0 32.05n {vdd} 52n {vdd} 52.05n 0)",
        "ven180 ck_en180 vss pwl(0 0 32.5n 0 32.55n {vdd} 52.5n {vdd} 52.55n 0)",
        load_source or f"vload {load_node} vss pulse(0 {load_peak} {load_delay} 50p 50p {load_width} 4n)",
    ]
    lines += [f"r{name} {name} vss 1k" for name in PORTS.split()[10:26]]
    lines.append(".ends")
    return "\n".join(lines)


def run_deck(tmp_path, cells):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for the deserialiser deck test")
    body = DECK.read_text().splitlines()[1:]
    deck = "\n".join(["* deserialiser deck on a stub", f".param vdd={VDD}", cells, *body]) + "\n"
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def rise_start(margin):
    """Start of a 50 ps ramp to vdd that passes 90% of vdd `margin` seconds before the opening."""
    return OPENING - margin - 45e-12


@pytest.mark.parametrize("margin", [300e-12, 150e-12, -100e-12])
def test_load_margin_known(tmp_path, margin):
    figures = run_deck(tmp_path, stub(rise_start(margin)))
    assert figures["load_margin_ps"] == pytest.approx(margin * 1e12, abs=3)


def windows(margins):
    """load_next as a ramp to vdd before each checked opening, each with its own margin."""
    first = 8e-9 + OPENING  # the opening of the first checked byte
    points = ["0 0"]
    for index, margin in enumerate(margins):
        start = first + 4e-9 * index - margin - 45e-12
        points += [f"{start:.4e} 0", f"{start + 50e-12:.4e} {VDD}", f"{start + 950e-12:.4e} {VDD}",
                   f"{start + 1000e-12:.4e} 0"]
    return f"vload load_next vss pwl({' '.join(points)})"


@pytest.mark.parametrize("narrow", [1, 12])
def test_least_margin_over_bytes(tmp_path, narrow):
    margins = [300e-12] * 14
    margins[narrow] = 150e-12
    figures = run_deck(tmp_path, stub(0, load_source=windows(margins)))
    assert figures["load_margin_ps"] == pytest.approx(150, abs=3)


def test_load_next_short_of_90_percent_counts_a_period(tmp_path):
    figures = run_deck(tmp_path, stub(rise_start(300e-12), load_peak=0.8 * VDD))
    assert figures["load_margin_ps"] == pytest.approx(-1000)


def test_load_next_a_period_early_counts_a_period(tmp_path):
    # high for the ck0b period before the opening and low again at it
    figures = run_deck(tmp_path, stub(rise_start(1.3e-9), load_width=700e-12))
    assert figures["load_margin_ps"] == pytest.approx(-1000)


def test_still_bus_prints_no_setup_or_hold(tmp_path):
    figures = run_deck(tmp_path, stub(rise_start(300e-12)))
    assert "load_margin_ps" in figures
    assert "setup_margin_ps" not in figures and "hold_margin_ps" not in figures


def test_missing_load_node_prints_no_margin(tmp_path):
    figures = run_deck(tmp_path, stub(rise_start(300e-12), load_node="load_elsewhere"))
    assert "word_errors" in figures
    assert "load_margin_ps" not in figures
