# ------------------------------------------------------------------------------
# modelbench.py  Model fit from block runs, and its trip check
# ------------------------------------------------------------------------------
"""Command bench `model` of signoff/estro.toml.

The reference, divider and comparator are simulated alone at the corner, the
Verilog-A model's parameters are fitted to them, and the model and the whole
circuit then trip on the same slow ramp. Usage: python3 -m estro.modelbench
"""
import json
import math
import re
import sys
from pathlib import Path

from . import nodesets, spice, tester, trimbench

ROOT = trimbench.ROOT
OSDI = ROOT / "build/models/estro.osdi"
MATCH_LVL = 1
MATCH_CODE = 8
LEVEL = trimbench.LEVELS[MATCH_LVL]
UNITS = {0: 12, 1: 11, 2: 10, 3: 9, 4: 8}
CODES = range(16)
PARAMETERS = ("vref_27", "vref_tc1", "vref_tc2", "trim_step", "hyst_in", "vos", "div_gain",
              "tau_div_27", "tau_div_slope", "tau_cold", "cold_below", "tau_comp")

# Reference
SWEEP_STEP = 1.0           # C, -40 to 85

# Divider ramp
STRING_TEMPS = (0.0, 27.0, 85.0)   # C, COLD held clear
COLD_TEMP = -40.0                  # C, COLD held set
RAMP_FROM = 3.3                    # V, the specification's fall
RAMP_RATE = 23e3                   # V/s, the detection row's slew
RAMP_TO = 0.97                     # of the level
LOAD_BELOW = 0.9                   # comparator's INN over VREF, so the load keeps its decision

# Comparator
COMP_SPAN = 0.02                   # V either side of VREF
COMP_SLOW = 50.0                   # V/s at the input
COMP_FAST = 23e3 * 2 / UNITS[MATCH_LVL]   # V/s, the 23 mV/us fall seen at TAP
COMP_HOLD = 20e-6
SLOW_INPUT = trimbench.SLOW_RATE * 2 / UNITS[MATCH_LVL]   # V/s at TAP on the 1 V/s ramp
WINDOW_AHEAD = 1.2e-3              # V, the slow window's start past the first reading
WINDOW_BEHIND = 0.3e-3             # V, its end on the other side
WINDOW_TMAX = 5e-6                 # s, 1 uV at the input

# Model runs
ABOVE = 1.1                        # first point of a model ramp over its start


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def least_squares(columns, values):
    """Coefficients c minimising sum (sum_j c_j columns[j][i] - values[i])^2."""
    size = len(columns)
    if len(values) < size or any(len(column) != len(values) for column in columns):
        raise tester.TesterError("too few or unequal points for the fit")
    if any(not math.isfinite(value) for value in (*values, *(x for column in columns for x in column))):
        raise tester.TesterError("a fitted point is not a number")
    matrix = [[sum(a * b for a, b in zip(columns[row], columns[col])) for col in range(size)]
              + [sum(a * b for a, b in zip(columns[row], values))] for row in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        if abs(matrix[best][pivot]) < 1e-300:
            raise tester.TesterError("the fit is singular")
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        for row in range(size):
            if row != pivot:
                scale = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - scale * b for a, b in zip(matrix[row], matrix[pivot])]
    return [matrix[row][size] / matrix[row][row] for row in range(size)]


def fit_reference(code_volts, temps, volts):
    """VREF at 27 C by code, and at code 8 against temperature, to the model's law.

    The temperature law passes through the 27 C point exactly. Returns the
    parameters and the largest residual of the temperature law in volts.
    """
    if sorted(code_volts) != list(CODES):
        raise tester.TesterError("VREF is missing at some code")
    room = [volts[index] for index, temp in enumerate(temps) if abs(temp - 27.0) < 1e-6]
    if len(room) != 1:
        raise tester.TesterError("the temperature sweep has no single 27 C point")
    offsets = [temp - 27.0 for temp in temps]
    tc1, tc2 = least_squares([offsets, [x * x for x in offsets]], [v - room[0] for v in volts])
    residual = max(abs(room[0] + tc1 * x + tc2 * x * x - v) for x, v in zip(offsets, volts))
    codes = list(CODES)
    step, _ = least_squares([[code - 8.0 for code in codes], [1.0] * len(codes)],
                            [code_volts[code] for code in codes])
    if step <= 0:
        raise tester.TesterError("VREF does not rise with the code")
    return {"vref_27": room[0], "vref_tc1": tc1, "vref_tc2": tc2, "trim_step": step}, residual


