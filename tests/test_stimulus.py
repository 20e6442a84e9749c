import pytest

from bench.stimulus import LEVELS, ROOT, drawn_levels, netlist_cells, preamble


def setup_with(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return {"header": tmp_path / "header.spice", "netlist": netlist}


def test_schematic_netlist_keeps_every_level(tmp_path):
    setup = setup_with(tmp_path, ".subckt pi_slice a b\n.ends\n.SUBCKT clk_chain a b\n.ends\n")
    lines = preamble(setup, "deck")
    assert [line for line in lines if "spice/" in line] == [f".include {ROOT / level}" for level in LEVELS]


def test_drawn_level_is_left_out(tmp_path):
    setup = setup_with(tmp_path, "* extracted\n.SUBCKT clock_path cki ckq\nm1 a b c d nfet\n.ENDS\n")
    lines = preamble(setup, "deck")
    assert f".include {ROOT / 'spice/clock_path.spice'}" not in lines
    assert f".include {ROOT / 'spice/front_end.spice'}" in lines
    assert f".include {ROOT / 'spice/sernap_rx.spice'}" in lines
    assert f".include {ROOT / 'spice/clock_route.spice'}" in lines
    assert drawn_levels(setup) == ["spice/clock_path.spice"]
    assert drawn_levels(setup, ()) == []


def test_cell_names_need_a_subckt_line(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("xclock_path a b clock_path\n* .subckt front_end\n.subckt slicer_bank x\n.ends\n")
    assert netlist_cells(path) == {"slicer_bank"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        preamble({"header": tmp_path / "h.spice", "netlist": tmp_path / "none.spice"}, "deck")


def test_idle_stops_the_clocks_and_the_ctle_between_its_edges():
    from bench.stimulus import control_lines
    lines = control_lines({"vdd": 1.8, "vddclk": 1.8}, 3, 10, 20, idle=(100e-9, 200e-9))
    sources = {line.split()[0]: line for line in lines if line.startswith(("v_pd ", "v_ck_en "))}
    values = {name: [float(word) for word in line.split("pwl(")[1].rstrip(")").split()] for name, line in sources.items()}
    pd, ck_en = values["v_pd"], values["v_ck_en"]
    assert pd[1::2] == [0, 0, 1.8, 1.8, 0] and ck_en[1::2] == [1.8, 1.8, 0, 0, 1.8]
    assert pd[2] == pytest.approx(100e-9) and pd[6] == pytest.approx(200e-9)
