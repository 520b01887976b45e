import math
from dataclasses import dataclass, replace
from functools import lru_cache

from cesia import bias, capacitor, cmfb, cmrs, spec
from cesia.bias import thermal_voltage
from cesia.kit import SizeError
from cesia.cmfb import Cmfb
from cesia.cmrs import Cmrs, CmrsPoint
from cesia.driver import DESIGN_CORNER, LOAD_CAPACITANCE, Driver, DriverPoint, driver_point, size_driver
from cesia.inverter import solve as solve_inverter
from cesia.gain_stage import (MAIN_P_RATIOS, GainStage, StagePoint, balanced_gate, evaluate, nbias_time,
                              size_gain_stage)
from cesia.miller import (FREQUENCIES, Compensation, compensation_for, crossover, miller_values, nulling_zero,
                          response, second_pole)

HEADROOM = bias.HEADROOM       # least |VDS| of every device, in UT
GBW_FLOOR = 48e6               # least crossover over the corners; the Miller model reads 6% to 7% high
MARGIN_FLOOR = 58.0            # least phase margin of the Miller loop over the corners, deg
NULLING_LENGTHS = (4.0, 16.0)  # Rz's length is searched over this span, um
NULLING_STEPS = 8
CROSSINGS = (spec.Point("ss_cold_low", "ss", -40, 1.62, "low", "low"),
             spec.Point("ff_hot_high", "ff", 125, 1.98, "high", "high"))


@dataclass(frozen=True)
class Design:
    gain: GainStage
    driver: Driver
    compensation: Compensation
    cmrs: Cmrs
    cmfb: Cmfb = None              # None while the Miller loop is sized


# CORNERS

@dataclass
class CornerBudget:
    point: object                  # spec.Point
    gain: StagePoint               # with its pass gate where the output CMFB holds it
    gate: float                    # that pass gate, V
    driver: DriverPoint
    cmrs: CmrsPoint
    miller: float                  # Cc, F
    nulling: float                 # Rz, Ohm
    node_capacitance: float        # at the gain stage's output, the driver's input included, F
    output_capacitance: float      # at each output: the driver's own, the load and the feedback's input pair, F
    gbw: float                     # A_cmrs gm / (2 pi Cc), Hz
    p2: float                      # Hz
    zero: float                    # Hz
    crossover: float               # of the full model, the CMRS pole included, Hz
    phase_margin: float
    a_cmrs: float                  # the CMRS's differential gain at the corner
    least_drop: tuple              # (device, |VDS|, 4 UT)
    nbias_time: float              # NBIAS's wake phase, s
    cmfb: object = None            # cmfb.CmfbPoint

    @property
    def total_db(self):
        return 20 * math.log10(self.a_cmrs) + self.gain.gain_db + self.driver.gain_db


def feedback_capacitance(bias_design, point, bias_row):
    """The input of one input inverter, which loads each output in unity feedback."""
    side = bias_design.input_unit.scaled(bias_design.input_units)
    return float(solve_inverter(side, bias_row["vmi"], point.process, point.temp).input_capacitance[0])


def corner_budget(design, bias_design, point, bias_row=None):
    if bias_row is None:
        (bias_row,) = _bias_rows(bias_design, [point])
    vdd, vpg, vcm = point.vdd, bias_row["vpg"], bias_row["vcm"]
    driver = driver_point(design.driver, point.process, point.temp, vdd, vpg)
    gate, gain = balanced_gate(design.gain, point.process, point.temp, vdd, vpg, vcm, driver.trip)
    first = cmrs.point_at(design.cmrs, bias_design, cmrs.condition_of(point, bias_row, gain.input_capacitance))
    miller, nulling = miller_values(design.compensation, point.temp, point.res, getattr(point, "cap", point.res))
    c1 = gain.output_capacitance + driver.input_capacitance
    feedback = feedback_capacitance(bias_design, point, bias_row)
    c2 = driver.output_capacitance + LOAD_CAPACITANCE + feedback
    model = response(gain.gm, gain.output_conductance, c1, driver.gm, driver.gds, c2, miller, nulling,
                     a_cmrs=first.gain, cmrs_pole=first.pole, paths=gain.paths)
    frequency, margin = crossover(FREQUENCIES, model)
    least = HEADROOM * thermal_voltage(point.temp)
    drops = dict(gain.drops) | {"driver_pass": vdd - driver.rail, "driver_n": driver.trip,
                                "driver_p": driver.rail - driver.trip}
    name = min(drops, key=drops.get)
    output = None
    if design.cmfb is not None:
        output = cmfb.point_at(design.cmfb, design.gain, design.driver, design.compensation, point.process,
                               point.temp, vdd, point.res, getattr(point, "cap", point.res), vpg, vcm, feedback)
    return CornerBudget(point=point, gain=gain, gate=gate, cmfb=output, driver=driver, cmrs=first, miller=miller,
                        nulling=nulling,
                        node_capacitance=c1, output_capacitance=c2, gbw=first.gain * gain.gm / (2 * math.pi * miller),
                        p2=second_pole(driver.gm, c1, c2, miller), zero=nulling_zero(driver.gm, miller, nulling),
                        crossover=frequency, phase_margin=margin, a_cmrs=first.gain,
                        nbias_time=nbias_time(design.gain, point.process, point.temp, vdd, vpg),
                        least_drop=(name, drops[name], least))