def fit_string(temps, taus):
    """ln(tau) linear in temperature about 27 C."""
    if any(tau <= 0 for tau in taus):
        raise tester.TesterError("the string's lag must be positive while COLD is clear")
    slope, logged = least_squares([[temp - 27.0 for temp in temps], [1.0] * len(temps)],
                                  [math.log(tau) for tau in taus])
    return {"tau_div_27": math.exp(logged), "tau_div_slope": slope}


# ------------------------------------------------------------------------------
# Waveform readings
# ------------------------------------------------------------------------------
def check_wave(times, *columns):
    if len(times) < 3 or any(len(column) != len(times) for column in columns):
        raise tester.TesterError("the waveform is empty or its columns differ in length")
    if any(not math.isfinite(value) for value in (*times, *(x for column in columns for x in column))):
        raise tester.TesterError("the waveform holds a value that is not a number")
    if any(later < earlier for earlier, later in zip(times, times[1:])) or times[-1] <= times[0]:
        raise tester.TesterError("the waveform's time runs backwards")


def ramp_lag(times, vdda, tap, level, ratio):
    """Lag of TAP, referred to VDDA, where a falling ramp of VDDA passes level;
    ratio is the DC ratio at the level."""
    check_wave(times, vdda, tap)
    if not vdda[-1] < level < vdda[0]:
        raise tester.TesterError("the ramp does not pass the level")
    if not 0 < ratio < 1:
        raise tester.TesterError(f"a DC ratio of {ratio} is not a divider's")
    moment = crossing(times, vdda, level, True)
    return interpolate(times, tap, moment) / ratio - level


def crossing(times, values, level, falling, start=None):
    """Time of the first crossing of level at or after start, interpolated."""
    begin = 0 if start is None else trimbench.first_sample(times, start)
    for index in range(begin + 1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0 >= after) if falling else (before < 0 <= after):
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def comparator_points(vref):
    """Input PWL: hold high, slow fall, hold low, slow rise, hold high, fast fall.
    Returns the points and the start of each of the three ramps."""
    high, low = vref + COMP_SPAN, vref - COMP_SPAN
    slow, fast = 2 * COMP_SPAN / COMP_SLOW, 2 * COMP_SPAN / COMP_FAST
    marks = []
    points = [(0.0, high)]
    moment = COMP_HOLD
    for target, span in ((low, slow), (high, slow), (low, fast)):
        points.append((moment, points[-1][1]))
        marks.append(moment)
        moment += span
        points.append((moment, target))
        moment += COMP_HOLD
    points.append((moment, low))
    return points, marks


def window_points(vref, vin_fall, vin_rise):
    """Input PWL for the slow thresholds: high, fast to the falling window, slow
    through it, fast to the rising window, slow through it. The first reading
    came late on faster ramps, so each window opens ahead of it.
    Returns the points and the start and end of both slow ramps."""
    fast, slow = COMP_SLOW, SLOW_INPUT
    span = WINDOW_AHEAD + WINDOW_BEHIND
    top, bottom = vref + vin_rise + 2 * WINDOW_AHEAD, vref + vin_fall - 2 * WINDOW_AHEAD
    points, marks = [(0.0, top), (COMP_HOLD, top)], []
    for begin, end in ((vref + vin_fall + WINDOW_AHEAD, vref + vin_fall - WINDOW_BEHIND),
                       (vref + vin_rise - WINDOW_AHEAD, vref + vin_rise + WINDOW_BEHIND)):
        moment = points[-1][0] + abs(begin - points[-1][1]) / fast
        points.append((moment, begin))
        marks.append(moment)
        moment += span / slow
        points.append((moment, end))
        marks.append(moment)
        points.append((moment + COMP_HOLD, end))
    points.append((points[-1][0] + abs(bottom - points[-1][1]) / fast, bottom))
    return points, marks


def window_thresholds(times, vin, dec, half, marks):
    """Falling and rising thresholds read on the two slow windows."""
    check_wave(times, vin, dec)
    found = []
    for (begin, end), falling in (((marks[0], marks[1]), True), ((marks[2], marks[3]), False)):
        if (dec[trimbench.first_sample(times, begin)] < half) == falling:
            raise tester.TesterError("the comparator switched before its slow window")
        moment = crossing(times, dec, half, falling, begin)
        if moment is None or moment > end:
            raise tester.TesterError("the comparator did not switch inside its slow window")
        found.append(interpolate(times, vin, moment))
    return tuple(found)


