"""Filter theory of "Soft-Error Filtering: A Solution to the Reliability Problem of Future VLSI
Digital Circuits" (Proceedings of the IEEE, May 1986), Sections III-B and III-C.

Signals are normalised to the supply (0 and 1) and times to the design pulse width D. S is the
security margin, so the sampling instant is S and the corrupting pulse lies inside [0, S]. u is D
over the filter's time constant, which is RC for an RC filter and 1/K for an integrator of gain K,
so u is also the deflection an integrator gathers in one D. The discrimination is the output for a
valid 1 corrupted by a 0 of width D less the output for a valid 0 corrupted by a 1, both sampled
at S (Fig. 7). For the double filters the output is the set branch less the reset branch, which is
what the quantizer sees.
"""

import math
from dataclasses import dataclass

import numpy as np

LEAST_S = 2.0
NEWTON_LIMIT = 200
STEPS = 100
POSITIONS = 9


def margin(S):
    """S as floats, or ValueError when it is not a finite number above 2."""
    values = np.asarray(S)
    if values.dtype.kind not in "iuf" or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"S must be a finite number above {LEAST_S:g}, got {S!r}")
    values = values.astype(float)
    if np.any(values <= LEAST_S):
        low = float(np.min(values))
        raise ValueError(f"S = {low!r} is at or below {LEAST_S:g}: no filter rejects a pulse of width D unless "
                         f"S > {LEAST_S:g} (equations 6 and 7)")
    return values


def ratio(u):
    """u = D/RC (or K·D) as floats, or ValueError when it is not a finite number above 0."""
    values = np.asarray(u)
    if values.dtype.kind not in "iuf" or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"u must be a finite number above 0, got {u!r}")
    return values.astype(float)


def result(values, *inputs):
    if all(np.ndim(value) == 0 for value in inputs):
        return float(values)
    return values


# integrator

def integrator_discrimination(S, u):
    """Equations 5 to 7 for an integrator reset to 0, gain u/D, clipped at the rails."""
    S, u = margin(S), ratio(u)
    return result(np.minimum(1.0, u * (S - 1)) - np.minimum(1.0, u), S, u)


def a1(S):
    """Equation 8, the integrator at K·D·(S - 1) = 1."""
    S = margin(S)
    return result((S - 2) / (S - 1), S)


# rc filter

def rc_output(S, u):
    """Equation 9, the output for a valid 1 corrupted just before sampling, from an initial 0."""
    S, u = margin(S), ratio(u)
    return result(-np.expm1(-(S - 1) * u) * np.exp(-u), S, u)


def rc_discrimination(S, u):
    """Equation 9 for both polarities. The responses are symmetric about 0.5, so the discrimination
    is twice the output less 1."""
    return result(2 * np.asarray(rc_output(S, u)) - 1, S, u)


def rc_optimum_u(S):
    """Equation 10, u = ln(S)/(S - 1)."""
    S = margin(S)
    return result(np.log(S) / (S - 1), S)


def rc_bound():
    """The root of equation 11 and its u, as (S, u).

    The printed equation 11 is garbled. It is rebuilt by putting equation 10 into equation 9, with
    exp(-u) = S**(-1/(S - 1)) and exp(-S·u) = S**(-S/(S - 1)), which gives
    S**(-1/(S - 1)) - S**(-S/(S - 1)) > 1/2. The left side grows with S, so the root is bisected.
    """
    def excess(S):
        return S ** (-1 / (S - 1)) - S ** (-S / (S - 1)) - 0.5

    low, high = 3.0, 6.0
    if not excess(low) < 0 < excess(high):
        raise RuntimeError("equation 11 has no root between 3 and 6")
    while True:
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return high, math.log(high) / (high - 1)


def a2(S):
    """Equation 12, 2·(S**(-1/(S - 1)) - S**(-S/(S - 1))) - 1.

    The printed equation 12 is garbled. It is equation 9 at the u of equation 10 for both
    polarities, that is 2·exp(-u) - 2·exp(-S·u) - 1. It is negative below the root of equation 11,
    where no time constant rejects D.
    """
    S = margin(S)
    return result(2 * (S ** (-1 / (S - 1)) - S ** (-S / (S - 1))) - 1, S)


# rc filter with precharge

def precharge_output(S, u):
    """The output for a valid 1 corrupted just before sampling, from a precharge to 0.5. This is
    the left side of equation 14 before u is fixed."""
    S, u = margin(S), ratio(u)
    return result((1 - 0.5 * np.exp(-(S - 1) * u)) * np.exp(-u), S, u)


def precharge_discrimination(S, u):
    """2·exp(-u) - exp(-S·u) - 1, written with expm1 because it is small near S = 2."""
    S, u = margin(S), ratio(u)
    return result(2 * np.expm1(-u) - np.expm1(-S * u), S, u)


