import importlib.util
import math
import re

import numpy as np
import pytest

from crivet import theory

from conftest import ROOT

MARGINS = [2.2, 2.5, 3.0, 4.4035, 5.5]
# the behavioural models step each stretch of constant input 100 times with classical Runge-Kutta
TOLERANCE = 1e-6
GRID = np.linspace(1e-5, 3.0, 300_001)
MAXIMA = {"a1": theory.a1, "a2": theory.a2, "a3": theory.a3, "a4": theory.a4, "a5": theory.a5}
OPTIMA = {"optimum_u": theory.optimum_u, "optimum_u_closed": theory.optimum_u_closed,
          "rc_optimum_u": theory.rc_optimum_u, "precharge_optimum_u": theory.precharge_optimum_u}
GENERAL = {"integrator_discrimination": theory.integrator_discrimination,
           "rc_discrimination": theory.rc_discrimination,
           "precharge_discrimination": theory.precharge_discrimination,
           "double_integrator_discrimination": theory.double_integrator_discrimination,
           "switched_rc_discrimination": theory.switched_rc_discrimination}


# closed forms

def test_a4_at_3_is_one():
    assert theory.a4(3) == 1.0
    assert theory.a4(3.0) == 1.0


def test_root_of_equation_11():
    S, u = theory.rc_bound()
    assert round(S, 4) == 4.4035
    # the paper cuts D/RC to four digits: 0.435552 rounds to 0.4356
    assert 0.4355 <= u < 0.4356
    assert u == pytest.approx(theory.rc_optimum_u(S), abs=1e-15)
    assert theory.rc_output(S, u) == pytest.approx(0.5, abs=1e-14)
    assert theory.a2(S) == pytest.approx(0.0, abs=1e-13)


def test_a2_changes_sign_at_the_root():
    S, _ = theory.rc_bound()
    assert theory.a2(S - 1e-6) < 0 < theory.a2(S + 1e-6)


def test_printed_forms_of_equations_12_and_15():
    for S in MARGINS:
        u = theory.rc_optimum_u(S)
        assert theory.a2(S) == pytest.approx(2 * math.exp(-u) - 2 * math.exp(-S * u) - 1, abs=1e-14)
        half = S / 2
        printed = 2 * half ** (-1 / (S - 1)) - half ** (-S / (S - 1)) - 1
        assert theory.a3(S) == pytest.approx(printed, abs=1e-14)


def test_equations_20_to_22():
    for S in MARGINS:
        for u in (0.2, 0.81, 2.0):
            v1, v2 = theory.switched_rc(S, u)
            assert v1 == pytest.approx(1 - math.exp(-u), abs=1e-15)
            assert v2 == pytest.approx(1 - math.exp(-(S - 1) * u), abs=1e-15)
            assert theory.switched_rc_signal(S, u) == pytest.approx(v2 - v1, abs=1e-15)


def test_a4_is_twice_a1():
    S = np.array(MARGINS)
    assert np.allclose(theory.a4(S), 2 * theory.a1(S), rtol=0, atol=1e-15)


# optima

@pytest.mark.parametrize("S", MARGINS + [2.0001, 6.0, 40.0])
def test_equation_23_by_newton_against_a_grid_and_the_closed_form(S):
    newton = theory.optimum_u(S)
    assert newton == pytest.approx(theory.optimum_u_closed(S), rel=1e-13)

    signal = theory.switched_rc_signal(S, GRID)
    best = GRID[np.argmax(signal)]
    assert abs(newton - best) <= GRID[1] - GRID[0]
    assert theory.switched_rc_signal(S, newton) >= signal.max() - 1e-12
    assert theory.a5(S) == pytest.approx(2 * signal.max(), abs=1e-9)


@pytest.mark.parametrize("guess", [1e-3, 0.5, 0.99, 1.0, 5.0, 50.0])
def test_newton_settles_from_either_side_of_the_root(guess):
    for S in MARGINS:
        assert theory.optimum_u(S, guess) == pytest.approx(theory.optimum_u_closed(S), rel=1e-13)


def test_newton_just_above_the_bound():
    S = 2 + 1e-6
    assert theory.optimum_u(S) == pytest.approx(math.log1p(1e-6) / 1e-6, rel=1e-12)
    assert theory.a5(S) == pytest.approx(2 * math.exp(-1) * 1e-6, rel=1e-5)