def comparator_figures(times, vin, dec, half, marks):
    """Falling and rising input thresholds on the slow ramps, and the delay
    from the input crossing the falling threshold on the fast ramp to DEC_L."""
    check_wave(times, vin, dec)
    fall_at = crossing(times, dec, half, True, marks[0])
    rise_at = crossing(times, dec, half, False, marks[1])
    if fall_at is None or fall_at >= marks[1] or rise_at is None or rise_at >= marks[2]:
        raise tester.TesterError("the comparator did not switch on both slow ramps")
    if dec[trimbench.first_sample(times, marks[0])] < half:
        raise tester.TesterError("DEC_L was low before the slow fall")
    vin_fall = interpolate(times, vin, fall_at)
    vin_rise = interpolate(times, vin, rise_at)
    if vin_rise <= vin_fall:
        raise tester.TesterError("the rising threshold is not above the falling one")
    input_at = crossing(times, vin, vin_fall, True, marks[2])
    output_at = crossing(times, dec, half, True, marks[2])
    if input_at is None or output_at is None:
        raise tester.TesterError("the comparator did not switch on the fast fall")
    if output_at <= input_at:
        raise tester.TesterError("DEC_L fell before the input reached the threshold")
    return vin_fall, vin_rise, output_at - input_at


def interpolate(times, values, moment):
    index = trimbench.first_sample(times, moment)
    if index == 0:
        return values[0]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def cold_edge(temps, cold, vdda):
    """Temperature where COLD clears on the upward sweep."""
    check_wave(temps, cold)
    if cold[0] < vdda / 2:
        raise tester.TesterError(f"COLD is not set at {temps[0]:g} C")
    edge = crossing(temps, cold, vdda / 2, True)
    if edge is None:
        raise tester.TesterError(f"COLD never clears up to {temps[-1]:g} C")
    return edge


def echoed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise tester.TesterError(f"the log does not give {name} once")
    return float(found[0])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def model_vref(parameters, temp, code=MATCH_CODE):
    offset = temp - 27.0
    return (parameters["vref_27"] + parameters["vref_tc1"] * offset + parameters["vref_tc2"] * offset ** 2
            + parameters["trim_step"] * (temp + 273.15) / 300.15 * (code - 8))


def model_hyst(parameters, temp):
    return parameters["hyst_in"] * (temp + 273.15) / 300.15


def model_trip(parameters, temp, lvl=MATCH_LVL, code=MATCH_CODE):
    """Static falling trip of the model's equations."""
    ratio = parameters["div_gain"] * 2.0 / UNITS.get(lvl, 12)
    return (model_vref(parameters, temp, code) + parameters["vos"] - model_hyst(parameters, temp) / 2) / ratio


def model_card(parameters, lvl, code):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    return f".model estro_model estro lvl={lvl} code={code} {values}"


