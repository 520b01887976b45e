import re
from pathlib import Path

from cesia.kit import SizeError

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[-\d. ]+) \{(?P<attrs>[^}]*)\}", re.M)


def inv_pair_sizes(pair):
    unit = pair.unit
    nmos = {"L": unit.length, "W": unit.nmos_finger_width, "nf": 1, "mult": pair.nmos_fingers}
    pmos = {"L": unit.length, "W": unit.pmos_finger_width, "nf": 1, "mult": pair.pmos_fingers}
    return {"MN1": nmos, "MN2": nmos, "MP1": pmos, "MP2": pmos}


# instance of cgm_bias.sch and the device of the size record it draws
BIAS_INSTANCES = {
    "MS": "dv_source", "MB": "bias_pass", "MI": "input_pass", "MCB": "bias_cap", "MCI": "input_cap",
    "MT": "tail", "M1": "pair", "M2": "pair", "M3": "load", "M4": "load", "M5": "second",
    "M6": "second_load", "MR": "reference", "MRS": "reference_switch", "MRM": "reference_mirror",
    "MRN": "reference_nmos", "MSN": "startup_sense", "MSG": "startup_sense_cascode",
    "MSD": "startup_mirror_diode", "MUP": "startup_mirror",
    "MUN": "startup_threshold", "MUH": "startup_hysteresis", "MUS": "startup_hysteresis_switch",
    "MUQ": "startup_vqo", "MUX": "startup_vx", "MUT": "startup_tail", "MEQ": "startup_vqo_switch",
    "MEX": "startup_vx_switch", "MET": "startup_tail_switch", "MLP": "startup_inverter_p",
    "MLN": "startup_inverter_n",
    "MENP": "enable_inverter_p",
    "MENN": "enable_inverter_n",
    "MDG": "vpg_off", "MDR": "pref_off", "MDB": "vmb_off", "MDI": "vmi_off", "MDC": "vcm_off",
    "MDX": "vx_off", "MDU": "x_off"}


def _fingers(count, width, length):
    return {"L": length, "W": width, "nf": 1, "mult": count}


def bias_sizes(design):
    unit, units = design.unit, design.replica_units
    sizes = {name: _fingers(units * unit.nmos_fingers, unit.nmos_width, unit.length) for name in ("MPN", "MQN")}
    sizes |= {name: _fingers(units * unit.pmos_fingers, unit.pmos_width, unit.length) for name in ("MPP", "MQP")}
    for name, device in BIAS_INSTANCES.items():
        mos = getattr(design, device)
        sizes[name] = _fingers(mos.fingers, mos.width, mos.length)
    sizes["XR"] = {"W": design.resistor_width, "L": design.resistor_length, "mult": 1}
    sizes["XRR"] = {"W": design.reference_width, "L": design.reference_length, "mult": 1}
    sizes["CC"] = {"W": design.compensation[0], "L": design.compensation[1], "MF": design.compensation[2]}
    sizes["XRZ"] = {"W": design.nulling_width, "L": design.nulling_length, "mult": 1}
    return sizes


# instance of gain_stage.sch and the device of the size record it draws
GAIN_INSTANCES = {
    "MPASS": "stage_pass", "MCAP": "rail_cap", "MP1": "main_p", "MP2": "main_p", "MPC1": "cascode_p",
    "MPC2": "cascode_p", "MNC1": "cascode_n", "MNC2": "cascode_n", "MN1": "main_n", "MN2": "main_n",
    "MBP": "nbias_source", "MBNC": "nbias_diode", "MBNM": "nbias_bottom", "MBN": "pbias_sink",
    "MBPC": "pbias_diode", "MBPM": "pbias_top", "MENP": "enable_inverter_p", "MENN": "enable_inverter_n",
    "MDG": "rail_off", "MDP": "output_off", "MDM": "output_off"}


def gain_stage_sizes(design):
    return {name: _fingers(mos.fingers, mos.width, mos.length)
            for name, mos in ((name, getattr(design.gain, device)) for name, device in GAIN_INSTANCES.items())}


