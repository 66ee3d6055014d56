"""The one check that every fit and record starts with: two finite 1-D arrays of one length."""

import numpy as np


def paired(x, y, least, names=("x", "y"), complex_y=False):
    """x and y as float (y complex if asked) 1-D arrays of one length, least samples at least,
    all finite; ValueError otherwise."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_y else float)
    if x.shape != y.shape or x.ndim != 1 or x.size < least:
        raise ValueError(f"{names[0]} and {names[1]} must be 1-D arrays of one length, "
                         f"{least} samples at least")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise ValueError(f"{names[0]} and {names[1]} must be finite")
    return x, y