def model_deck(parameters, temp, lvl, code, points, tstop, tmax, vcore):
    pwl = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
    return "\n".join([
        f"* ESTRO model, LVL {lvl} TRIM {code} at {temp:g} C",
        f".temp {temp:g}",
        f"vvdda vdda 0 pwl({pwl})",
        f"vvcore vcore 0 dc {vcore:g}",
        "nestro vdda vcore 0 dec_l estro_model",
        model_card(parameters, lvl, code),
        f".tran {tmax / 10:.3g} {tstop:.9g} 0 {tmax:.3g}",
        ".control",
        f"pre_osdi {OSDI}",
        "run",
        "set numdgt=15",
        "wrdata wave.txt v(vdda) v(dec_l)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


class ModelRig:
    """Falling trips of the model on the slow ramps of the transistor bench."""

    def __init__(self, parameters, folder, vcore):
        if not OSDI.exists():
            raise tester.TesterError(f"{OSDI} is missing: run make model")
        self.parameters = parameters
        self.folder = Path(folder)
        self.vcore = vcore
        self.count = 0

    def ramp(self, temp, lvl, code, points, tmax=trimbench.TMAX):
        self.count += 1
        folder = self.folder / f"model{self.count:03d}"
        tstop = points[-1][0]
        spice.run(model_deck(self.parameters, temp, lvl, code, points, tstop, tmax, self.vcore), folder, "deck")
        rows = spice.read_columns(folder / "wave.txt")
        if any(len(row) != 4 for row in rows):
            raise tester.TesterError(f"{folder / 'wave.txt'}: expected four columns")
        return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]

    def falling_trip(self, temp, lvl, code, start, stop, rate=trimbench.SLOW_RATE, settle=trimbench.SETTLE,
                     tmax=trimbench.TMAX):
        # Start above the rising trip, so the operating point is the state
        # reached from above, as the transistors' nodesets make it
        points = [(0.0, start * ABOVE), (settle / 2, start), (settle, start), (settle + (start - stop) / rate, stop)]
        times, vdda, dec = self.ramp(temp, lvl, code, points, tmax)
        begin = trimbench.first_sample(times, settle)
        if dec[begin] < self.vcore / 2:
            return vdda[begin], "before"
        trip, state = tester.read_trip(times[begin:], vdda[begin:], dec[begin:], self.vcore / 2)
        if state != "crossed":
            tester.check_complete(vdda, stop)
        return trip, state


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
class Fit:
    def __init__(self, bench):
        self.bench = bench
        self.vcore = bench.vcore

    def run(self, title, temp, body):
        folder = self.bench.next_folder()
        log = spice.run(self.bench.block_deck(title, temp, body), folder, "deck")
        if "Nodeset on non-existent node" in log:
            raise tester.TesterError(f"{folder}: a nodeset names a node that does not exist")
        if "Transient op started" in log:
            raise tester.TesterError(f"{folder}: the operating point fell back to a transient one")
        return folder, log

    def reference(self):
        segments = []
        for index in range(1, 16):
            segments += [f"vs{index} s{index} 0 dc 0", f"rs{index} s{index} seg{index} 5k"]
        control = ["save v(vref) v(cold)"]
        for code in CODES:
            control += [f"alter vs{index} dc = {self.vcore if index <= code else 0:g}" for index in range(1, 16)]
            control += ["op", f"let vref_code{code} = v(vref)", f'echo "vref_code{code} = $&vref_code{code}"']
        control += [f"alter vs{index} dc = {self.vcore if index <= MATCH_CODE else 0:g}" for index in range(1, 16)]
        control += [f"dc temp -40 85 {SWEEP_STEP:g}", "set numdgt=15", "wrdata sweep.txt v(vref) v(cold)"]
        body = "\n".join([
            f"vvdda vdda 0 dc {LEVEL:g}",
            "vpd pd_src 0 dc 0",
            "rpd pd_src pd_h 1k",
            *segments,
            "xbias vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias",
            "xref vdda 0 vref " + " ".join(f"seg{index}" for index in range(1, 16)) + " vdrain estro_ref",
            "xwells 0 vref vdrain estro_wells",
            "cibn ibn 0 100f",
            ".control", *control, "quit", ".endc",
        ])
        folder, log = self.run("reference against code and temperature", 27.0, body)
        code_volts = {code: echoed(log, f"vref_code{code}") for code in CODES}
        rows = spice.read_columns(folder / "sweep.txt")
        temps = [row[0] for row in rows]
        volts = [row[1] for row in rows]
        cold = [row[3] for row in rows]
        parameters, residual = fit_reference(code_volts, temps, volts)
        parameters["cold_below"] = cold_edge(temps, cold, LEVEL)
        return parameters, residual

    def divider_body(self, supply, seeds, vref, analysis, cold=False):
        return "\n".join([
            *supply,
            "rsup vsup vdda 10",
            *[f"ebyp{index} b{index} 0 vdda 0 {0 if index == MATCH_LVL else 1}" for index in range(1, 5)],
            *[f"rbyp{index} b{index} byp_n{index} 5k" for index in range(1, 5)],
            f".param coldv={1 if cold else 0}",
            "ecold c1 0 vdda 0 {coldv}",
            "rcold c1 cold 5k",
            "vpd p1 0 dc 0",
            "rpd p1 pd_h 5k",
            "xbias vdda 0 pd_h ibn cold_bias bias_ok vdrain pwrup estro_bias",
            "xdiv vdda 0 tap byp_n1 byp_n2 byp_n3 byp_n4 pd_h cold ibn 0 estro_div",
            "xcomp vdda 0 tap vref ibn pd_h bias_ok dec_h estro_comp",
            f"vref vref_src 0 dc {vref * LOAD_BELOW:.6g}",
            "rref vref_src vref 200k",
            *seeds,
            ".control", *analysis, "quit", ".endc",
        ])

    def divider_ratios(self, cases, vref):
        """DC ratio at the level for each (temperature, COLD) case, in one deck."""
        seeds = nodesets.lines(LEVEL, MATCH_LVL, divider="xdiv", tap="tap", decision="dec_h",
                               comparator="xcomp", reference="", cold=True)
        analysis = ["set numdgt=15"]
        for index, (temp, cold) in enumerate(cases):
            # option temp after reset, which restores the deck's own
            analysis += [f"alterparam coldv={1 if cold else 0}", "reset", f"option temp={temp:g}", "op",
                         f"wrdata ratio{index}.txt v(vdda) v(tap)"]
        body = self.divider_body([f"vsup vsup 0 dc {LEVEL:g}"], seeds, vref, analysis)
        folder, _ = self.run("divider ratio at the level", cases[0][0], body)
        ratios = {}
        for index, case in enumerate(cases):
            rows = spice.read_columns(folder / f"ratio{index}.txt")
            if len(rows) != 1 or len(rows[0]) != 4 or rows[0][1] <= 0:
                raise tester.TesterError(f"{folder}: ratio{index}.txt holds no operating point")
            ratios[case] = rows[0][3] / rows[0][1]
        return ratios

    def divider(self, temp, cold, vref, ratio):
        """Ramp lag at RAMP_RATE, as a time constant."""
        stop = LEVEL * RAMP_TO
        seeds = nodesets.lines(RAMP_FROM, MATCH_LVL, divider="xdiv", tap="tap", decision="dec_h",
                               comparator="xcomp", reference="", cold=cold)
        begin = 1e-6
        fallen = begin + (RAMP_FROM - stop) / RAMP_RATE
        supply = [f"vsup vsup 0 pwl(0 {RAMP_FROM:g} {begin:.6g} {RAMP_FROM:g} {fallen:.6g} {stop:.6g})"]
        analysis = ["set numdgt=15", f"tran 10n {fallen:.6g} 0 0.1u", "wrdata ramp.txt v(vdda) v(tap)"]
        body = self.divider_body(supply, seeds, vref, analysis, cold)
        folder, _ = self.run(f"divider on a {RAMP_RATE * 1e-3:g} mV/us fall at {temp:g} C, "
                             f"COLD {'set' if cold else 'clear'}", temp, body)
        rows = spice.read_columns(folder / "ramp.txt")
        lag = ramp_lag([row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows], LEVEL, ratio)
        return lag / RAMP_RATE

    def comparator_run(self, title, temp, vref, points, tmax):
        pwl = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)
        vdda = LEVEL
        seeds = [f".nodeset v(xcomp.{name})={volts:.6g}" for name, volts in nodesets.COMPARATOR_FIXED.items()]
        seeds += [f".nodeset v(xcomp.{name})={vdda - below:.6g}"
                  for name, below in nodesets.COMPARATOR_BELOW_VDDA.items()]
        body = "\n".join([
            f"vvdda vdda 0 dc {vdda:g}",
            f"vvcore vcore 0 dc {self.vcore:g}",
            "vpd p1 0 dc 0",
            "rpd p1 pd_h 1k",
            "xbias vdda 0 pd_h ibn cold bias_ok vdrain pwrup estro_bias",
            "xcomp vdda 0 inp inn ibn pd_h bias_ok dec_h estro_comp",
            "xlsdn vcore vdda 0 dec_h dec_l estro_lsdn",
            "xload dec_l 0 0 vcore vcore dec_load sky130_fd_sc_hd__buf_1",
            f"vinn inn_src 0 dc {vref:.6g}",
            "rinn inn_src inn 200k",
            f"vinp inp_src 0 pwl({pwl})",
            "rinp inp_src inp 200k",
            *seeds,
            f".nodeset v(dec_h)={vdda:g}",
            ".save v(inp_src) v(inn_src) v(dec_l)",
            f".tran 0.05u {points[-1][0]:.6g} 0 {tmax:.3g}",
            ".control", "run", "set numdgt=15", "wrdata comp.txt v(inp_src) v(inn_src) v(dec_l)", "quit", ".endc",
        ])
        folder, _ = self.run(f"{title} at {temp:g} C", temp, body)
        rows = spice.read_columns(folder / "comp.txt")
        return [row[0] for row in rows], [row[1] - row[3] for row in rows], [row[5] for row in rows]

    def comparator(self, temp, vref):
        """Thresholds at the input's rate on the 1 V/s ramp, and the delay at 23 mV/us.

        The comparator's threshold moves with the input's rate (0.5 mV at the
        input from 0.05 to 0.01 mV/us at tt), so the first run finds it on fast
        ramps and a second reads it on slow windows around that."""
        points, marks = comparator_points(vref)
        times, vin, dec = self.comparator_run("comparator thresholds and delay", temp, vref, points, 0.5e-6)
        vin_fall, vin_rise, delay = comparator_figures(times, vin, dec, self.vcore / 2, marks)
        points, marks = window_points(vref, vin_fall, vin_rise)
        times, vin, dec = self.comparator_run("comparator thresholds on slow windows", temp, vref, points,
                                              WINDOW_TMAX)
        slow_fall, slow_rise = window_thresholds(times, vin, dec, self.vcore / 2, marks)
        return slow_fall, slow_rise, delay