def precharge_optimum_u(S):
    """Equation 13, u = ln(S/2)/(S - 1).

    The printed equation 13 is garbled. It is rebuilt from the output of precharge_output, whose
    derivative in u is zero where exp((S - 1)·u) = S/2, as for equation 10 with the initial 0
    replaced by 0.5. The lower bound of equation 14 at this u reaches 1/2 only as S falls to 2.
    """
    S = margin(S)
    return result(np.log(S / 2) / (S - 1), S)


def a3(S):
    """Equation 15, 2·(S/2)**(-1/(S - 1)) - (S/2)**(-S/(S - 1)) - 1.

    The printed equation 15 is garbled. It is the discrimination of precharge_discrimination at the
    u of equation 13, and it is computed in that form because the printed form cancels near S = 2.
    """
    S = margin(S)
    return result(np.asarray(precharge_discrimination(S, precharge_optimum_u(S))), S)


# double integrator

def double_integrator_discrimination(S, u):
    """Equations 16 to 18 for both polarities, with each integrator clipped at the rails."""
    return result(2 * np.asarray(integrator_discrimination(S, u)), S, u)


def a4(S):
    """Equation 19, 2·(S - 2)/(S - 1), at the limit K·(S - 1)·D = 1 of equation 17."""
    S = margin(S)
    return result(2 * (S - 2) / (S - 1), S)


# double switched-RC filter

def switched_rc(S, u):
    """Equations 20 and 21 as (V1, V2): V1 = 1 - exp(-u) on the branch driven by the corrupting
    pulse, V2 = 1 - exp(-(S - 1)·u) on the other."""
    S, u = margin(S), ratio(u)
    return result(-np.expm1(-u), S, u), result(-np.expm1(-(S - 1) * u), S, u)


def switched_rc_signal(S, u):
    """Equation 22, V2 - V1 = exp(-u) - exp(-(S - 1)·u), written as -exp(-u)·expm1(-(S - 2)·u)."""
    S, u = margin(S), ratio(u)
    return result(-np.exp(-u) * np.expm1(-(S - 2) * u), S, u)


def optimum_u(S, guess=1.0):
    """Equation 23 by Newton's method, the u that maximises equation 22 at a given S.

    The printed equation 23 is lost in the text. It is rebuilt as the derivative of equation 22 in u
    set to zero, -exp(-u) + (S - 1)·exp(-(S - 1)·u) = 0, divided by exp(-u):
    g(u) = (S - 1)·exp(-(S - 2)·u) - 1 = 0. g falls and is convex, g(0) = S - 2 > 0 and g(1) < 0
    because exp(x) > 1 + x, so the root lies in (0, 1). Steps that leave the bracket are replaced
    by bisection, so any positive guess converges.

    The paper states that equation 23 has no explicit solution. It has one, u = ln(S - 1)/(S - 2)
    (optimum_u_closed), and the tests compare the two.
    """
    S = margin(S)
    guess = ratio(guess)
    excess = S - 2
    log_slope = np.log1p(excess)
    low = np.zeros_like(S)
    high = np.maximum(1.0, guess) * np.ones_like(S)
    u = guess * np.ones_like(S)
    for _ in range(NEWTON_LIMIT):
        g = np.expm1(log_slope - excess * u)
        low = np.where(g > 0, u, low)
        high = np.where(g < 0, u, high)
        # far past the root g is -1 and the tangent is flat, so the step is left to bisection
        with np.errstate(divide="ignore", invalid="ignore"):
            step = u + g / (excess * (g + 1))
        outside = ~((step > low) & (step < high))
        step = np.where(outside & (g != 0), 0.5 * (low + high), step)
        settled = np.abs(step - u) <= 4 * np.finfo(float).eps * np.maximum(u, step)
        u = step
        if np.all(settled):
            return result(u, S)
    raise RuntimeError(f"Newton's method on equation 23 did not settle for S = {S!r}")


def optimum_u_closed(S):
    """The explicit root of equation 23, u = ln(S - 1)/(S - 2)."""
    S = margin(S)
    return result(np.log1p(S - 2) / (S - 2), S)


def a5(S):
    """Twice equation 22 at the u of equation 23 found by Newton's method."""
    S = margin(S)
    return result(2 * np.asarray(switched_rc_signal(S, optimum_u(S))), S)


# behavioural models integrated in time

@dataclass(frozen=True)
class Branch:
    initial: tuple  # state before the window for a valid 1 and for a valid 0
    rate: object
    rails: bool
    double: bool
    optimum: object
    discrimination: object
    maximum: object


def single_integrator_rate(state, level, u):
    return u * level[None, :] * np.ones_like(state)