@pytest.mark.parametrize("S", MARGINS)
def test_equations_10_and_13_against_a_grid(S):
    for general, optimum, maximum in ((theory.rc_discrimination, theory.rc_optimum_u, theory.a2),
                                      (theory.precharge_discrimination, theory.precharge_optimum_u, theory.a3)):
        values = general(S, GRID)
        assert abs(optimum(S) - GRID[np.argmax(values)]) <= GRID[1] - GRID[0]
        assert maximum(S) == pytest.approx(values.max(), abs=1e-9)


def test_integrator_gain_against_a_grid():
    for S in MARGINS:
        values = theory.double_integrator_discrimination(S, GRID)
        assert abs(1 / (S - 1) - GRID[np.argmax(values)]) <= GRID[1] - GRID[0]
        assert theory.a4(S) == pytest.approx(values.max(), abs=1e-4)


def test_arrays_match_single_values():
    S = np.array(MARGINS)
    for function in list(MAXIMA.values()) + list(OPTIMA.values()):
        assert np.allclose(function(S), [function(value) for value in MARGINS], rtol=1e-14, atol=0)


# behavioural models integrated in time

@pytest.mark.parametrize("S", MARGINS)
@pytest.mark.parametrize("name", list(theory.BRANCHES))
def test_maximum_against_time_integration(name, S):
    worst = theory.simulate(name, S)
    assert worst.discrimination == pytest.approx(theory.BRANCHES[name].maximum(S), abs=TOLERANCE)


@pytest.mark.parametrize("u", [0.3, 1.5])
@pytest.mark.parametrize("name", list(theory.BRANCHES))
def test_discrimination_against_time_integration_off_the_optimum(name, u):
    # at u = 1.5 both integrators clip at the rails
    for S in (2.5, 4.4035):
        worst = theory.simulate(name, S, u)
        assert worst.discrimination == pytest.approx(theory.BRANCHES[name].discrimination(S, u), abs=TOLERANCE)


@pytest.mark.parametrize("name", ["rc", "precharge"])
def test_worst_pulse_ends_at_sampling_whatever_the_order(name):
    S = 3.0
    starts = np.linspace(0.0, S - 1, 5)
    for order in (starts, starts[::-1]):
        worst = theory.simulate(name, S, starts=order)
        assert worst.start_one == S - 1
        assert worst.start_zero == S - 1
        assert worst.discrimination == pytest.approx(theory.BRANCHES[name].maximum(S), abs=TOLERANCE)


def test_earlier_pulse_is_easier_on_the_rc_filters():
    for name in ("rc", "precharge"):
        early = theory.simulate(name, 3.0, starts=[0.0]).discrimination
        late = theory.simulate(name, 3.0, starts=[2.0]).discrimination
        assert early > late + 0.1


@pytest.mark.parametrize("name", ["integrator", "double_integrator", "switched_rc"])
def test_position_does_not_matter_where_the_branch_floats(name):
    S = 3.0
    for start in (0.0, 1.0, 2.0):
        alone = theory.simulate(name, S, starts=[start]).discrimination
        assert alone == pytest.approx(theory.BRANCHES[name].maximum(S), abs=TOLERANCE)


def test_pick_worst_from_either_side():
    starts = [0.0, 0.5, 1.0, 1.5]
    rising = [0.60, 0.70, 0.80, 0.90]
    falling = rising[::-1]
    assert theory.pick_worst(starts, rising, 1) == (0.0, 0.60)
    assert theory.pick_worst(starts, falling, 1) == (1.5, 0.60)
    assert theory.pick_worst(starts, rising, 0) == (1.5, 0.90)
    assert theory.pick_worst(starts, falling, 0) == (0.0, 0.90)


# inputs

def every_function_of_S():
    calls = {name: function for name, function in {**MAXIMA, **OPTIMA}.items()}
    calls.update({name: (lambda S, function=function: function(S, 0.5)) for name, function in GENERAL.items()})
    calls["switched_rc"] = lambda S: theory.switched_rc(S, 0.5)
    calls["rc_output"] = lambda S: theory.rc_output(S, 0.5)
    calls["precharge_output"] = lambda S: theory.precharge_output(S, 0.5)
    calls.update({f"simulate {name}": (lambda S, name=name: theory.simulate(name, S, steps=4))
                  for name in theory.BRANCHES})
    return calls


CALLS = every_function_of_S()


@pytest.mark.parametrize("S", [2, 2.0, 2 - 1e-9, 1.0, 0, -3.0])
@pytest.mark.parametrize("name", list(CALLS))
def test_margin_at_or_below_2_fails(name, S):
    with pytest.raises(ValueError, match=r"S = .* is at or below 2: .* S > 2"):
        CALLS[name](S)


