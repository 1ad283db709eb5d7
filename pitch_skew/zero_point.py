"""Zero-point count spread"""

import re
from collections import namedtuple

import numpy as np

ARBITERS = 16
COUNT_LOW = 3
COUNT_HIGH = 13
# Static phase error of the 360-degree tap after calibration at 4.0 GHz, at most (ps)
REST_LIMIT = 3.0


def ladder(step_ps, arbiters=ARBITERS):
    """Designed threshold offsets in ps, one step apart and centred on zero."""
    if not np.isfinite(step_ps) or step_ps < 0 or arbiters < 1:
        raise ValueError("a ladder needs a finite step of at least zero and at least one arbiter")
    return (np.arange(arbiters) - (arbiters - 1) / 2) * step_ps


def instances(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps=(0.0,)):
    """Thresholds and calibration levels of sampled instances, one row an instance.

    Each instance draws one random offset an arbiter on top of its designed offset, and one skew between
    the muxes. Its calibration level at a centre is the skew plus the centre, which is where calibration sits
    at one rate on an instance without mismatch. The thresholds come back as draws by arbiters, the levels
    as draws by centres.
    """
    offsets = np.asarray(offsets_ps, float)
    centres = np.asarray(centres_ps, float)
    if offsets.ndim != 1 or len(offsets) == 0 or centres.ndim != 1 or len(centres) == 0:
        raise ValueError("at least one arbiter offset and one centre are needed")
    numbers = np.concatenate([offsets, centres, [threshold_sigma_ps, skew_sigma_ps]])
    if not np.all(np.isfinite(numbers)) or threshold_sigma_ps < 0 or skew_sigma_ps < 0:
        raise ValueError("offsets, centres and sigmas must be finite, and the sigmas at least zero")
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise ValueError(f"the number of draws must be a positive integer, not {draws!r}")
    generator = np.random.default_rng(seed)
    thresholds = offsets[None, :] + generator.standard_normal((draws, len(offsets))) * threshold_sigma_ps
    skew = generator.standard_normal(draws) * skew_sigma_ps
    return thresholds, skew[:, None] + centres[None, :]


def counts(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps=(0.0,)):
    """Zero-point counts of sampled instances, one row an instance and one column a centre.

    An arbiter counts where its threshold lies below the instance's calibration level.
    """
    thresholds, levels = instances(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps)
    return np.sum(thresholds[:, None, :] < levels[:, :, None], axis=2)


def rest_reach(thresholds_ps, levels_ps):
    """Farthest point from the calibration level, in ps, at which each instance's count still equals its
    zero count.

    thresholds_ps holds one row of thresholds an instance and levels_ps one calibration level an instance.
    The controller makes no correction while the count equals the zero count, so the loop can rest anywhere
    between the two thresholds that bound the level. A level below every threshold or above every one has no
    bound on that side, and its reach is infinite.
    """
    thresholds = np.sort(np.asarray(thresholds_ps, float), axis=1)
    levels = np.asarray(levels_ps, float)
    if thresholds.ndim != 2 or thresholds.shape[1] == 0 or levels.shape != (thresholds.shape[0],):
        raise ValueError("rest reach needs one row of thresholds and one level for each instance")
    if not np.all(np.isfinite(thresholds)) or not np.all(np.isfinite(levels)):
        raise ValueError("thresholds and levels must be finite")
    count = np.sum(thresholds < levels[:, None], axis=1)
    rows = np.arange(len(levels))
    below = np.full(len(levels), -np.inf)
    above = np.full(len(levels), np.inf)
    has_below = count > 0
    has_above = count < thresholds.shape[1]
    below[has_below] = thresholds[rows[has_below], count[has_below] - 1]
    above[has_above] = thresholds[rows[has_above], count[has_above]]
    return np.maximum(levels - below, above - levels)


def rest_beyond(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centre_ps=0.0, limit_ps=REST_LIMIT):
    """Share of sampled instances whose loop can rest more than limit_ps from the calibration level."""
    if not np.isfinite(limit_ps) or limit_ps <= 0:
        raise ValueError(f"the rest limit must be a positive number of ps, not {limit_ps!r}")
    thresholds, levels = instances(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, (centre_ps,))
    return float(np.mean(rest_reach(thresholds, levels[:, 0]) > limit_ps))


def inside(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps=(0.0,), low=COUNT_LOW,
           high=COUNT_HIGH):
    """Share of sampled instances whose count lies within low to high at every centre."""
    found = counts(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps)
    return float(np.mean(np.all((found >= low) & (found <= high), axis=1)))


# Offset ladder of the detector netlist

LADDER_CARD = re.compile(r"^Coff(\d+)\s+arb_(qb?)(\d+)\s+vss\s+\{\s*([0-9.eE+-]+)\s*\*\s*cap_scale\s*\}\s*$", re.I)


