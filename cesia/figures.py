import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(?P<name>[a-z][a-z0-9_]*)\s*=\s*(?P<value>\S+)\s*$", re.I)


class FigureError(ValueError):
    pass


def read_figures(text, names):
    """Pick the named 'name = value' lines out of a simulator log; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group("name") not in names:
            continue
        name = match.group("name")
        try:
            value = float(match.group("value"))
        except ValueError:
            raise FigureError(f"{name}: '{match.group('value')}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: {value} is not finite")
        if name in found:
            raise FigureError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing from the log: " + ", ".join(missing))
    return found


def pair_figures(gm_first, gm_second, trip_first, trip_second):
    """Figures of two matched inverters: the lower gm and the mismatch in gm and trip point."""
    if gm_first <= 0 or gm_second <= 0:
        raise FigureError(f"gm must be positive, not {gm_first} and {gm_second}")
    mean_gm = (gm_first + gm_second) / 2
    return {
        "gm_us": min(gm_first, gm_second),
        "trip_v": (trip_first + trip_second) / 2,
        "gm_match_pct": abs(gm_first - gm_second) / mean_gm * 100,
        "trip_match_mv": abs(trip_first - trip_second) * 1000,
    }


INV_PAIR = ("gm_vom1_us", "gm_vop1_us", "trip_vom1_v", "trip_vop1_v")


def inv_pair(log_text):
    values = read_figures(log_text, INV_PAIR)
    return pair_figures(values["gm_vom1_us"], values["gm_vop1_us"], values["trip_vom1_v"],
                        values["trip_vop1_v"])


BENCHES = {"inv_pair": inv_pair}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print("usage: python3 -m cesia.figures BENCH [LOG]  (BENCH: "
              + ", ".join(BENCHES) + ")", file=sys.stderr)
        return 2
    if len(argv) == 2:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("figures: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](log.read_text())
    except OSError as error:
        print(f"figures: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 1
    except FigureError as error:
        print(f"figures: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