@lru_cache(maxsize=16)
def _solved_points(bias_design, points):
    return bias.solve_points(bias_design, list(points))


def _bias_rows(bias_design, points):
    """The bias at every point, solved once for every sizing step and budget."""
    return [dict(row) for row in _solved_points(bias_design, tuple(points))]


def budgets(design, bias_design, points):
    rows = _bias_rows(bias_design, points)
    return [corner_budget(design, bias_design, point, row) for point, row in zip(points, rows)]


def problems(budget):
    """Why one corner's budget is out of range; empty when it is in."""
    found = []
    where = f"{budget.point.corner}"
    for name, drop in {**budget.gain.drops, "driver_pass": budget.point.vdd - budget.driver.rail,
                       "driver_n": budget.driver.trip,
                       "driver_p": budget.driver.rail - budget.driver.trip}.items():
        if not math.isfinite(drop):
            found.append(f"{where}: {name} has no solved |VDS|")
        elif drop < budget.least_drop[2]:
            found.append(f"{where}: {name} has {drop * 1000:.0f} mV across it, under {HEADROOM:g} UT"
                         f" ({budget.least_drop[2] * 1000:.0f} mV)")
    if not budget.crossover >= GBW_FLOOR:
        found.append(f"{where}: the Miller loop crosses at {budget.crossover / 1e6:.1f} MHz, under"
                     f" {GBW_FLOOR / 1e6:g} MHz")
    if not budget.phase_margin >= MARGIN_FLOOR:
        found.append(f"{where}: the Miller loop's margin is {budget.phase_margin:.1f} deg, under {MARGIN_FLOOR:g}")
    if budget.cmfb is not None:
        found += cmfb.problems(budget.cmfb)
    return found + cmrs.problems(budget.cmrs)


def report(rows):
    lines = ["corner   VMG    NBIAS  PBIAS  VMD    VCF    CMRS  gain stage  driver  total  GBW    p2     zero"
             "    crossing  margin  current  NBIAS   least VDS",
             "         V      V      V      V      V      dB    dB          dB      dB     MHz    MHz    MHz"
             "     MHz       deg     uA       us"]
    for row in rows:
        zero = row.zero / 1e6
        current = row.cmrs.current + row.gain.current + row.driver.current
        current += row.cmfb.current if row.cmfb is not None else 0.0
        lines.append(
            f"{row.point.corner:8s} {row.gain.rail:.3f}  {row.gain.nbias:.3f}  {row.gain.pbias:.3f}"
            f"  {row.driver.rail:.3f}  {row.gate:.3f}  {row.cmrs.gain_db:4.1f}  {row.gain.gain_db:5.1f}       "
            f"{row.driver.gain_db:4.1f}    {row.total_db:4.1f}   {row.gbw / 1e6:5.1f}  {row.p2 / 1e6:5.0f}"
            f"  {zero:6.0f}  {row.crossover / 1e6:6.1f}    {row.phase_margin:5.1f}"
            f"   {current * 1e6:5.1f}    {row.nbias_time * 1e6:5.3f}   {row.least_drop[0]}"
            f" {row.least_drop[1] * 1000:.0f} mV")
    return "\n".join(lines)


def cmfb_report(rows):
    lines = ["corner        output CM  gain  CM crossing  margin  at rest  mismatch  slewing  adds    takes   current",
             "              %                MHz          deg     %        %         %        %       %       uA"]
    for row in rows:
        point = row.cmfb
        lines.append(
            f"{row.point.corner:12s}  {point.cm_error_pct:+6.2f}     {point.gain:4.2f}  {point.crossover / 1e6:6.1f}"
            f"       {point.phase_margin:5.1f}   {point.rest:+6.1f}   {point.mismatch:5.2f}     {point.slewing:5.0f}"
            f"    {point.range_up:5.0f}/{cmfb.RANGE_MARGIN * point.needed_up:<4.0f}"
            f" {point.range_down:4.0f}/{cmfb.RANGE_MARGIN * point.needed_down:<3.0f} {point.current * 1e6:5.1f}")
    lines.append("adds and takes: the pull-up current the CMFB can add and take away, against 1.2 x what it must")
    return "\n".join(lines)


# SIZING

def balanced(gain, conditions):
    """The gain stage at every condition with its pass gate where the output CMFB holds it."""
    return [balanced_gate(gain, point.process, point.temp, point.vdd, row["vpg"], row["vcm"], driver.trip)[1]
            for point, row, driver in conditions]


