"""RBL model: margin and read time against cells per RBL, supply and temperature."""

import math
from dataclasses import dataclass

import numpy as np

MAX_STEP = 0.5e-9
RWL_STEP = 0.1e-9
MAX_SWING = 2e-3
MIN_GRID_POINTS = 20


class ParameterError(ValueError):
    """A characterisation that can't feed the model."""


@dataclass
class Column:
    """Block figures of one corner, all as functions of the RBL voltage `rbl` (V).

    Currents are positive out of the RBL: `stack` [RWL level, RBL] of an accessed cell storing 0,
    `off_stack` of an accessed cell storing 1, `idle` [data state, RBL] of one unaccessed cell,
    `periphery` of the precharge device, keeper and sense input with the precharge off.
    Capacitances are `cell` (one cell on the RBL, wire included) and `column` (periphery).
    `rwl_time` and `rwl_level` give the RWL edge from CLK rising; `sense_time` is SCLK falling
    from CLK rising; `trip` is the sense inverter's switching level, and `sense_slope` (V/s) and
    `sense_delay` (s) its delay from the trip level to its output at half supply.
    """

    vdd: float
    rbl: np.ndarray
    rwl_fraction: np.ndarray
    stack: np.ndarray
    off_stack: np.ndarray
    idle: np.ndarray
    periphery: np.ndarray
    cell: np.ndarray
    column: np.ndarray
    rwl_time: np.ndarray
    rwl_level: np.ndarray
    sense_time: float
    trip: float
    sense_slope: np.ndarray
    sense_delay: np.ndarray

    def __post_init__(self):
        check(self)


