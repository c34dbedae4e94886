# ------------------------------------------------------------------
# efficiency.py             linear efficiency model of the output stage
# ------------------------------------------------------------------
"""Thesis "Analysis and Design of a Transmitter for Wireless Communications
in CMOS Technology", section 3.2.1, equations (3.17) to (3.31)."""
import math
import numbers

from sailet import values


def _finite(name, sequence):
    try:
        sequence = list(sequence)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of numbers") from None
    for value in sequence:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{name} holds {value!r}, which is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name} holds {value!r}, which is not finite")
    return [float(value) for value in sequence]


# ------------------------- stage and beta -------------------------
def fundamental(vdd):
    """V_f of a 0 to VDD square wave, (3.17)."""
    return 2 / math.pi * values.positive("vdd", vdd)


def beta(r_on, p_switch, vdd):
    """beta of a whole stage from its R_on and open-load supply power, (3.23)."""
    r_on = values.positive("r_on", r_on)
    p_switch = values.positive("p_switch", p_switch)
    return 2 * r_on * p_switch / fundamental(vdd) ** 2


def beta_from_unit(r_on0, c_p0, f, t_sc=0.0, r_sc0=None):
    """beta from one inverter's R_on0, C_p0 and short-circuit terms, (3.28)."""
    r_on0 = values.positive("r_on0", r_on0)
    c_p0 = values.positive("c_p0", c_p0)
    f = values.positive("f", f)
    t_sc = values.not_negative("t_sc", t_sc)

    # short-circuit term
    if t_sc > 0 and r_sc0 is None:
        raise ValueError("a short-circuit time t_sc needs its resistance r_sc0")
    short = 0.0
    if r_sc0 is not None:
        short = 2 * t_sc / values.positive("r_sc0", r_sc0)

    return 2 * r_on0 * f * (c_p0 + short) / (2 / math.pi) ** 2


# ------------------------ efficiency curve ------------------------
def efficiency(alpha, beta):
    """eta at alpha = R_l / R_on, (3.24)."""
    alpha = values.positive("alpha", alpha)
    beta = values.positive("beta", beta)
    return alpha / (beta * (1 + alpha) ** 2 + (1 + alpha))


def alpha_max(beta):
    """alpha of greatest efficiency, (3.30)."""
    beta = values.positive("beta", beta)
    return math.sqrt((beta + 1) / beta)


def eta_max(beta):
    """Greatest efficiency with beta + 1 taken as 1, (3.31)."""
    beta = values.positive("beta", beta)
    return 1 / (1 + 2 * math.sqrt(beta))


# ------------------------- sweep peak -----------------------------
def peak(alphas, etas):
    """Greatest sample of a sweep, moved to the vertex of the parabola through it and its neighbours."""
    alphas = _finite("alphas", alphas)
    etas = _finite("etas", etas)
    if len(alphas) != len(etas):
        raise ValueError(f"{len(alphas)} alphas against {len(etas)} etas")
    if len(alphas) < 3:
        raise ValueError(f"a peak needs at least three points, not {len(alphas)}")
    if any(right <= left for left, right in zip(alphas, alphas[1:])):
        raise ValueError("alphas must be strictly increasing")

    # greatest sample, lower alpha on a tie
    top = max(range(len(etas)), key=lambda index: (etas[index], -index))
    if top == 0 or top == len(etas) - 1:
        raise ValueError(
            f"the greatest efficiency is at the end of the sweep (alpha {alphas[top]:g}), "
            "so the sweep did not bracket the peak")

    # vertex of the parabola, Newton form from the left neighbour
    x0, x1, x2 = alphas[top - 1:top + 2]
    y0, y1, y2 = etas[top - 1:top + 2]
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    vertex = (x0 + x1) / 2 - slope_left / (2 * curvature)
    height = y0 + slope_left * (vertex - x0) + curvature * (vertex - x0) * (vertex - x1)
    return vertex, height
