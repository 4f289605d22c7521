# ---------------------------------------------------------------------------
# echela/symmetry.py : odd symmetry and v|v| term of a device current
# ---------------------------------------------------------------------------
"""Fits I(v) = g v + k v|v| + c v^3 to a sweep through zero and prints the terms."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .raw import read_raw

SPAN = 0.05
CURVATURE_BAND = (0.005, 0.020)


@dataclass
class OddFit:
    even_residual: float
    conductance: float
    abs_term: float
    cubic: float
    curvature_below: float
    curvature_above: float

    @property
    def ratio(self):
        return self.abs_term / self.conductance


def odd_fit(voltage, current, span=SPAN):
    """Terms of the odd fit over |v| <= span, with the curvature either side of zero."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 9:
        raise ValueError("voltage and current must be one-dimensional, of one length, with nine points or more")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("the sweep must rise monotonically")
    mirrored = np.interp(-voltage, voltage, current)
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if voltage[0] > -span * (1 - 1e-9) or voltage[-1] < span * (1 - 1e-9):
        raise ValueError(f"the sweep must reach -{span:g} and +{span:g} V")
    even = np.max(np.abs(current[inside] + mirrored[inside])) / 2

    v = voltage[inside]
    basis = np.column_stack([v, v * np.abs(v), v ** 3])
    (conductance, abs_term, cubic), *_ = np.linalg.lstsq(basis, current[inside], rcond=None)

    step = np.median(np.diff(voltage))
    second = np.gradient(np.gradient(current, step), step)
    low, high = CURVATURE_BAND
    below = (voltage <= -low) & (voltage >= -high)
    above = (voltage >= low) & (voltage <= high)
    if not below.any() or not above.any():
        raise ValueError("the sweep is too coarse for the curvature band")
    return OddFit(
        even_residual=float(even),
        conductance=float(conductance),
        abs_term=float(abs_term),
        cubic=float(cubic),
        curvature_below=float(np.mean(second[below])),
        curvature_above=float(np.mean(second[above])),
    )


def figures(path):
    plot = read_raw(path)[0]
    voltage = plot["v(x)"]
    results = {}
    for body, meter in (("vss", "i(vmvss)"), ("cm", "i(vmcm)"), ("split", "split")):
        fit = odd_fit(voltage, plot[meter])
        results.update({
            f"even_{body}_a": fit.even_residual,
            f"g_{body}_ms": fit.conductance * 1e3,
            f"k_{body}_ma_v2": fit.abs_term * 1e3,
            f"ratio_{body}_per_v": fit.ratio,
            f"d2_below_{body}_a_v2": fit.curvature_below,
            f"d2_above_{body}_a_v2": fit.curvature_above,
        })
    if "v(mid)" in plot.data:
        results["split_mid_v"] = float(np.interp(0.0, voltage, plot["v(mid)"]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of the symmetry bench")
    args = parser.parse_args(argv)
    try:
        results = figures(args.raw)
    except ValueError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
