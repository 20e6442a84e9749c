import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "rtl" / "run_deser16.sh"
BASH = shutil.which("bash")
FIGURE = re.compile(r"^(rtl_\w+) = (-?\d+)$")


def run_bench(*options, environment=None):
    result = subprocess.run(
        [BASH, str(RUNNER), *options],
        capture_output=True,
        text=True,
        timeout=120,
        env=environment,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result.returncode, figures


def option(name, value):
    return f"-Ptb_sernap_deser16.{name}={value}"


def test_iverilog_present():
    assert shutil.which("iverilog"), "iverilog is needed for the 8:16 stage test"
    assert shutil.which("vvp"), "vvp is needed for the 8:16 stage test"


def test_words_and_latency():
    code, figures = run_bench()
    assert code == 0
    assert figures["rtl_word_errors"] == 0
    assert figures["rtl_unknown_outputs"] == 0
    assert figures["rtl_latency_cycles"] == 1
    assert figures["rtl_words"] >= 64


@pytest.mark.parametrize("stages, latency", [(1, 3), (2, 5)])
def test_latency_known_answer(stages, latency):
    code, figures = run_bench(option("EXTRA_STAGES", stages))
    assert code == 0
    assert figures["rtl_latency_cycles"] == latency


def test_swapped_bytes_fail():
    code, figures = run_bench(option("SWAP_BYTES", 1))
    assert code != 0
    assert figures["rtl_word_errors"] > 0


def test_unknown_output_fails():
    code, figures = run_bench(option("FORCE_UNKNOWN", 1))
    assert code != 0
    assert figures["rtl_unknown_outputs"] > 0


def test_missing_source_fails():
    code, figures = run_bench(str(ROOT / "rtl" / "nonexistent.sv"))
    assert code != 0
    assert "rtl_word_errors" not in figures


def test_missing_simulator_fails(tmp_path):
    for tool in ("dirname", "mktemp", "rm"):
        (tmp_path / tool).symlink_to(shutil.which(tool))
    environment = dict(os.environ, PATH=str(tmp_path))
    code, figures = run_bench(environment=environment)
    assert code != 0
    assert figures == {}
