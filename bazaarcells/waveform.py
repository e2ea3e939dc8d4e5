import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read_wrdata(path, vectors=1):
    """Reads an ngspice wrdata file of some vectors over one scale: (scale, [values of each vector])."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    scale, columns = [], [[] for _ in range(vectors)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(fields) != 2 * vectors or not all(math.isfinite(field) for field in fields):
            raise WaveformError(f"{path}:{number}: expected {2 * vectors} finite numbers, got '{line.strip()}'")
        if any(fields[2 * k] != fields[0] for k in range(vectors)):
            raise WaveformError(f"{path}:{number}: the vectors do not share one scale")
        scale.append(fields[0])
        for k in range(vectors):
            columns[k].append(fields[2 * k + 1])
    if len(scale) < 2:
        raise WaveformError(f"{path} holds {len(scale)} points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveformError(f"the scale of {path} does not rise steadily")
    return scale, columns


def value_at(times, values, time):
    if len(times) < 2 or len(times) != len(values):
        raise WaveformError(f"{len(times)} times and {len(values)} values are not a waveform")
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{time:g} is outside the waveform ({times[0]:g} to {times[-1]:g})")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def integrate(times, values, start=None, stop=None):
    """Trapezoidal integral of a piecewise-linear waveform from start to stop (default: all of it)."""
    if len(times) != len(values):
        raise WaveformError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise WaveformError("a waveform needs at least two points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError("the times do not rise steadily")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise WaveformError("the waveform holds a value that is not finite")
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if stop <= start:
        raise WaveformError(f"the window from {start:g} to {stop:g} is empty")

    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
