import math

import numpy as np
import pytest

from cesia.numeric import refine


def convex(value):
    return value ** 2 - 2


def concave(value):
    return 1 - 2 / value ** 2


# A convex function leaves the high end of the bracket in place and a concave one the low end,
# so the two take the Illinois step on opposite sides.
@pytest.mark.parametrize("function", [convex, concave])
def test_refine_reaches_exact_root(function):
    low, high = np.array([1.0]), np.array([2.0])
    found = refine(function, low, high, function(low), function(high))
    assert abs(found[0] - math.sqrt(2)) <= 1e-9
