import math

import pytest
import sympy as sp

from sizing import thesis


# The results against the thesis, Sect. 2.4.1 and Table 2.2
def test_every_result_agrees_within_one_percent():
    for result in thesis.results():
        assert result.agrees, result


def test_active_inductor_and_resistive_gm_differ_by_root_of_gain():
    assert thesis.resistive_gm() / thesis.active_inductor_gm() == pytest.approx(math.sqrt(10), rel=1e-9)


def test_hand_values():
    omega_c = 2 * math.pi * 2.5e9 * 1e-15
    assert thesis.active_inductor_gm() == pytest.approx(omega_c * math.sqrt(10), rel=1e-9)
    assert thesis.resistive_gm() == pytest.approx(omega_c * 10, rel=1e-9)
    assert thesis.rc_tank_ohm() == pytest.approx(1 / omega_c, rel=1e-9)


# Cases just past each result
def test_gain_taken_as_power_ratio_fails():
    voltage_gain = math.sqrt(10)
    assert not thesis.agrees(thesis.active_inductor_gm(voltage_gain) * 1e6, 50.0)
    assert not thesis.agrees(thesis.resistive_gm(voltage_gain) * 1e6, 157.0)


def test_frequency_taken_as_angular_fails():
    assert not thesis.agrees(thesis.rc_tank_ohm(2.5e9 / (2 * math.pi)) / 1e3, 63.7)


@pytest.mark.parametrize("fraction", [0.75, 2 / 3, 0.85])
def test_split_that_is_no_minimum_fails(fraction):
    assert not thesis.is_minimum(thesis.lna_detector_term(), thesis.id1, thesis.id2, fraction)


def test_split_is_minimum_on_both_sides():
    term = thesis.lna_detector_term().subs({thesis.id1: sp.Symbol("x") * thesis.itot,
                                            thesis.id2: (1 - sp.Symbol("x")) * thesis.itot})
    values = {x: float(term.subs({"x": x, thesis.v0: 0.075, thesis.omega: 1.0, thesis.c: 1.0, thesis.vrf: 1.0,
                                  thesis.q: 1.0, thesis.itot: 1e-6}))
              for x in (0.79, 0.8, 0.81)}
    assert values[0.8] < values[0.79] and values[0.8] < values[0.81]


def test_stationary_maximum_is_refused():
    with pytest.raises(thesis.ThesisError, match="no minimum"):
        thesis.minimum_split(-thesis.lna_detector_term(), thesis.id1, thesis.id2)


def test_term_without_stationary_split_is_refused():
    with pytest.raises(thesis.ThesisError, match="0 stationary"):
        thesis.minimum_split(1 / thesis.id1, thesis.id1, thesis.id2)


def test_equation_with_two_roots_is_refused():
    x = sp.Symbol("x")
    with pytest.raises(thesis.ThesisError, match="2 roots"):
        thesis.only_root(sp.Eq(x**2, 4), x)


# Tolerance edges, both sides
@pytest.mark.parametrize("factor, expected", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_tolerance_edges(factor, expected):
    assert thesis.agrees(157.0 * factor, 157.0) is expected


def test_command_line_reports_agreement(capsys):
    assert thesis.main([]) == 0
    out = capsys.readouterr().out
    assert out.count("agrees") == 5 and "DIFFERS" not in out


def test_command_line_with_a_tighter_tolerance(capsys):
    # Gm is 0.65 % below the thesis, so 0.5 % makes that one result differ
    assert thesis.main(["--within", "0.5"]) == 1
    out = capsys.readouterr().out
    assert out.count("DIFFERS") == 1