@pytest.mark.parametrize("name", list(CALLS))
def test_margin_just_above_2_passes(name):
    value = CALLS[name](2 + 1e-6)
    values = [value.discrimination] if isinstance(value, theory.Worst) else np.ravel(value)
    assert np.all(np.isfinite(values))


def test_margin_in_an_array_at_2_fails():
    with pytest.raises(ValueError, match=r"S = 2\.0 is at or below 2"):
        theory.a5(np.array([3.0, 2.0, 4.0]))


@pytest.mark.parametrize("S", [math.nan, math.inf, -math.inf, None, "3", True, [3.0, math.nan], [], object()])
@pytest.mark.parametrize("name", list(CALLS))
def test_margin_not_a_finite_number_fails(name, S):
    with pytest.raises(ValueError, match="S must be a finite number above 2"):
        CALLS[name](S)


@pytest.mark.parametrize("u", [0, 0.0, -0.5, math.nan, math.inf, None, "0.5"])
def test_ratio_not_a_finite_positive_number_fails(u):
    for function in GENERAL.values():
        with pytest.raises(ValueError, match="u must be a finite number above 0"):
            function(3.0, u)
    if u is not None:
        with pytest.raises(ValueError, match="u must be a finite number above 0"):
            theory.simulate("rc", 3.0, u)
    with pytest.raises(ValueError, match="u must be a finite number above 0"):
        theory.optimum_u(3.0, u)


@pytest.mark.parametrize("starts", [[-1e-9], [2.0 + 1e-9], [math.nan], [], [[0.0, 1.0]], ["0"]])
def test_pulse_outside_the_window_fails(starts):
    with pytest.raises(ValueError, match="pulse starts must be finite and lie from 0 to S - 1"):
        theory.simulate("rc", 3.0, starts=starts)


def test_pulse_at_both_edges_passes():
    worst = theory.simulate("rc", 3.0, starts=[0.0, 2.0])
    assert worst.start_one == 2.0


def test_unknown_filter_and_bad_steps_fail():
    with pytest.raises(ValueError, match="unknown filter 'slow'"):
        theory.simulate("slow", 3.0)
    for steps in (0, 2.5, True):
        with pytest.raises(ValueError, match="steps must be a whole number above 0"):
            theory.simulate("rc", 3.0, steps=steps)
    with pytest.raises(ValueError, match="S must be a single number"):
        theory.simulate("rc", [3.0, 4.0])


# reference manual

def test_tables_of_the_reference_manual():
    text = (ROOT / "doc" / "theory.rst").read_text()
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) in (4, 6) and re.fullmatch(r"[0-9.]+", words[0]) and all(
                re.fullmatch(r"-?[0-9]+\.[0-9]{4}", word) for word in words[1:]):
            rows.setdefault(len(words), {})[float(words[0])] = words[1:]
    assert sorted(rows[6]) == sorted(rows[4]) == [2.5, 3.0, 4.4035]
    for S, printed in rows[6].items():
        assert printed == [f"{function(S):.4f}" for function in MAXIMA.values()]
    for S, printed in rows[4].items():
        optima = (theory.rc_optimum_u(S), theory.precharge_optimum_u(S), theory.optimum_u(S))
        assert printed == [f"{value:.4f}" for value in optima]

    # the corners' u as printed, from benches/dflat_sizing.py
    points = {"slow corner": 0.609, "optimum of equation 23": theory.optimum_u(2.5), "typical corner": 1.035, "fast corner": 1.768}
    for point, u in points.items():
        line = next(line for line in text.splitlines() if line.startswith(point + " "))
        shown, value, part = line[len(point):].split()
        assert float(shown) == pytest.approx(u, abs=5e-4)
        u = float(shown)
        assert value == f"{theory.switched_rc_discrimination(2.5, u):.4f}"
        assert part == f"{theory.switched_rc_discrimination(2.5, u) / theory.a5(2.5):.2f}"


def test_figures_match_their_script():
    spec = importlib.util.spec_from_file_location("theory_curves", ROOT / "doc" / "plots" / "theory_curves.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    for name, (title, span, scale, names) in script.FIGURES.items():
        text = (ROOT / "doc" / name).read_text()
        assert text.startswith(f"<!-- drawn by {script.SCRIPT} ")
        assert text == script.figure(title, span, scale, names)
