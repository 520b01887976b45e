import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/ota.limits.toml")
PASSIVE_CORNERS = ("nominal", "high", "low")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int
    res: str = "nominal"
    cap: str = "nominal"


@dataclass(frozen=True)
class Point:
    """One simulated condition: a corner with its temperature and supply, possibly changed."""
    corner: str
    process: str
    temp: int
    vdd: float
    res: str
    cap: str = "nominal"


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: the specification does not parse ({error})") from None


def corners(path=LIMITS):
    """The specification's corners by name."""
    found = {}
    for entry in _load(path).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), int(entry["temp"]),
                            entry.get("res", "nominal"), entry.get("cap", "nominal"))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: a corner is incomplete or garbled ({error!r})") from None
        if corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
            raise SpecError(f"{path}: corner {corner.name} has an unknown passive corner")
        if corner.name in found:
            raise SpecError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise SpecError(f"{path}: no corners")
    return found


def row(name, path=LIMITS):
    for entry in _load(path).get("spec", []):
        if entry.get("name") == name:
            return entry
    raise SpecError(f"{path}: no row named {name}")


def points(name, path=LIMITS):
    """Every condition at which the row is held, in the order signoff lists them."""
    table = corners(path)
    entry = row(name, path)
    chosen = entry.get("corners", list(table))
    unknown = [item for item in chosen if item not in table]
    if unknown:
        raise SpecError(f"{path}: row {name} names unknown corners {unknown}")
    at = entry.get("at", {})
    temps = at.get("temp")
    vdds = at.get("vdd")
    found = []
    for corner_name in chosen:
        corner = table[corner_name]
        temp_values = [corner.temp] if temps is None else list(temps if isinstance(temps, list) else [temps])
        vdd_values = [corner.vdd] if vdds is None else list(vdds if isinstance(vdds, list) else [vdds])
        for temp, vdd in itertools.product(temp_values, vdd_values):
            found.append(Point(corner.name, corner.process, int(temp), float(vdd), corner.res, corner.cap))
    return found


def corner_points(path=LIMITS):
    return [Point(corner.name, corner.process, corner.temp, corner.vdd, corner.res, corner.cap)
            for corner in corners(path).values()]