def rc_rate(state, level, u):
    return u * (level[None, :] - state)


def double_integrator_rate(state, level, u):
    return u * np.stack([level, 1 - level])


def switched_rc_rate(state, level, u):
    # each branch charges only while the input closes its switch, and floats otherwise
    return u * (1 - state) * np.stack([level, 1 - level])


def integrator_optimum_u(S):
    """Equations 8 and 19 take K·D·(S - 1) = 1."""
    return result(1 / (margin(S) - 1), S)


def switched_rc_discrimination(S, u):
    """Twice equation 22, because the opposite polarity gives the same signal with the sign changed."""
    return result(2 * np.asarray(switched_rc_signal(S, u)), S, u)


BRANCHES = {
    "integrator": Branch(((0.0,), (0.0,)), single_integrator_rate, True, False,
                         integrator_optimum_u, integrator_discrimination, a1),
    "rc": Branch(((0.0,), (1.0,)), rc_rate, False, False, rc_optimum_u, rc_discrimination, a2),
    "precharge": Branch(((0.5,), (0.5,)), rc_rate, False, False,
                        precharge_optimum_u, precharge_discrimination, a3),
    "double_integrator": Branch(((0.0, 0.0), (0.0, 0.0)), double_integrator_rate, True, True,
                                integrator_optimum_u, double_integrator_discrimination, a4),
    "switched_rc": Branch(((0.0, 0.0), (0.0, 0.0)), switched_rc_rate, False, True,
                          optimum_u, switched_rc_discrimination, a5),
}


@dataclass(frozen=True)
class Worst:
    discrimination: float
    start_one: float  # start of the corrupting 0 in a valid 1, in D
    start_zero: float  # start of the corrupting 1 in a valid 0, in D
    output_one: float
    output_zero: float


def pick_worst(starts, outputs, valid):
    """The pulse start and output that come closest to a wrong value: the least output for a valid
    1, the greatest for a valid 0."""
    starts, outputs = np.asarray(starts, dtype=float), np.asarray(outputs, dtype=float)
    index = int(np.argmin(outputs)) if valid else int(np.argmax(outputs))
    return float(starts[index]), float(outputs[index])


def integrate(branch, state, level, duration, u, steps):
    """Classical Runge-Kutta over one stretch of constant input, with a step of its own for each
    pulse position."""
    step = duration[None, :] / steps
    for _ in range(steps):
        k1 = branch.rate(state, level, u)
        k2 = branch.rate(state + 0.5 * step * k1, level, u)
        k3 = branch.rate(state + 0.5 * step * k2, level, u)
        k4 = branch.rate(state + step * k3, level, u)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if branch.rails:
            state = np.clip(state, 0.0, 1.0)
    return state


def simulate(name, S, u=None, starts=None, steps=STEPS):
    """The discrimination of an ideal filter integrated in time, with the corrupting pulse at its
    worst start for each polarity (Fig. 7). u defaults to the filter's optimum at S, and the
    starts to POSITIONS points from the opening edge (0) to the closing edge (S - 1)."""
    if name not in BRANCHES:
        raise ValueError(f"unknown filter '{name}': the filters are {', '.join(BRANCHES)}")
    branch = BRANCHES[name]
    checked = margin(S)
    if checked.ndim != 0:
        raise ValueError(f"S must be a single number, got {S!r}")
    S = float(checked)
    u = float(ratio(branch.optimum(S) if u is None else u))
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise ValueError(f"steps must be a whole number above 0, got {steps!r}")
    if starts is None:
        starts = np.linspace(0.0, S - 1, POSITIONS)
    starts = np.atleast_1d(np.asarray(starts))
    if (starts.ndim != 1 or starts.size == 0 or starts.dtype.kind not in "iuf" or not np.all(np.isfinite(starts))
            or np.any(starts < 0) or np.any(starts > S - 1)):
        raise ValueError(f"pulse starts must be finite and lie from 0 to S - 1 = {S - 1!r}, got {starts!r}")
    starts = starts.astype(float)

    worst = {}
    for valid, initial in zip((1, 0), branch.initial):
        state = np.array(initial, dtype=float)[:, None] * np.ones((1, starts.size))
        stretches = ((starts, valid), (np.ones_like(starts), 1 - valid), (np.maximum(S - 1 - starts, 0.0), valid))
        for duration, level in stretches:
            state = integrate(branch, state, np.full(starts.size, float(level)), duration, u, steps)
        outputs = state[0] - state[1] if branch.double else state[0]
        worst[valid] = pick_worst(starts, outputs, valid)

    (start_one, output_one), (start_zero, output_zero) = worst[1], worst[0]
    return Worst(output_one - output_zero, start_one, start_zero, output_one, output_zero)
