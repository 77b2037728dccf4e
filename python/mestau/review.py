# ----------------------------------------------------------------------
# review.py  Cell review figures against their budgets
# ----------------------------------------------------------------------

from .errors import MeasurementError, check_scalar

# budgets
GM_RL_SPREAD   = 0.03
GAIN_SPREAD_DB = 0.25
TAIL_MINIMUM_V = 0.15
HEADROOM_POINT = ("slow_hot", 0)
REFERENCE      = "tt"

TAILS = ("tail_vds_cell", "tail_vds_input", "follower_vds", "tail_vds_eq", "tail_vds_eq0")


def figure(values, name, point):
    if name not in values:
        raise MeasurementError(f"{point[0]} code {point[1]}: no {name}")
    return check_scalar(f"{point[0]} code {point[1]} {name}", values[name])


def judge(points):
    """Each point's gm RL ratio and 2 GHz gain step against tt at its code, with misses.

    points maps (corner, code) to a dict of figures. A point whose tt
    reference is absent, or that lacks a figure, raises MeasurementError.
    """
    if not points:
        raise MeasurementError("no review points")
    results = {}
    for point, values in points.items():
        corner, code = point
        reference = points.get((REFERENCE, code))
        if reference is None:
            raise MeasurementError(f"{corner} code {code}: no {REFERENCE} run at code {code}")
        reference_gm_rl = figure(reference, "gm_rl", (REFERENCE, code))
        if reference_gm_rl <= 0:
            raise MeasurementError(f"{REFERENCE} code {code}: gm RL not positive")
        ratio = figure(values, "gm_rl", point) / reference_gm_rl
        gain_step = figure(values, "gain_2g_db", point) - figure(reference, "gain_2g_db", (REFERENCE, code))

        misses = []
        if abs(ratio - 1) > GM_RL_SPREAD:
            misses.append("gm RL")
        if abs(gain_step) > GAIN_SPREAD_DB:
            misses.append("gain")
        tails = {name: figure(values, name, point) for name in TAILS}
        if point == HEADROOM_POINT:
            misses += [name for name, vds in tails.items() if vds < TAIL_MINIMUM_V]
        results[point] = {"gm_rl_ratio": ratio, "gain_step_db": gain_step,
                          "tail_minimum": min(tails.values()), "misses": misses}
    if HEADROOM_POINT not in points:
        raise MeasurementError(f"no run at {HEADROOM_POINT[0]} code {HEADROOM_POINT[1]}")
    return results