# instance of driver.sch, besides its inverters and compensation, and the device it draws
DRIVER_INSTANCES = {
    "MPASS": "stage_pass", "MCAP": "rail_cap", "MENP": "enable_inverter_p", "MENN": "enable_inverter_n",
    "MDD": "rail_off", "MDP": "output_off", "MDM": "output_off"}


def driver_sizes(design):
    driver, unit = design.driver, design.driver.unit
    nmos = _fingers(driver.units * unit.nmos_fingers, unit.nmos_width, unit.length)
    pmos = _fingers(driver.units * unit.pmos_fingers, unit.pmos_width, unit.length)
    compensation = design.compensation
    sizes = {"MN1": nmos, "MN2": nmos, "MP1": pmos, "MP2": pmos}
    for name, device in DRIVER_INSTANCES.items():
        mos = getattr(driver, device)
        sizes[name] = _fingers(mos.fingers, mos.width, mos.length)
    for side in ("1", "2"):
        sizes["CC" + side] = {"W": compensation.width, "L": compensation.length, "MF": compensation.count}
        sizes["XRZ" + side] = {"W": compensation.resistor_width, "L": compensation.resistor_length, "mult": 1}
    return sizes


# instance of cmrs.sch and the device of the CMRS's sizes it draws
CMRS_INSTANCES = {
    "MPASS": "load_pass", "MCAP": "rail_cap", "MT": "tail", "MA1": "pair", "MA2": "pair", "MM1": "mirror",
    "MM2": "mirror", "MS1": "steering", "MS2": "steering", "MENP": "enable_inverter_p",
    "MENN": "enable_inverter_n", "MDC": "rail_off", "MDP": "output_off", "MDM": "output_off",
    "MDS": "steering_off"}


def cmrs_sizes(design):
    cmrs, unit = design.cmrs, design.cmrs.unit
    nmos = _fingers(cmrs.load_units * unit.nmos_fingers, unit.nmos_width, unit.length)
    pmos = _fingers(cmrs.load_units * unit.pmos_fingers, unit.pmos_width, unit.length)
    sizes = {"MLN1": nmos, "MLN2": nmos, "MLP1": pmos, "MLP2": pmos}
    for name, device in CMRS_INSTANCES.items():
        mos = getattr(cmrs, device)
        sizes[name] = _fingers(mos.fingers, mos.width, mos.length)
    for name in ("XRS1", "XRS2"):
        sizes[name] = {"W": cmrs.sense_width, "L": cmrs.sense_length, "mult": 1}
    return sizes


# instance of cmfb.sch and the device of the output CMFB's sizes it draws
CMFB_INSTANCES = {
    "MTA": "tail", "MA1": "pair", "MA2": "pair", "MTB": "level_tail", "MB1": "level_pair", "MB2": "level_pair",
    "MN1": "sink", "MN2": "sink", "MN3": "sink", "MN4": "sink", "MP1": "source", "MP2": "source",
    "MOFF": "gate_off"}


def cmfb_sizes(design):
    cmfb = design.cmfb
    sizes = {}
    for name, device in CMFB_INSTANCES.items():
        mos = getattr(cmfb, device)
        sizes[name] = _fingers(mos.fingers, mos.width, mos.length)
    for name in ("XRS1", "XRS2"):
        sizes[name] = {"W": cmfb.sense_width, "L": cmfb.sense_length, "mult": 1}
    return sizes


def _set(attrs, key, value):
    pattern = re.compile(rf"(^|\s){key}=\S+")
    if not pattern.search(attrs):
        raise SizeError(f"attribute {key} is missing")
    return pattern.sub(lambda match: f"{match.group(1)}{key}={value:g}", attrs, count=1)


def annotate(schematic_text, sizes):
    """Write sizes into the named instances of an xschem schematic; an instance of no fingers
    is taken out, and the labels on its pins are left unconnected."""
    seen = set()

    def replace(match):
        attrs = match.group("attrs")
        name = re.search(r"(?:^|\s)name=(\S+)", attrs)
        if not name or name.group(1) not in sizes:
            return match.group(0)
        seen.add(name.group(1))
        if sizes[name.group(1)].get("mult") == 0:
            return ""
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
