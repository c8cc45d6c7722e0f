"""Post code of the largest sampling margin"""
import math

import numpy as np

from model import eye, ffe, link, parameters

# Codes whose margins lie within 1 mV of the largest count as best. The logic sees the margin through
# the threshold DAC's 5 mV step, so a flat top of the margin leaves it no preference among them.
MARGIN_TOLERANCE_V = 1e-3


def post_margins(params, main):
    """Sampling margin of PRBS7 at every post code, each at its own eye centre

    The instants sit at the centre of each code's pattern eye, as the lane
    places them, with no sampler offset.
    """
    params = parameters.load(params)
    main = parameters.checked_code("main", main, parameters.MAIN_CODES)
    response = ffe.Response(params, link.prbs7())
    return np.array([eye.margin_at_phase(response.wave(main, post), 0.0)["margin"]
                     for post in range(parameters.POST_CODES)])


def best_code(margins, trained, tolerance_v=MARGIN_TOLERANCE_V):
    """Code of the largest margin, and the trained code less it

    Every code whose margin lies within tolerance_v of the largest counts as
    best, and the one nearest the trained code is taken. A tolerance of zero
    takes the largest alone.
    """
    values = np.asarray(margins, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("margins must be a non-empty 1-D array of finite values")
    trained = parameters.checked_code("trained post", trained, values.size)
    tolerance = float(tolerance_v)
    if not math.isfinite(tolerance) or tolerance < 0:
        raise ValueError(f"tolerance_v {tolerance_v!r} must be finite and not negative")

    # Take the strict maximum, then the nearest code within the tolerance
    best = int(np.argmax(values))
    if tolerance > 0:
        near = np.nonzero(values >= values[best] - tolerance)[0]
        best = int(near[np.argmin(np.abs(near - trained))])
    return best, trained - best


def post_code_error(params, codes, tolerance_v=MARGIN_TOLERANCE_V):
    """Trained post code against the code of the model's largest sampling margin

    codes holds the trained main and post codes (as trained.json does).
    post_code_error is trained minus best, with best taken as best_code
    takes it, and loss_pct the margin given up at the trained code in percent
    of the largest.
    """
    if not isinstance(codes, dict) or "main" not in codes or "post" not in codes:
        raise ValueError(f"codes must be a dict with main and post, not {codes!r}")
    trained = parameters.checked_code("post", codes["post"], parameters.POST_CODES)
    margins = post_margins(params, codes["main"])
    best, error = best_code(margins, trained, tolerance_v)
    largest = float(np.max(margins))
    loss = 100 * (largest - margins[trained]) / largest if largest > 0 else float("nan")
    return dict(best_post=best, trained_post=trained, post_code_error=error,
                best_margin_v=float(margins[best]), largest_margin_v=largest,
                trained_margin_v=float(margins[trained]), loss_pct=loss, margins_v=margins.tolist())