def check(column):
    """Raise ParameterError unless every figure is present, finite and on one RBL grid."""
    grid = np.asarray(column.rbl, dtype=float)
    if grid.ndim != 1 or len(grid) < MIN_GRID_POINTS:
        raise ParameterError(f"the RBL grid has {grid.size} points, at least {MIN_GRID_POINTS} expected")
    if np.any(np.diff(grid) <= 0):
        raise ParameterError("the RBL grid does not rise steadily")
    if grid[0] > 0.01 * column.vdd or grid[-1] < 0.99 * column.vdd:
        raise ParameterError("the RBL grid does not span 0 to VDD")
    shapes = {"off_stack": (len(grid),), "periphery": (len(grid),), "cell": (len(grid),),
              "column": (len(grid),), "stack": (len(column.rwl_fraction), len(grid)),
              "idle": (2, len(grid))}
    for name, shape in shapes.items():
        value = np.asarray(getattr(column, name), dtype=float)
        if value.shape != shape:
            raise ParameterError(f"{name} has shape {value.shape}, {shape} expected")
    for name in ("stack", "off_stack", "idle", "periphery", "cell", "column", "rwl_time",
                 "rwl_level", "sense_slope", "sense_delay", "rwl_fraction"):
        if not np.all(np.isfinite(np.asarray(getattr(column, name), dtype=float))):
            raise ParameterError(f"{name} holds a value that is not finite")
    for name in ("vdd", "sense_time", "trip"):
        value = getattr(column, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ParameterError(f"{name} is not a number")
    if np.any(np.asarray(column.cell) <= 0) or np.any(np.asarray(column.column) <= 0):
        raise ParameterError("a capacitance is not positive")
    if not 0 < column.trip < column.vdd:
        raise ParameterError(f"the trip level {column.trip} V lies outside 0 to VDD")
    if len(column.rwl_time) < 2 or np.any(np.diff(column.rwl_time) <= 0):
        raise ParameterError("the RWL edge is not a rising time series")
    if len(column.sense_slope) < 2 or np.any(np.diff(column.sense_slope) <= 0):
        raise ParameterError("the sense delay table needs rising slopes")


def capacitance(column, cells, rbl):
    """C_RBL = N C_cell + C_column."""
    return cells * np.interp(rbl, column.rbl, column.cell) + np.interp(rbl, column.rbl, column.column)


def stack_current(column, rwl, rbl):
    """Read stack current of the accessed cell at one RWL level, by interpolation between RWL levels."""
    fraction = min(max(rwl / column.vdd, column.rwl_fraction[0]), column.rwl_fraction[-1])
    upper = min(int(np.searchsorted(column.rwl_fraction, fraction)), len(column.rwl_fraction) - 1)
    lower = max(upper - 1, 0)
    span = column.rwl_fraction[upper] - column.rwl_fraction[lower]
    weight = 0.0 if span == 0 else (fraction - column.rwl_fraction[lower]) / span
    return ((1 - weight) * np.interp(rbl, column.rbl, column.stack[lower])
            + weight * np.interp(rbl, column.rbl, column.stack[upper]))


def rbl_current(column, cells, stored, rwl, rbl, strength=1.0):
    """Net current out of the RBL: the accessed cell against the other N-1 cells and the periphery.

    The idle cells take the data state that hurts the read: the one that feeds the RBL most
    while a 0 is read, and the one that drains it most (or feeds it least) while a 1 is read.
    """
    if stored == 0:
        accessed = strength * stack_current(column, rwl, rbl)
        idle = np.minimum(np.interp(rbl, column.rbl, column.idle[0]),
                          np.interp(rbl, column.rbl, column.idle[1]))
    else:
        accessed = np.interp(rbl, column.rbl, column.off_stack) * (rwl >= 0.5 * column.vdd)
        idle = np.maximum(np.interp(rbl, column.rbl, column.idle[0]),
                          np.interp(rbl, column.rbl, column.idle[1]))
    return accessed + (cells - 1) * idle + np.interp(rbl, column.rbl, column.periphery)


def rwl(column, time):
    return float(np.interp(time, column.rwl_time, column.rwl_level, left=0.0))


def discharge(column, cells, stored, stop, strength=1.0, floor=-1.0):
    """RBL from CLK rising: C(V) dV/dt = -I(V, RWL(t)), from VDD, by the midpoint rule.

    The step is held below MAX_STEP and to MAX_SWING of RBL change, and to RWL_STEP while RWL moves.
    `strength` scales the read stack (an array gives one RBL a sample). The run ends at `stop`, or
    once every RBL has fallen below `floor`.
    """
    strength = np.atleast_1d(np.asarray(strength, dtype=float))
    edge_end = column.rwl_time[-1]
    times, levels = [0.0], [np.full(len(strength), float(column.vdd))]
    now, level = 0.0, levels[0]
    while now < stop and np.max(level) >= floor:
        slope = -rbl_current(column, cells, stored, rwl(column, now), level, strength) / capacitance(column, cells, level)
        step = min(MAX_STEP, stop - now, MAX_SWING / max(float(np.max(np.abs(slope))), 1e-3))
        if now < edge_end:
            step = min(step, RWL_STEP)
        middle = np.clip(level + 0.5 * step * slope, 0.0, column.vdd)
        slope = (-rbl_current(column, cells, stored, rwl(column, now + 0.5 * step), middle, strength)
                 / capacitance(column, cells, middle))
        level = np.clip(level + step * slope, 0.0, column.vdd)
        now += step
        times.append(now)
        levels.append(level)
    return np.array(times), np.array(levels)


def margin(column, cells):
    """RBL margin at the fixed sense time: read 1 less read 0."""
    _, one = discharge(column, cells, 1, column.sense_time)
    _, zero = discharge(column, cells, 0, column.sense_time)
    return float(one[-1, 0] - zero[-1, 0])


def sense_delay(column, slope):
    """Delay of the sense inverter from the trip level to half supply, at an RBL slope (V/s)."""
    return np.interp(np.log(np.maximum(slope, column.sense_slope[0])), np.log(column.sense_slope),
                     column.sense_delay)


def read_time(column, cells, strength=1.0, stop=2e-6):
    """CLK rising to the sense output at half supply in a read 0, with RWL held until the trip.

    A stack that never brings the RBL to the trip level within `stop` reads as infinite.
    """
    time, level = discharge(column, cells, 0, stop, strength, floor=column.trip)
    result = np.full(level.shape[1], np.inf)
    for sample in range(level.shape[1]):
        below = np.nonzero(level[:, sample] <= column.trip)[0]
        if len(below) == 0:
            continue
        k = below[0]
        step = time[k] - time[k - 1]
        fall = level[k - 1, sample] - level[k, sample]
        reach = time[k - 1] + (level[k - 1, sample] - column.trip) / fall * step
        result[sample] = reach + sense_delay(column, fall / step)
    return result


def column_failure(column, cells, log_sigma, budget, span=8.0, points=161):
    """(probability, exact) that a column of `cells` holds a cell whose read 0 misses `budget`.

    The read stack strength is log-normal about the nominal stack, with `log_sigma` the sigma of
    its natural logarithm. The weakest strength that still meets the budget is read off the
    model's read time over strengths from -span to +span sigma. Where even a stack weak by
    `span` sigma meets the budget, the probability of a cell beyond `span` sigma is returned
    as a bound, and `exact` is False.
    """
    if not log_sigma > 0:
        raise ParameterError("the read stack sigma must be positive")
    offset = np.linspace(-span, span, points)
    late = read_time(column, cells, np.exp(offset * log_sigma)) - budget
    if late[-1] > 0:
        return 1.0, True
    exact = late[0] > 0
    if exact:
        k = int(np.nonzero(late <= 0)[0][0])
        weakest = offset[k - 1] + late[k - 1] / (late[k - 1] - late[k]) * (offset[k] - offset[k - 1]) \
            if math.isfinite(late[k - 1]) else offset[k]
    else:
        weakest = -span
    cell = 0.5 * math.erfc(-weakest / math.sqrt(2))
    return -math.expm1(cells * math.log1p(-cell)), exact
