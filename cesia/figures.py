import math
import os
import re
import sys
from pathlib import Path

# a "name = value" line; ngspice's echo quotes a line whose value expands to several words
LINE = re.compile(r'^\s*"?(?P<name>[a-z][a-z0-9_]*)\s*=\s*(?P<value>.*?)"?\s*$', re.I)


class FigureError(ValueError):
    pass


def read_figures(text, names, bench="the bench"):
    """Pick the named figures out of a simulator log. Every 'name = value' line of the log must
    hold one finite number and name a figure once, and each of names must be there."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.group("name"), match.group("value")
        where = f"{bench}, line {number} ({line.strip()!r})"
        try:
            value = float(value)
        except ValueError:
            raise FigureError(f"{where}: {name}: '{value}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{where}: {name}: {value} is not finite")
        if name in found:
            raise FigureError(f"{where}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{bench}: missing from the log: " + ", ".join(missing))
    return {name: found[name] for name in names}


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
    values = read_figures(log_text, INV_PAIR, "inv_pair")
    return pair_figures(values["gm_vom1_us"], values["gm_vop1_us"], values["trip_vom1_v"],
                        values["trip_vop1_v"])


# BIAS: bench figures beside the tool's prediction for the run's point

BIAS_RECORD = "design/cgm_bias.toml"
INPUT_STAGE = "design/inv_pair.toml"


def run_point(environ, limits="signoff/ota.limits.toml"):
    """The corner, temperature and supply of a signoff run, from its environment."""
    from cesia import spec

    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise FigureError("the run's point is not set: " + ", ".join(missing))
    corners = spec.corners(limits)
    corner = environ["SIGNOFF_CORNER"]
    if corner not in corners:
        raise FigureError(f"corner {corner} is not in {limits}")
    try:
        temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise FigureError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    if temp != int(temp):
        raise FigureError(f"temperature {temp:g} C is not a whole number of degrees")
    return spec.Point(corner, environ["SIGNOFF_PROCESS"], int(temp), vdd, corners[corner].res, corners[corner].cap)


def predicted(point, record=BIAS_RECORD, input_stage=INPUT_STAGE):
    from cesia import bias
    from cesia.sizes import read_bias

    design = read_bias(record, input_stage)
    (row,) = bias.solve_points(design, [point])
    if row["reason"]:
        raise FigureError(f"the tool has no operating point at {point}: {row['reason']}")
    return design, row


def worst(errors):
    """The error of largest magnitude; the first one on a tie."""
    if not errors:
        raise FigureError("no errors to pick from")
    return max(errors, key=abs)


BIAS_OP = ("vmb_v", "vcm_v", "vmi_v", "tail_vds_mv", "pass_vds_mv")
BOLTZMANN = 8.617333262e-5     # k/q, V/K


def bias_op(log_text, point, record=BIAS_RECORD, input_stage=INPUT_STAGE):
    values = read_figures(log_text, BIAS_OP, "bias_op")
    _, row = predicted(point, record, input_stage)
    thermal = BOLTZMANN * (point.temp + 273.15) * 1000
    return {"rail_err_mv": worst([(row["vmb"] - values["vmb_v"]) * 1000, (row["vmi"] - values["vmi_v"]) * 1000]),
            "vcm_err_mv": (row["vcm"] - values["vcm_v"]) * 1000,
            "tail_vds_ut": values["tail_vds_mv"] / thermal, "pass_vds_ut": values["pass_vds_mv"] / thermal,
            "tool_vmb_v": row["vmb"], "tool_vcm_v": row["vcm"]}


def gm(log_text, point, record=BIAS_RECORD, input_stage=INPUT_STAGE):
    values = read_figures(log_text, ("gm_us",), "gm")
    if values["gm_us"] <= 0:
        raise FigureError(f"gm must be positive, not {values['gm_us']}")
    design, row = predicted(point, record, input_stage)
    measured = (values["gm_us"] * 1e-6 / design.target_gm - 1) * 100
    return {"gm_dev_pct": measured, "gm_pred_pct": row["gm_dev_pct"],
            "gm_pred_err_pp": measured - row["gm_dev_pct"]}


# CMRS: the bench's figures, printed by its deck, and its gain against the tool's

CMRS = ("cmrs_gain_db", "cm_err_mv", "cm_gain_db", "cm_margin_deg", "cm_crossover_mhz")


def cmrs(log_text, point):
    from cesia import cmrs as stage

    values = read_figures(log_text, CMRS, "cmrs")
    tool = stage.predict(point).gain_db
    if not math.isfinite(tool):
        raise FigureError(f"the tool's CMRS gain at {point} is {tool}")
    return {"tool_gain_db": tool, "gain_err_db": values["cmrs_gain_db"] - tool}


# SETTLING: the budget of each bench's row, s; a run must last three of them after its event
SETTLE_BUDGETS = {"bias_wake": 0.8e-6, "bias_rewake": 0.8e-6, "bias_ramp": 5e-6, "bias_held": 5e-6}
SETTLE_FIGURES = ("healthy_vcm_v", "healthy_vmi_v", "event_s")


def bias_settle(bench, log_text, folder):
    """Time from the bench's event until VCM and the input pair's rail stay within 1% of VCM of
    their healthy values, which the deck prints from an operating point with EN high."""
    from cesia import settle

    values = read_figures(log_text, SETTLE_FIGURES, bench)
    if not values["healthy_vcm_v"] > 0:
        raise FigureError(f"the healthy VCM must be positive, not {values['healthy_vcm_v']}")
    band = 0.01 * values["healthy_vcm_v"]
    try:
        time, waves = settle.read_waves(Path(folder) / "waves.txt", ("vcm", "vmi"))
        elapsed, _ = settle.settled(time, waves, {"vcm": values["healthy_vcm_v"], "vmi": values["healthy_vmi_v"]},
                                    {"vcm": band, "vmi": band}, values["event_s"], SETTLE_BUDGETS[bench])
    except settle.SettleError as error:
        raise FigureError(str(error)) from None
    return {f"{bench}_us": elapsed * 1e6}


def bias_wake(log_text, folder, point, record=BIAS_RECORD, input_stage=INPUT_STAGE):
    """The bench's wake time beside the tool's, and the tool's error against the bench."""
    from cesia import wake
    from cesia.sizes import read_bias

    figures = bias_settle("bias_wake", log_text, folder)
    (predicted_wake,) = wake.predict_points(read_bias(record, input_stage), [point])
    measured = figures["bias_wake_us"]
    if not measured > 0:
        raise FigureError(f"the bias woke in {measured} us, so the tool's error has no meaning")
    tool = predicted_wake["total"] * 1e6
    return figures | {"tool_wake_us": tool, "bias_wake_err_pct": (tool / measured - 1) * 100}


