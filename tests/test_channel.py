import subprocess

import numpy as np
import pytest

from model import channel


def loss(s21):
    return -20 * np.log10(np.abs(s21))


def test_lossless_line_is_a_pure_delay():
    freq = np.array([1e6, 100e6, 1e9, 3.3e9])
    s21 = channel.analytic_s21(freq, dc_resistance=0, skin=0, loss_tangent=0)
    assert np.allclose(np.abs(s21), 1, atol=1e-12)
    assert np.allclose(s21, np.exp(-2j * np.pi * freq * channel.DELAY), atol=1e-9)


def test_dc_resistance_alone():
    # a short line is the series resistor between the terminations
    assert loss(channel.analytic_s21(1e3, 5.0, 0, 0)) == pytest.approx(20 * np.log10(105 / 100), abs=1e-4)
    # a long line loses R / 2 Z0 nepers
    assert loss(channel.analytic_s21(1e9, 5.0, 0, 0)) == pytest.approx(8.686 * 5.0 / 100, abs=0.01)


def test_dielectric_alone():
    # pi f tau tan(delta) nepers
    expected = 8.686 * np.pi * 1e9 * channel.DELAY * 0.02
    assert loss(channel.analytic_s21(1e9, 0, 0, 0.02)) == pytest.approx(expected, abs=0.01)
    assert loss(channel.analytic_s21(2e9, 0, 0, 0.02)) == pytest.approx(2 * expected, abs=0.02)


def test_skin_grows_as_root_frequency():
    low = loss(channel.analytic_s21(250e6, 0, 1e-4, 0))
    high = loss(channel.analytic_s21(1e9, 0, 1e-4, 0))
    assert high == pytest.approx(8.686 * 1e-4 * np.sqrt(1e9) / 100, rel=0.01)
    assert high / low == pytest.approx(2, rel=0.01)


def test_committed_values_give_the_loss():
    assert loss(channel.analytic_s21(1e9))[0] == pytest.approx(14.1, abs=0.02)


def test_committed_ladder_comes_from_the_fit():
    values = channel.fit_ladder()
    assert np.allclose(values["skin"], channel.SKIN_BRANCHES, rtol=1e-2)
    assert np.allclose(values["dielectric"], channel.DIELECTRIC_BRANCHES, rtol=1e-2)
    assert values["line_capacitance"] == pytest.approx(channel.LINE_CAPACITANCE, rel=1e-3)


def test_ladder_model_tracks_analytic():
    freq = np.logspace(7, np.log10(4e9), 60)
    error = loss(channel.ladder_s21(freq)) - loss(channel.analytic_s21(freq))
    assert np.max(np.abs(error)) < channel.AC_TOLERANCE_DB


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    channel.write(folder)
    return folder


def test_ngspice_ac_against_analytic(written):
    freq, s21 = channel.ac_response(written)
    worst, passed = channel.check_ac(freq, s21)
    assert passed and worst < channel.AC_TOLERANCE_DB
    # ngspice agrees with the ladder model of the same netlist
    assert np.allclose(s21, channel.ladder_s21(freq), rtol=1e-3, atol=1e-6)


def test_ngspice_loss_at_1ghz(written):
    value = channel.loss_db(written)
    assert channel.check_loss(value)
    assert value >= 14.0


def test_ngspice_pulse_against_inverse_fft(written):
    time, simulated = channel.pulse_response(written)
    figures, passed = channel.check_pulse(time, simulated)
    assert passed, figures
    assert 150 < figures["peak_mv"] < 250


def test_channel_netlist_blocks_dc_and_adds_pads(written):
    deck = f"""* channel differential ac
.include {written / 'channel.spice'}
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac -0.5
rp sp txp 50
rn sn txn 50
xchannel txp txn padp padn channel
rload padp padn 100
.control
set num_threads=1
ac lin 3 1e3 1e9 1e9
print vm(padp,padn)
ac lin 1 1e9 1e9
let gain = vm(padp,padn)
print gain
.endc
.end
"""
    (written / "diff.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "diff.sp"], cwd=written, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    gain = float(result.stdout.split("gain =")[1].split()[0])
    # 1 V differential source behind 100 ohm, S21 = 2 x gain
    pads_included = -20 * np.log10(2 * gain)
    assert channel.loss_db(written) < pads_included < channel.loss_db(written) + 1.5
    low = [line for line in result.stdout.splitlines() if line.strip().startswith("0\t")]
    assert low and float(low[0].split()[-1]) < 0.05


def test_check_ac_catches_errors():
    freq = np.logspace(7, np.log10(4e9), 40)
    good = channel.analytic_s21(freq)
    assert channel.check_ac(freq, good)[1]
    assert not channel.check_ac(freq, good / 2)[1]
    assert not channel.check_ac(freq, good * 1.08)[1]
    with pytest.raises(channel.ChannelError):
        channel.check_ac(freq[:20], good[:20])
    with pytest.raises(channel.ChannelError):
        channel.check_ac(freq, np.zeros_like(good))
    with pytest.raises(channel.ChannelError):
        channel.check_ac(freq[:5], good[:5])


def test_check_pulse_catches_errors():
    grid = np.arange(0, channel.PULSE_STOP, 1e-12)
    expected = channel.analytic_pulse(grid)
    assert channel.check_pulse(grid, expected)[1]
    assert not channel.check_pulse(grid, expected * 0.9)[1]
    assert not channel.check_pulse(grid, np.interp(grid - 30e-12, grid, expected))[1]
    assert not channel.check_pulse(grid, expected + 0.05 * expected.max() * (grid > 5e-9))[1]
    with pytest.raises(channel.ChannelError):
        channel.check_pulse(grid[: len(grid) // 2], expected[: len(grid) // 2])


def test_check_loss_window():
    assert channel.check_loss(14.1)
    assert not channel.check_loss(13.7)
    assert not channel.check_loss(14.3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.loss_db(tmp_path)


@pytest.mark.parametrize("damage", ["drop_ends", "garbage", "empty"])
def test_garbled_netlist_fails(tmp_path, damage):
    channel.write(tmp_path)
    line = tmp_path / "line.spice"
    text = line.read_text()
    if damage == "drop_ends":
        line.write_text(text.replace(".ends line", ""))
    elif damage == "garbage":
        line.write_text(text.replace("rdc1 s1", "rdc1 s1 s1 s1 zz"))
    else:
        line.write_text("")
    with pytest.raises(channel.ChannelError):
        channel.loss_db(tmp_path)


def test_script_fails_when_the_reference_moves(tmp_path, monkeypatch, capsys):
    assert channel.main(["--out", str(tmp_path)]) == 0
    monkeypatch.setattr(channel, "SKIN_COEFFICIENT", channel.SKIN_COEFFICIENT * 1.2)
    assert channel.main(["--out", str(tmp_path)]) == 1
    assert "check ac magnitude: FAIL" in capsys.readouterr().out
