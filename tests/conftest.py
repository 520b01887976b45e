import pytest

FIGURES = {}


def keep(figures, name, text, size=None):
    """Keep a measured figure under its name; with a size, only the largest magnitude stays."""
    if size is None:
        figures.setdefault(name, []).append(text)
        return
    held = figures.get(name)
    if held is None or abs(size) > held[0]:
        figures[name] = (abs(size), text)


@pytest.fixture
def figure():
    """Report a figure in the summary at the end of the run."""
    def report(name, text, size=None):
        keep(FIGURES, name, text, size)
    return report


def pytest_terminal_summary(terminalreporter):
    if not FIGURES:
        return
    terminalreporter.section("figures")
    for name, held in FIGURES.items():
        texts = [held[1]] if isinstance(held, tuple) else held
        for text in texts:
            terminalreporter.write_line(f"{name}: {text}")
