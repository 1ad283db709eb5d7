"""Zero-point count spread"""

import numpy as np

ARBITERS = 16
COUNT_LOW = 3
COUNT_HIGH = 13


def ladder(step_ps, arbiters=ARBITERS):
    """Designed threshold offsets in ps, one step apart and centred on zero."""
    if not np.isfinite(step_ps) or step_ps < 0 or arbiters < 1:
        raise ValueError("a ladder needs a finite step of at least zero and at least one arbiter")
    return (np.arange(arbiters) - (arbiters - 1) / 2) * step_ps


def counts(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps=(0.0,)):
    """Zero-point counts of sampled instances, one row an instance and one column a centre.

    Each instance draws one random offset an arbiter on top of its designed offset, and one skew between
    the muxes. An arbiter counts where its threshold lies below the skew plus the centre, which is where
    calibration sits at one rate on an instance without mismatch.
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
    levels = skew[:, None] + centres[None, :]
    return np.sum(thresholds[:, None, :] < levels[:, :, None], axis=2)


def inside(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps=(0.0,), low=COUNT_LOW,
           high=COUNT_HIGH):
    """Share of sampled instances whose count lies within low to high at every centre."""
    found = counts(offsets_ps, threshold_sigma_ps, skew_sigma_ps, draws, seed, centres_ps)
    return float(np.mean(np.all((found >= low) & (found <= high), axis=1)))
