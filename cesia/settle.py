import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class SettleError(ValueError):
    pass


# WAVEFORM FILE

def read_waves(path, names):
    """Waveforms from an ngspice wrdata file: a time and a value column for every vector, in order."""
    # vectors
    names = list(names)
    if not names:
        raise SettleError("no vectors named for the waveforms")
    if len(set(names)) != len(names):
        raise SettleError("vectors named twice: " + ", ".join(names))
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SettleError(f"{path}: cannot read the waveforms ({error.strerror})") from None

    # rows
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        items = line.split()
        if not items:
            continue
        if len(items) != 2 * len(names):
            raise SettleError(f"{path}: line {number} has {len(items)} columns, not {2 * len(names)}"
                              f" for {', '.join(names)}")
        for item in items:
            if NOT_FINITE.fullmatch(item):
                raise SettleError(f"{path}: line {number} holds {item}, which is not finite")
            if not NUMBER.fullmatch(item):
                raise SettleError(f"{path}: line {number}: {item!r} is not a number")
        rows.append([float(item) for item in items])
    if len(rows) < 2:
        raise SettleError(f"{path}: fewer than two time points")

    # A number too large for a float reads as infinity.
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SettleError(f"{path}: values that are not finite")

    # time columns
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SettleError(f"{path}: time does not rise")
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise SettleError(f"{path}: the time columns of {names[0]} and {names[index]} differ")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# SETTLE INSTANT

def settle_time(time, values, healthy, band, start):
    """First instant from start on after which the signal stays within band of its healthy value.

    The instant is interpolated where the signal last crosses into the band, so that a time
    step that does not land on the crossing does not move the answer by a whole step."""
    # inputs
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise SettleError(f"{values.size} values against {time.size} time points")
    if time.size < 2:
        raise SettleError("fewer than two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettleError("time or values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not rise")
    if not math.isfinite(healthy):
        raise SettleError(f"the healthy value must be finite, not {healthy}")
    if not (math.isfinite(band) and band > 0):
        raise SettleError(f"the band must be positive and finite, not {band}")
    if not time[0] <= start <= time[-1]:
        raise SettleError(f"the start at {start:g} s is outside the run, {time[0]:g} s to {time[-1]:g} s")

    # signal against its band
    deviation = values - healthy
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise SettleError(f"not settled by the end of the run: {deviation[-1]:+.4g} from the healthy value"
                          f" {healthy:.6g}, band {band:.4g}")
    if not np.any(outside):
        return start

    # The signal may swing from one side of the band to the other within one step, so the
    # crossing is found on the signed deviation at the edge it comes from.
    last = np.flatnonzero(outside)[-1]
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return max(float(entry), start)


# SETTLE TIME OF A BENCH

def settled(time, waves, healthy, bands, start, budget):
    """The latest settle instant over the watched signals, less the start, and the signal that set it.

    The run must last at least three budgets after the start, so that a late excursion is seen."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise SettleError("fewer than two time points")
    if not (math.isfinite(budget) and budget > 0):
        raise SettleError(f"the budget must be positive and finite, not {budget}")
    if not time[0] <= start <= time[-1]:
        raise SettleError(f"the start at {start:g} s is outside the run, {time[0]:g} s to {time[-1]:g} s")

    # The margin lets through only the rounding of the run's end and of the budget.
    if time[-1] - start < 3 * budget * (1 - 1e-9):
        raise SettleError(f"the run lasts {time[-1] - start:.4g} s after the start, less than three times"
                          f" the budget of {budget:.4g} s")

    if not bands:
        raise SettleError("no signals to watch")
    missing = [name for name in bands if name not in waves or name not in healthy]
    if missing:
        raise SettleError("no waveform or healthy value for " + ", ".join(missing))

    # latest of the signals
    times = {}
    for name in bands:
        try:
            times[name] = settle_time(time, waves[name], healthy[name], bands[name], start)
        except SettleError as error:
            raise SettleError(f"{name}: {error}") from None
    latest = max(times, key=lambda name: times[name])
    return times[latest] - start, latest