# JOINED CELLS: the differential output within 2 mV of its healthy value and the output common
# mode within 1% of VCM, both from an operating point with EN high
BLOCK_SETTLE_BUDGETS = {"ota_ramp_slow": 5e-6}
BLOCK_SETTLE_FIGURES = ("healthy_vd_v", "healthy_vcm_v", "event_s")
DIFFERENTIAL_BAND = 2e-3       # V, 1% of the 200 mV step


def block_settle(bench, log_text, folder):
    """Time from the bench's event until the block's outputs hold the wake bench's settled state."""
    from cesia import settle

    values = read_figures(log_text, BLOCK_SETTLE_FIGURES, bench)
    vcm = values["healthy_vcm_v"]
    if not vcm > 0:
        raise FigureError(f"the healthy VCM must be positive, not {vcm}")
    try:
        time, waves = settle.read_waves(Path(folder) / "waves.txt", ("vop", "vom"))
        outputs = {"vd": waves["vop"] - waves["vom"], "cm": (waves["vop"] + waves["vom"]) / 2}
        elapsed, _ = settle.settled(time, outputs, {"vd": values["healthy_vd_v"], "cm": vcm},
                                    {"vd": DIFFERENTIAL_BAND, "cm": 0.01 * vcm}, values["event_s"],
                                    BLOCK_SETTLE_BUDGETS[bench])
    except settle.SettleError as error:
        raise FigureError(str(error)) from None
    return {"settled_us": elapsed * 1e6}


# The figures of these benches are read by signoff from the deck's own lines. The posts only hold
# each log to one number per line, which signoff does not, so a margin left as the word "positive
# feedback" fails the run.
def bias_off(log_text):
    read_figures(log_text, ("ioff_na",), "bias_off")
    return {}


CMFB = ("cm_err_pct", "cm_loop_db", "cm_crossover_mhz", "cm_margin_deg")


def cmfb(log_text):
    read_figures(log_text, CMFB, "cmfb")
    return {}


def cmfb_off(log_text):
    read_figures(log_text, ("ioff_na",), "cmfb_off")
    return {}


BENCHES = {"inv_pair": inv_pair, "bias_op": bias_op, "gm": gm, "bias_off": bias_off, "cmrs": cmrs,
           "cmfb": cmfb, "cmfb_off": cmfb_off}
BENCHES |= {name: None for name in SETTLE_BUDGETS}
BENCHES |= {name: None for name in BLOCK_SETTLE_BUDGETS}
POINTED = ("bias_op", "gm", "cmrs")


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
        text = log.read_text()
        if argv[0] == "bias_wake":
            figures = bias_wake(text, log.parent, run_point(os.environ))
        elif argv[0] in SETTLE_BUDGETS:
            figures = bias_settle(argv[0], text, log.parent)
        elif argv[0] in BLOCK_SETTLE_BUDGETS:
            figures = block_settle(argv[0], text, log.parent)
        elif argv[0] in POINTED:
            figures = BENCHES[argv[0]](text, run_point(os.environ))
        else:
            figures = BENCHES[argv[0]](text)
    except OSError as error:
        print(f"figures: cannot read {log} ({error.strerror})", file=sys.stderr)
        return 1
    except (FigureError, ValueError) as error:
        print(f"figures: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
