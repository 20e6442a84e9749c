import pytest

from bench.filter_rc import FilterError, elements, filter_sites, read_figures, strap_ohms, summary

# two units hang on a strap to the capacitor's wire node, the far one 3 ohm out, behind the
# 400 ohm diffusion that magic puts between a terminal and its wire
NETLIST = """* clock_path, extracted by Magic
.subckt clock_path vddclk vss
X0 mix_a xslice_a_xunit[0]_unit__a_1_0t4 vddpi__w_1t1 vddpi__w_1t2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 mix_b xslice_b_xunit[0]_unit__a_2_0t4 vddpi__w_1t3 vddpi__w_1t4 sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
X2 vss vddpi__w_1t5 vss vss sky130_fd_pr__nfet_01v8 w=20 l=5
X3 vddclk vddpi__w_1t6 sky130_fd_pr__res_generic_po w=5 l=5
X4 mix_a xslice_a_even vddpi__w_1t7 vddpi__w_1t7 sky130_fd_pr__pfet_01v8 w=4 l=0.15
Rw0 vddpi__w_1t1 vddpi__w_1n1 400
Rw1 vddpi__w_1t3 vddpi__w_1n2 400
Rw2 vddpi__w_1t5 vddpi__w_1n0 150
Rw3 vddpi__w_1n1 vddpi__w_1n0 1
Rw4 vddpi__w_1n2 vddpi__w_1n1 2
Rw5 vddpi__w_1t6 vddpi__w_1n2 60
Rw6 vddpi__w_1t1 vddpi__w_1t3 50000
.ends clock_path
"""


def sites(text=NETLIST, units=2):
    resistors, devices = elements(text)
    return resistors, filter_sites(devices, units)


def test_sites_of_units_capacitor_and_resistor():
    _, (units, caps, resistor) = sites()
    assert units == {"a0": "vddpi__w_1t1", "b0": "vddpi__w_1t3"}
    assert caps == ["vddpi__w_1t5"]
    assert resistor == "vddpi__w_1t6"


def test_strap_is_read_from_the_wire_not_the_terminal():
    resistors, (units, caps, _) = sites()
    ohms = strap_ohms(resistors, units, caps)
    assert ohms["a0"] == pytest.approx(1.0, rel=1e-3)
    assert ohms["b0"] == pytest.approx(3.0, rel=1e-3)


def test_a_parallel_strap_halves_the_resistance():
    doubled = NETLIST.replace("Rw6", "Rw7 vddpi__w_1n2 vddpi__w_1n1 2\nRw6")
    resistors, (units, caps, _) = sites(doubled)
    assert strap_ohms(resistors, units, caps)["b0"] == pytest.approx(2.0, rel=1e-3)


def test_a_unit_cut_off_from_the_capacitor_fails():
    cut = NETLIST.replace("Rw3 vddpi__w_1n1 vddpi__w_1n0 1\n", "")
    resistors, (units, caps, _) = sites(cut)
    with pytest.raises(FilterError):
        strap_ohms(resistors, units, caps)


def test_a_missing_unit_fails():
    with pytest.raises(FilterError):
        sites(units=3)


def test_no_capacitor_fails():
    with pytest.raises(FilterError):
        sites(NETLIST.replace("w=20 l=5", "w=20 l=0.5"))


def test_a_garbled_resistor_fails():
    with pytest.raises(FilterError):
        elements(NETLIST.replace("Rw4 vddpi__w_1n2 vddpi__w_1n1 2", "Rw4 vddpi__w_1n2 vddpi__w_1n1 two"))


def test_the_least_attenuation_is_the_worst_in_either_order():
    units = {"a0": "n1", "b0": "n2"}
    for first, second in ((5.3, 12.8), (12.8, 5.3)):
        log = f"unit_a0_db = {first}\nunit_b0_db = {second}\ncap_0_db = 13.1\ncap_1_db = 12.9\n"
        figures = read_figures(log, ["unit_a0_db", "unit_b0_db", "cap_0_db", "cap_1_db"])
        worst = summary(figures, units, ["c0", "c1"])
        assert worst["units_db"] == 5.3
        assert worst["worst_unit"] == ("a0" if first < second else "b0")
        assert worst["cap_db"] == 12.9


def test_a_figure_missing_or_not_a_number_fails():
    with pytest.raises(FilterError):
        read_figures("unit_a0_db = 12.1\n", ["unit_a0_db", "unit_b0_db"])
    with pytest.raises(FilterError):
        read_figures("unit_a0_db = nan\n", ["unit_a0_db"])
