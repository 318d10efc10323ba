"""Hold static noise margin from butterfly curves."""

import argparse
import math
import sys

import numpy as np

MIN_POINTS = 20
EDGE_SHARE = 0.01
MAX_STEP_SHARE = 0.05


class CurveError(ValueError):
    """A transfer curve that can't give a margin."""


def read_curve(path):
    """Return (forced, response, supply) from a wrdata file of one DC sweep.

    The columns are the sweep, the forced node, the other node and the supply.
    """
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: not a table of numbers ({error})") from error
    if table.shape[1] < 4:
        raise CurveError(f"{path}: {table.shape[1]} columns, 4 expected")
    forced, response, supply = table[:, 1], table[:, 2], table[:, 3]
    check_sweep(forced, response, supply, str(path))
    return forced, response, supply


def check_sweep(forced, response, supply, name="curve"):
    """Raise CurveError unless the sweep runs from 0 to the supply in small steps."""
    if len(forced) < MIN_POINTS:
        raise CurveError(f"{name}: {len(forced)} points, at least {MIN_POINTS} expected")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))
            and np.all(np.isfinite(supply))):
        raise CurveError(f"{name}: values that are not finite")
    vdd = float(np.median(supply))
    if vdd <= 0 or np.ptp(supply) > EDGE_SHARE * vdd:
        raise CurveError(f"{name}: supply is not a steady positive level")
    steps = np.diff(forced)
    if np.any(steps <= 0):
        raise CurveError(f"{name}: the forced node does not rise steadily")
    if steps.max() > MAX_STEP_SHARE * vdd:
        raise CurveError(f"{name}: a sweep step of {steps.max():.4g} V is too coarse")
    if forced[0] > EDGE_SHARE * vdd or forced[-1] < (1 - EDGE_SHARE) * vdd:
        raise CurveError(
            f"{name}: the sweep covers {forced[0]:.4g} to {forced[-1]:.4g} V, "
            f"not 0 to {vdd:.4g} V")


def lobes(q_forced, qb_response, qb_forced, q_response):
    """Return the largest square's side in each lobe, (Q low, Q high), in volts.

    The first curve is QB against a forced Q, the second Q against a forced QB.
    """
    # Rotate by 45 degrees so that a square's diagonal is vertical
    root2 = math.sqrt(2.0)
    u_first = (q_forced - qb_response) / root2
    v_first = (q_forced + qb_response) / root2
    u_second = (q_response - qb_forced) / root2
    v_second = (q_response + qb_forced) / root2

    # Sort each curve along u
    first = np.argsort(u_first)
    second = np.argsort(u_second)
    u_first, v_first = u_first[first], v_first[first]
    u_second, v_second = u_second[second], v_second[second]
    if np.any(np.diff(u_first) <= 0) or np.any(np.diff(u_second) <= 0):
        raise CurveError("a transfer curve folds back on itself")

    # Compare the curves on their common span
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if high <= low:
        raise CurveError("the transfer curves do not overlap")
    # The gap between two piecewise-linear curves peaks at a breakpoint of one of them
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    # A lobe that has closed leaves a square of zero side
    q_low = max(float(gap.max()), 0.0) / root2
    q_high = max(float(-gap.min()), 0.0) / root2
    return q_low, q_high


def snm(q_forced, qb_response, qb_forced, q_response):
    """Return the hold SNM in volts: the smaller lobe's square."""
    return min(lobes(q_forced, qb_response, qb_forced, q_response))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("q_sweep", help="wrdata file of the sweep that forces Q")
    parser.add_argument("qb_sweep", help="wrdata file of the sweep that forces QB")
    args = parser.parse_args(argv)

    try:
        q_forced, qb_response, _ = read_curve(args.q_sweep)
        print(f"butterfly: {args.q_sweep}, {len(q_forced)} points")
        qb_forced, q_response, _ = read_curve(args.qb_sweep)
        print(f"butterfly: {args.qb_sweep}, {len(qb_forced)} points")
        q_low, q_high = lobes(q_forced, qb_response, qb_forced, q_response)
    except (OSError, CurveError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    print(f"butterfly: lobe with Q low {q_low * 1e3:.2f} mV, with Q high {q_high * 1e3:.2f} mV")
    print(f"snm_mv = {min(q_low, q_high) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
