from dataclasses import dataclass

import numpy

from char.measure import MeasureError, crossing, level_at

PUSH_OUT = 0.10
STOP_PS = 0.5
STOP_SHARE = 0.02
FLOOR_PS = 0.1
MAX_STEPS = 16


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    passed: bool
    clock_to_q: float
    reason: str


def clock_to_q(waveform, vdd, clock_edge, q_direction, start, end):
    """Clock-to-Q in ps from the clock's rising 50 % point near clock_edge to Q's first 50 % crossing after start."""
    clock = crossing(waveform.time, waveform["v(clk)"], vdd / 2, "rise", clock_edge - 100e-12, clock_edge + 100e-12)
    q = crossing(waveform.time, waveform["v(q)"], vdd / 2, q_direction, start, end)
    return (q - clock) * 1e12


def judge(waveform, vdd, clock_edge, q_direction, start, end, read_at, reference):
    """Pass when Q ends on the captured level and its clock-to-Q is no more than 10 % over the reference."""
    high = level_at(waveform, "v(q)", read_at) > vdd / 2
    if high != (q_direction == "rise"):
        return Verdict(False, float("nan"), f"Q holds the wrong value at {read_at * 1e9:g} ns")
    try:
        delay = clock_to_q(waveform, vdd, clock_edge, q_direction, start, end)
    except MeasureError as error:
        return Verdict(False, float("nan"), str(error))
    if delay <= 0:
        return Verdict(False, delay, f"Q moved {-delay:.3f} ps before the clock")
    if reference is not None and delay > (1 + PUSH_OUT) * reference:
        return Verdict(False, delay, f"clock-to-Q {delay:.3f} ps is pushed out more than "
                                     f"{100 * PUSH_OUT:g} % over {reference:.3f} ps")
    return Verdict(True, delay, "")


def data_to_clock(waveform, vdd, clock_edge, data_direction, expected):
    """Time in ps from the clock's rising 50 % point to the data edge found near its expected place."""
    clock = crossing(waveform.time, waveform["v(clk)"], vdd / 2, "rise", clock_edge - 100e-12, clock_edge + 100e-12)
    at = clock_edge + expected * 1e-12
    data = crossing(waveform.time, waveform["v(d)"], vdd / 2, data_direction, at - 20e-12, at + 20e-12)
    return (data - clock) * 1e12


def peak(waveform, name, start, end):
    inside = (waveform.time >= start) & (waveform.time <= end)
    if not numpy.any(inside):
        raise MeasureError(f"no time point between {start:.6g} s and {end:.6g} s")
    ends = [level_at(waveform, name, start), level_at(waveform, name, end)]
    return float(max(numpy.max(waveform[name][inside]), *ends))


def reset_to_q(waveform, vdd, reset_edge, settle, end):
    """RESET_B falling to Q falling in ps, with Q high before the edge and low from settle to end."""
    before = level_at(waveform, "v(q)", reset_edge - 50e-12)
    if before < 0.9 * vdd:
        raise MeasureError(f"Q is {before:.3f} V before RESET_B falls, not high")
    reset = crossing(waveform.time, waveform["v(reset_b)"], vdd / 2, "fall", reset_edge - 100e-12,
                     reset_edge + 100e-12)
    q = crossing(waveform.time, waveform["v(q)"], vdd / 2, "fall", reset_edge - 100e-12, end)
    highest = peak(waveform, "v(q)", settle, end)
    if highest > 0.1 * vdd:
        raise MeasureError(f"Q rises to {highest:.3f} V during reset")
    return (q - reset) * 1e12


def worse(first, second):
    """The larger of two figures, refusing one that is not a number."""
    for value in (first, second):
        if not numpy.isfinite(value):
            raise SearchError(f"figure {value} is not a number")
    return max(first, second)


class Bisection:
    """Bisection on data-to-clock time between a passing and a failing end, reporting the passing side."""

    def __init__(self, passing, failing, max_steps=MAX_STEPS):
        if passing == failing:
            raise SearchError(f"bracket ends are both {passing} ps")
        self.passing = passing
        self.failing = failing
        self.max_steps = max_steps
        self.steps = 0

    def tolerance(self):
        return max(FLOOR_PS, min(STOP_PS, STOP_SHARE * abs(self.passing)))

    @property
    def done(self):
        return abs(self.failing - self.passing) < self.tolerance() or self.steps >= self.max_steps

    def point(self):
        return (self.passing + self.failing) / 2

    def record(self, point, passed):
        if self.done:
            raise SearchError("bisection recorded a step after it had stopped")
        self.steps += 1
        if passed:
            self.passing = point
        else:
            self.failing = point


def check_ends(name, passing, passing_ok, failing, failing_ok):
    if not passing_ok:
        raise SearchError(f"{name}: the bracket's passing end at {passing:g} ps fails")
    if failing_ok:
        raise SearchError(f"{name}: the bracket's failing end at {failing:g} ps passes")


def bisect(decide, passing, failing, name, max_steps=MAX_STEPS):
    """Bisect a pass/fail function of data-to-clock time in ps; the ends are tried first."""
    check_ends(name, passing, decide(passing), failing, decide(failing))
    search = Bisection(passing, failing, max_steps)
    while not search.done:
        point = search.point()
        search.record(point, decide(point))
    return search.passing