def ladder_loads(text, arbiters=ARBITERS):
    """Designed ladder load of every arbiter in fF, negative on q, where it lowers the threshold.

    text is the detector netlist. Every arbiter must carry exactly one Coff card, on its own q or qb.
    """
    loads = {}
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if not line.lower().startswith("coff"):
            continue
        match = LADDER_CARD.match(line)
        if not match:
            raise ValueError(f"an offset ladder card is not of the form 'CoffN arb_qN vss {{C*cap_scale}}': {line!r}")
        index, side, node, value = int(match.group(1)), match.group(2).lower(), int(match.group(3)), match.group(4)
        if index != node or not 0 <= index < arbiters:
            raise ValueError(f"ladder card Coff{index} loads arbiter {node}")
        if index in loads:
            raise ValueError(f"arbiter {index} carries two ladder loads")
        load = float(value) * 1e15
        if not np.isfinite(load) or load < 0:
            raise ValueError(f"ladder card Coff{index} has a load of {value}")
        loads[index] = -load if side == "q" else load
    missing = sorted(set(range(arbiters)) - set(loads))
    if missing:
        raise ValueError(f"arbiters {missing} carry no ladder load")
    return np.array([loads[index] for index in range(arbiters)])


LadderFit = namedtuple("LadderFit", "centre_ps ps_per_ff random_sigma_ps")


def fit_ladder(thresholds_ps, loads_ff):
    """Straight-line fit of measured thresholds on the designed loads, and the sigma of what it leaves.

    The sigma takes two degrees of freedom off for the fit. A ladder that does not raise the threshold with
    its load, or loads that do not differ, are errors.
    """
    thresholds = np.asarray(thresholds_ps, float)
    loads = np.asarray(loads_ff, float)
    if thresholds.ndim != 1 or thresholds.shape != loads.shape or len(thresholds) < 3:
        raise ValueError("a ladder fit needs one threshold for each of at least three loads")
    if not np.all(np.isfinite(thresholds)) or not np.all(np.isfinite(loads)):
        raise ValueError("thresholds and loads must be finite")
    if np.ptp(loads) == 0:
        raise ValueError("the ladder loads are all equal")
    design = np.vstack([np.ones(len(loads)), loads]).T
    (centre, slope), _, _, _ = np.linalg.lstsq(design, thresholds, rcond=None)
    if not slope > 0:
        raise ValueError(f"the thresholds fall with the ladder load ({slope:.3g} ps/fF)")
    residual = thresholds - design @ np.array([centre, slope])
    return LadderFit(float(centre), float(slope), float(np.sqrt(np.sum(residual ** 2) / (len(loads) - 2))))


def skew_sigma(sensitivities_ps, muxes=2):
    """Sigma of the skew between the muxes from one-sigma sensitivities of one mux's devices.

    Both muxes are the same circuit on the same edge, so each device of the other mux moves the skew by the
    same amount with the opposite sign, and the variances add.
    """
    values = np.asarray(sensitivities_ps, float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("at least one finite sensitivity is needed")
    if isinstance(muxes, bool) or not isinstance(muxes, int) or muxes < 1:
        raise ValueError(f"the number of muxes must be a positive integer, not {muxes!r}")
    return float(np.sqrt(muxes * np.sum(values ** 2)))


def outside(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps=(0.0,), low=COUNT_LOW,
            high=COUNT_HIGH):
    """Share of sampled instances whose count lies outside low to high at any centre."""
    return 1.0 - inside(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps, low, high)


RateSpread = namedtuple("RateSpread", "outside beyond skew_sigma_ps centre_ps")


def spread_by_rate(thresholds_ps, loads_ff, calibration_ps, fixed_skew_ps, sensitivities_ps, draws, seed):
    """Ladder fit of one measured instance, and at each rate the shares of sampled instances whose count lies
    outside 3 to 13 and whose loop can rest more than REST_LIMIT from the calibration level.

    Every figure is in the terms of the arbiters' own inputs: the lead of input b over input a in ps, so that
    an arbiter counts where its threshold lies below that lead. thresholds_ps holds the measured instance's
    thresholds and loads_ff the designed ladder. The other three map each rate to the instance's lead in
    calibration, the part of that lead that its own mux skew makes, and the one-sigma sensitivities of the
    skew to one mux's devices. The ladder's centre is where the fit puts it, so it still holds the mean of the
    instance's random offsets.
    """
    rates = list(calibration_ps)
    if not rates or sorted(rates) != sorted(fixed_skew_ps) or sorted(rates) != sorted(sensitivities_ps):
        raise ValueError("calibration leads, fixed skews and sensitivities must name the same rates")
    loads = np.asarray(loads_ff, float)
    fit = fit_ladder(thresholds_ps, loads)
    offsets = fit.ps_per_ff * (loads - np.mean(loads))
    ladder_centre = fit.centre_ps + fit.ps_per_ff * np.mean(loads)
    found = {}
    for rate in rates:
        centre = float(calibration_ps[rate]) - float(fixed_skew_ps[rate]) - ladder_centre
        if not np.isfinite(centre):
            raise ValueError(f"the calibration lead at {rate} is not finite")
        sigma = skew_sigma(sensitivities_ps[rate])
        share = outside(offsets, fit.random_sigma_ps, sigma, draws, seed, centres_ps=(centre,))
        beyond = rest_beyond(offsets, fit.random_sigma_ps, sigma, draws, seed, centre_ps=centre)
        found[rate] = RateSpread(share, beyond, sigma, centre)
    return fit, found
