from dataclasses import dataclass

import numpy


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    time: numpy.ndarray
    values: dict

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise MeasureError(f"waveform has no vector {name}") from None


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: a header line, then time and one column a vector."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    expected = ["time", *names]
    if header != expected:
        raise MeasureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if not numpy.all(numpy.diff(table[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return Waveform(table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)})


def crossing(time, values, level, direction, start, end):
    """First time in [start, end] at which values pass level going up ('rise') or down ('fall')."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    sign = 1.0 if direction == "rise" else -1.0
    shifted = sign * (numpy.asarray(values) - level)
    time = numpy.asarray(time)

    # a crossing lies between a point below the level and the next at or above it
    below = shifted[:-1] < 0
    reached = shifted[1:] >= 0
    for index in numpy.nonzero(below & reached)[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = shifted[index], shifted[index + 1]
        at = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if at > end:
            break
        if at >= start:
            return float(at)
    raise MeasureError(f"no {direction} crossing of {level:.6g} V between {start:.6g} s and {end:.6g} s")


def edge_times(time, values, vdd, direction, start, end, lower=0.2, middle=0.5, upper=0.8):
    """Times of the lower, middle and upper crossings of one edge; a falling edge passes upper first."""
    first, last = (lower, upper) if direction == "rise" else (upper, lower)
    begin = crossing(time, values, first * vdd, direction, start, end)
    mid = crossing(time, values, middle * vdd, direction, begin, end)
    finish = crossing(time, values, last * vdd, direction, mid, end)
    return begin, mid, finish


def delay_and_slew(waveform, input_name, output_name, vdd, input_direction, output_direction, start, end):
    _, input_mid, _ = edge_times(waveform.time, waveform[input_name], vdd, input_direction, start, end)
    begin, output_mid, finish = edge_times(waveform.time, waveform[output_name], vdd, output_direction, start, end)
    return output_mid - input_mid, finish - begin


def level_at(waveform, name, at):
    return float(numpy.interp(at, waveform.time, waveform[name]))


def integral(waveform, name, start, end):
    """Trapezoidal integral of one vector over [start, end], with the ends interpolated."""
    time = waveform.time
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"integral window {start:.6g} s to {end:.6g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.interp(points, time, waveform[name])
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)


def check_lines(lines, expected):
    """The tagged lines must be those expected, in order."""
    for index, line in enumerate(expected):
        found = lines[index] if index < len(lines) else None
        if found != line:
            shown = "nothing" if found is None else repr(" ".join(found))
            raise MeasureError(f"printed {len(lines)} lines, expected {len(expected)}: line {index + 1} is {shown}, "
                               f"expected {' '.join(line)!r}")
    if len(lines) > len(expected):
        raise MeasureError(f"printed {len(lines)} lines, expected {len(expected)}: "
                           f"{' '.join(lines[len(expected)])!r} follows the last")