def size_compensation(gain, driver, first, bias_design, points, conditions):
    """Cc from the formula at the corner of least A_cmrs gm per capacitance, then scaled until the full
    model's least crossover over the corners, the CMRS's pole included, reaches GBW_FLOOR. Rz starts
    with the zero on p2 at the corner of greatest crossover and is then moved, Cc scaled again each
    time, for the largest least phase margin over the corners."""
    needed = []
    reference = float(capacitor.capacitance(20.0, 20.0, 27, "nominal"))
    stages = balanced(gain, conditions)
    for (point, row, _), stage_point in zip(conditions, stages):
        scale = float(capacitor.capacitance(20.0, 20.0, point.temp, point.cap)) / reference
        a_cmrs = cmrs.point_at(first, bias_design, cmrs.condition_of(point, row, stage_point.input_capacitance)).gain
        needed.append(a_cmrs * stage_point.gm / (2 * math.pi * GBW_FLOOR) / scale)

    def drawn(miller, corner):
        index = next(index for index, item in enumerate(conditions) if item[0].corner == corner)
        node = stages[index].output_capacitance + conditions[index][2].input_capacitance
        feedback = feedback_capacitance(bias_design, conditions[index][0], conditions[index][1])
        return compensation_for(miller, conditions, node, feedback, corner)

    def scaled(compensation, steps):
        """Cc scaled for GBW_FLOOR with Rz kept, and the budgets at it."""
        for _ in range(steps):
            found = budgets(Design(gain=gain, driver=driver, compensation=compensation, cmrs=first), bias_design,
                            points)
            miller = compensation_miller(compensation) * min(budget.crossover for budget in found) / GBW_FLOOR
            compensation = replace(drawn(miller, DESIGN_CORNER), resistor_width=compensation.resistor_width,
                                   resistor_length=compensation.resistor_length)
        found = budgets(Design(gain=gain, driver=driver, compensation=compensation, cmrs=first), bias_design, points)
        return compensation, min(budget.phase_margin for budget in found), found

    miller, corner = min(needed), DESIGN_CORNER
    for _ in range(3):
        compensation, _, found = scaled(drawn(miller, corner), 2)
        miller = compensation_miller(compensation)
        corner = max(found, key=lambda budget: budget.crossover).point.corner
    compensation = drawn(miller, corner)

    # golden section on Rz's length for the largest least margin
    low, high = NULLING_LENGTHS
    ratio = (math.sqrt(5) - 1) / 2
    tried = {}

    def margin(length):
        length = round(length, 2)
        if length not in tried:
            tried[length] = scaled(replace(compensation, resistor_length=length), 2)[:2]
        return tried[length][1]

    first_inner, second_inner = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(NULLING_STEPS):
        if margin(first_inner) >= margin(second_inner):
            high, second_inner = second_inner, first_inner
            first_inner = high - ratio * (high - low)
        else:
            low, first_inner = first_inner, second_inner
            second_inner = low + ratio * (high - low)
    best = max(tried, key=lambda length: tried[length][1])
    return tried[best][0]


def compensation_miller(compensation):
    return miller_values(compensation, 27, "nominal", "nominal")[0]


def conditions_at(bias_design, driver, points):
    rows = _bias_rows(bias_design, points)
    return [(point, row, driver_point(driver, point.process, point.temp, point.vdd, row["vpg"]))
            for point, row in zip(points, rows)]


def settings_of(bias_design, points):
    """What the CMFB's sizing needs of each point beyond the sizes."""
    rows = _bias_rows(bias_design, points)
    return [dict(process=point.process, temp=point.temp, vdd=point.vdd, res=point.res, cap=point.cap,
                 vpg=row["vpg"], vcm=row["vcm"], feedback=feedback_capacitance(bias_design, point, row))
            for point, row in zip(points, rows)]


def _miller_loop(bias_design, points, driver, ratios, log):
    conditions = conditions_at(bias_design, driver, points)
    gain = size_gain_stage(conditions, log, ratios)
    loads = [(point, cmrs.condition_of(point, row, stage.input_capacitance))
             for (point, row, _), stage in zip(conditions, balanced(gain, conditions))]
    first = cmrs.size(bias_design, loads, log)
    compensation = size_compensation(gain, driver, first, bias_design, points, conditions)
    return Design(gain=gain, driver=driver, compensation=compensation, cmrs=first)


def size(bias_design, points, log=print):
    """Driver, gain stage, CMRS and compensation for the Miller loop, then the output CMFB."""
    rows = _bias_rows(bias_design, points)
    driver = size_driver(bias_design, list(zip(points, rows)), log)
    design = _miller_loop(bias_design, points, driver, MAIN_P_RATIOS, log)
    output, gain = cmfb.size(design.gain, design.driver, design.compensation, settings_of(bias_design, points), log)
    compensation = design.compensation
    log(f"size ota: Cc {compensation.count} x {compensation.width:g} x {compensation.length:g} um,"
        f" Rz {compensation.resistor_width:g} x {compensation.resistor_length:g} um")
    return replace(design, gain=gain, cmfb=output)
