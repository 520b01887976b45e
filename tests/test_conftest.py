from conftest import keep


def test_keep_worst_either_order():
    for order in ([("small", 0.01), ("large", -0.03)], [("large", -0.03), ("small", 0.01)]):
        figures = {}
        for text, size in order:
            keep(figures, "error", text, size)
        assert figures == {"error": (0.03, "large")}


def test_keep_every_plain_figure():
    figures = {}
    keep(figures, "gm", "first")
    keep(figures, "gm", "second")
    assert figures == {"gm": ["first", "second"]}
