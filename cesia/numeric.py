import numpy as np

BISECTIONS = 26


def root(function, low, high, steps=BISECTIONS):
    """Root of a function that rises from low to high, elementwise over any shape."""
    low, high = (np.array(value, dtype=float) for value in np.broadcast_arrays(low, high))
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def bisect(function, low, high, count, steps=BISECTIONS):
    """Root of a function that rises from low to high, elementwise over count entries."""
    return root(function, np.broadcast_to(np.asarray(low, dtype=float), (count,)),
                np.broadcast_to(np.asarray(high, dtype=float), (count,)), steps)


def refine(function, low, high, at_low, at_high, steps=6):
    """Root of a rising function inside a bracket, by regula falsi with the Illinois step."""
    low, high = low.copy(), high.copy()
    at_low, at_high = at_low.copy(), at_high.copy()
    side = np.zeros(low.shape)
    for _ in range(steps):
        span = np.where(at_high - at_low == 0, 1.0, at_high - at_low)
        middle = np.clip(low - at_low * (high - low) / span, low, high)
        value = function(middle)
        above = value > 0
        high = np.where(above, middle, high)
        at_high = np.where(above, value, np.where(side < 0, at_high / 2, at_high))
        low = np.where(above, low, middle)
        at_low = np.where(above, np.where(side > 0, at_low / 2, at_low), value)
        side = np.where(above, 1.0, -1.0)
    span = np.where(at_high - at_low == 0, 1.0, at_high - at_low)
    return np.clip(low - at_low * (high - low) / span, low, high)
