import re
from pathlib import Path

from cesia.kit import SizeError

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[-\d. ]+) \{(?P<attrs>[^}]*)\}", re.M)


def inv_pair_sizes(pair):
    unit = pair.unit
    nmos = {"L": unit.length, "W": unit.nmos_finger_width, "nf": 1, "mult": pair.nmos_fingers}
    pmos = {"L": unit.length, "W": unit.pmos_finger_width, "nf": 1, "mult": pair.pmos_fingers}
    return {"MN1": nmos, "MN2": nmos, "MP1": pmos, "MP2": pmos}


def _set(attrs, key, value):
    pattern = re.compile(rf"(^|\s){key}=\S+")
    if not pattern.search(attrs):
        raise SizeError(f"attribute {key} is missing")
    return pattern.sub(lambda match: f"{match.group(1)}{key}={value:g}", attrs, count=1)


def annotate(schematic_text, sizes):
    """Write sizes into the named instances of an xschem schematic."""
    seen = set()

    def replace(match):
        attrs = match.group("attrs")
        name = re.search(r"(?:^|\s)name=(\S+)", attrs)
        if not name or name.group(1) not in sizes:
            return match.group(0)
        seen.add(name.group(1))
        for key, value in sizes[name.group(1)].items():
            try:
                attrs = _set(attrs, key, value)
            except SizeError as error:
                raise SizeError(f"instance {name.group(1)}: {error}") from None
        return match.group(0).replace(match.group("attrs"), attrs)

    text = INSTANCE.sub(replace, schematic_text)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise SizeError("instances not found in the schematic: " + ", ".join(missing))
    return text


def annotate_file(source, target, sizes):
    text = annotate(Path(source).read_text(), sizes)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