def fit_corner(bench):
    """Every model parameter from block runs at the bench's corner."""
    fit = Fit(bench)
    temp = bench.temp
    parameters, residual = fit.reference()
    vref = model_vref(parameters, temp)

    vin_fall, vin_rise, delay = fit.comparator(temp, vref)
    parameters |= {"hyst_in": (vin_rise - vin_fall) * 300.15 / (temp + 273.15), "vos": (vin_rise + vin_fall) / 2,
                   "tau_comp": delay / math.log(2)}

    cases = [(string_temp, False) for string_temp in STRING_TEMPS] + [(COLD_TEMP, True)]
    ratios = fit.divider_ratios(cases, vref)
    taus = [fit.divider(string_temp, False, vref, ratios[string_temp, False]) for string_temp in STRING_TEMPS]
    parameters |= fit_string(STRING_TEMPS, taus)
    parameters["tau_cold"] = fit.divider(COLD_TEMP, True, vref, ratios[COLD_TEMP, True])
    corner = [case for case in cases if case[0] == temp]
    if not corner:
        raise tester.TesterError(f"no divider run at the corner's {temp:g} C")
    parameters["div_gain"] = ratios[corner[0]] * UNITS[MATCH_LVL] / 2
    return parameters, {"vref_residual": residual, "delay": delay, "string_taus": dict(zip(STRING_TEMPS, taus))}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def model_bench():
    bench = trimbench.Bench()
    parameters, extra = fit_corner(bench)
    (bench.folder / "fit.json").write_text(json.dumps({"corner_temp": bench.temp, "vcore": bench.vcore,
                                                       "parameters": parameters}, indent=2) + "\n")

    expected = model_trip(parameters, bench.temp)
    rig = ModelRig(parameters, bench.folder, bench.vcore)
    start, stop = expected * (1 + trimbench.START_MARGIN), expected * (1 - trimbench.CHECK_SPAN)
    model, state = rig.falling_trip(bench.temp, MATCH_LVL, MATCH_CODE, start, stop)
    if state != "crossed":
        raise tester.TesterError(f"the model did not trip on its ramp ({state})")
    transistors = bench.level_trip(bench.temp, MATCH_LVL, MATCH_CODE, expected)

    print(f"fit_vref_27_v = {parameters['vref_27']:.5f}")
    print(f"fit_vref_tc1_uv_per_k = {1e6 * parameters['vref_tc1']:.3f}")
    print(f"fit_vref_tc2_nv_per_k2 = {1e9 * parameters['vref_tc2']:.3f}")
    print(f"fit_vref_residual_mv = {1e3 * extra['vref_residual']:.3f}")
    print(f"fit_trim_step_mv = {1e3 * parameters['trim_step']:.4f}")
    print(f"fit_hyst_in_27_mv = {1e3 * parameters['hyst_in']:.3f}")
    print(f"fit_vos_mv = {1e3 * parameters['vos']:.3f}")
    print(f"fit_div_gain = {parameters['div_gain']:.5f}")
    print(f"fit_tau_div_27_ns = {1e9 * parameters['tau_div_27']:.2f}")
    print(f"fit_tau_div_slope_per_k = {parameters['tau_div_slope']:.5f}")
    for string_temp, tau in extra["string_taus"].items():
        print(f"string_tau_{string_temp:g}c_ns = {1e9 * tau:.2f}".replace("-", "m"))
    print(f"fit_tau_cold_ns = {1e9 * parameters['tau_cold']:.2f}")
    print(f"fit_cold_below_c = {parameters['cold_below']:.2f}")
    print(f"fit_tau_comp_ns = {1e9 * parameters['tau_comp']:.1f}")
    print(f"model_trip_v = {model:.5f}")
    print(f"transistor_trip_v = {transistors:.5f}")
    print(f"trip_diff_mv = {1e3 * abs(model - transistors):.2f}")


def main():
    try:
        model_bench()
    except (tester.TesterError, spice.SimulationError, OSError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
