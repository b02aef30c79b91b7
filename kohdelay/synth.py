"""Allpass fit and kd_ota sizing of the three kohdelay sections.

The fit is the bandpass delay synthesis of "Robust and Efficient Design of On-Chip Compact
Delay Units Based on Bridged T-Coil" (H.-T. Lin, A. Weisshaar), section III.B.
"""

import functools
import itertools
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from kohdelay import cli
from kohdelay.wrdata import MeasureError, read_table, resolve

TARGET = 25e-9
FIT_HZ = np.arange(20e6, 40e6 + 1, 0.25e6)
BAND_HZ = np.arange(20e6, 30e6 + 1, 0.5e6)
# Band of the capacitor refit. A fit with a ceiling on wr/Q holds only 20 to 30 MHz, and a
# refit over 20 to 40 MHz would then pull node b down to widen the sections again.
refit_hz = FIT_HZ
NOISE_HZ = 25e6
HD3_HZ = 20e6
OUTPUT_VPPD = 0.2
SUPPLY = 1.8
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23

# sizing limits
SWING_LIMIT = 1.7
MIM_SHARE = 2 / 3
GAIN_WINDOW_DB = 1.0
RIPPLE_DB = 0.6
# The calibrated model reads the chain's ripple about 0.5 dB low (bench ac at tt on two
# sizings: 0.70 against 0.17 dB and 1.13 against 0.62 dB), because section 3 rises more
# towards 30 MHz than its model does. Ranking and misses add this to the model's ripple.
RIPPLE_BIAS_DB = 0.5
# delay error at each corner after trim (shape 1.5 % and trim step 1.5 %), and phase
# delay against group delay with 1 % left to the specification's 5 %
DELAY_PCT = 3.0
PD_PCT = 4.0
HD3_TT_DBC = -40.0
HD3_CORNER_DBC = -37.0
NOISE_TARGET_NV = 36.0
SECTION_CURRENT_BUDGET = 3.9e-3
# CMFB blocks, followers and bias at tt, for the power estimate
OTHER_CURRENT = 1.1e-3

# trim codes, and the code of a unit file that does not give its own
CODE = 14
CODES = range(32)

# How a unit file's kd_ota figures were biased: by bench ota's fixed tail current, as in
# every file without a bias key, or by kd_bias as in the chain. Only the first takes the
# in-situ gm scale of IN_SITU, because kd_bias already holds the tail current.
BIASES = ("fixed_tail", "kd_bias")

# The sections are sized for tt at this code. The units carry 24 + code weights, and tt
# sits near the middle of the range so that the search still lands within it where fast
# transistors with low passives meet -40 C and slow ones with high passives meet 85 C.
SIZING_CODE = 14

# earlier hand fit, used as the start
HAND_FIT = ((69.7e6, 1.22), (47.2e6, 0.52), (56.1e6, 0.685))

CORNERS = {"tt": (27.0, "nom"), "ss_cold": (-40.0, "high"), "ff_hot": (85.0, "low")}
UNIT_FILE = Path(__file__).with_name("unit.toml")
ROOT = Path(__file__).resolve().parent.parent

MIM_UNIT_UM = 10.0
MIM_LEAST_UM = 2.0

# estimated wire loads a side, on every section node and on every net between blocks
WIRE_NODE = 10e-15
WIRE_CHAIN = 15e-15

# Bench sf_in loads kd_sf_in with 400 fF a side, and the cell holds 165 fF of its own on
# each output. Without calibration the follower's output resistance comes from the pole
# that bench measures.
SF_IN_BENCH_LOAD = 400e-15
SF_IN_OWN = 165e-15

# What the transistors add in the chain beyond the block figures, fitted to bench
# section_alone (each section alone, through its input follower, into its next stage) on
# the first-cut sections and the present ones, at code 14 and at tt also code 8. Per
# corner: capacitance a side on every section node beyond the unit file's CMFB figure, the
# shift of each unit's differential output conductance from its bench ota figure, the
# ratio of the unit's gm under kd_bias to its gm on the bench's fixed tail current, the
# input follower as a resistance driving its own capacitance and the section's inputs, and
# the conductance that the output follower adds to section 3's output in the half-circuit
# at 25 MHz. A source follower into a capacitive load has a negative input conductance
# that grows as f^2, so section 3's gain rises across the band. The constant-gm reference
# gives the units 13 % less gm than the bench at ss_cold and 21 % more at ff_hot.
IN_SITU = {
    "tt": (20.9e-15, -0.47e-6, 1.001, 420.0, 288e-15, -10.7e-6),
    "ss_cold": (6.2e-15, -0.92e-6, 0.873, 325.0, 313e-15, -10.7e-6),
    "ff_hot": (22.6e-15, 0.0, 1.213, 499.0, 262e-15, -10.6e-6),
}

# The second cut's unit at other codes, for unit files without a code table of their own:
# bench ota with its code changed, per corner, gm_us, current_ua, cin_ff, cout_ff, per-side
# gout_pct and noise_factor. The model scales the file's code by these ratios. At ss_cold
# the loads leave saturation towards code 31, so cout and gout rise steeply there.
CODE_TABLE = {
    "tt": {
        0: (85.742, 74.214, 119.14, 57.018, -3.4378, 2.6741),
        4: (97.53, 84.107, 123.41, 57.078, -2.475, 2.5034),
        8: (109.32, 94.0, 127.68, 57.245, -1.7115, 2.3647),
        14: (127.0, 108.84, 134.09, 57.878, -0.8124, 2.1995),
        20: (144.68, 123.68, 140.49, 59.076, -0.10118, 2.0706),
        27: (165.31, 140.99, 147.98, 61.807, 0.59621, 1.9519),
        31: (177.1, 150.89, 152.25, 64.438, 0.96674, 1.8952),
    },
    "ss_cold": {
        0: (94.013, 73.681, 114.79, 63.476, -3.6173, 2.457),
        4: (106.92, 83.473, 118.34, 66.265, -2.6031, 2.309),
        8: (119.84, 93.297, 121.82, 70.455, -1.7558, 2.1895),
        14: (139.2, 107.97, 127.17, 81.07, -0.63197, 2.0472),
        20: (158.58, 122.74, 132.24, 100.8, 0.56907, 1.9357),
        27: (181.17, 139.86, 138.41, 143.54, 2.7695, 1.8305),
        31: (194.08, 149.66, 141.96, 181.72, 5.1958, 1.7785),
    },
    "ff_hot": {
        0: (80.068, 74.507, 124.79, 65.981, 0.58044, 2.9172),
        4: (91.074, 84.462, 129.45, 64.298, 1.2131, 2.725),
        8: (102.08, 94.392, 134.1, 62.686, 1.7108, 2.5671),
        14: (118.59, 109.34, 141.09, 60.283, 2.2953, 2.3774),
        20: (135.11, 124.21, 148.08, 58.136, 2.7455, 2.228),
        27: (154.37, 141.63, 156.24, 55.737, 3.1735, 2.0896),
        31: (165.38, 151.59, 160.89, 54.589, 3.3865, 2.0235),
    },
}


# ideal allpass sections

def ideal_phase(frequency, sections):
    """Phase of the cascade, continuous from DC, for (fr, Q) pairs."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    phase = np.zeros_like(omega)
    for fr, q in sections:
        wr = 2 * np.pi * fr
        phase -= 2 * np.arctan2(wr / q * omega, wr**2 - omega**2)
    return phase


def ideal_group_delay(frequency, sections):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    delay = np.zeros_like(omega)
    for fr, q in sections:
        wr = 2 * np.pi * fr
        delay += 2 * q * wr * (omega**2 + wr**2) / (
            q**2 * (omega**2 - wr**2)**2 + omega**2 * wr**2)
    return delay


def delay_errors(group_delay, phase, frequency):
    """Relative errors of group and phase delay against the target."""
    phase_delay = -phase / (2 * np.pi * frequency)
    return group_delay / TARGET - 1, phase_delay / TARGET - 1


def minimax(errors, start, reach=0.5, bounds=None):
    """Minimise the largest |error| by SLSQP on the epigraph form, each variable within
    reach of its start or within bounds (lower, upper)."""
    start = np.asarray(start, dtype=float)
    if bounds is None:
        bounds = (start - reach, start + reach)
    worst = float(np.max(np.abs(errors(start))))
    cache = {}

    def jacobian(x):
        # both constraints share one forward-difference Jacobian
        key = x.tobytes()
        if key not in cache:
            base = errors(x)
            columns = []
            for k in range(len(x)):
                step = np.zeros_like(x)
                step[k] = 1e-7
                columns.append((errors(x + step) - base) / 1e-7)
            cache.clear()
            cache[key] = np.stack(columns, axis=1)
        return cache[key]

    def ones(z):
        return np.ones((len(jacobian(z[:-1])), 1))

    constraints = [
        {"type": "ineq", "fun": lambda z: z[-1] - errors(z[:-1]),
         "jac": lambda z: np.hstack([-jacobian(z[:-1]), ones(z)])},
        {"type": "ineq", "fun": lambda z: z[-1] + errors(z[:-1]),
         "jac": lambda z: np.hstack([jacobian(z[:-1]), ones(z)])}]
    result = optimize.minimize(lambda z: z[-1], np.append(start, worst), method="SLSQP",
                               jac=lambda z: np.eye(len(z))[-1], constraints=constraints,
                               bounds=list(zip(*bounds)) + [(0, None)],
                               options={"maxiter": 500, "ftol": 1e-10})
    best = result.x[:-1]
    if float(np.max(np.abs(errors(best)))) > worst:
        best = start
    return best


def fit(start=HAND_FIT):
    """(fr, Q) of three ideal sections, minimax on group and phase delay from 20 to 40 MHz."""
    scale = np.array([value for section in start for value in section])

    def sections(x):
        values = scale * np.exp(x)
        return tuple(zip(values[0::2], values[1::2]))

    def errors(x):
        found = sections(x)
        return np.concatenate(delay_errors(ideal_group_delay(FIT_HZ, found),
                                           ideal_phase(FIT_HZ, found), FIT_HZ))

    return sections(minimax(errors, np.zeros(len(scale))))


def worst_error(sections, frequency=BAND_HZ):
    gd, pd = delay_errors(ideal_group_delay(frequency, sections),
                          ideal_phase(frequency, sections), frequency)
    return float(np.max(np.abs(gd))), float(np.max(np.abs(pd)))


# fits with a ceiling on wr/Q

# Node b's whole capacitance is Q gq/wr, and every gq unit brings its own (cin + cout) to
# it, so the gq units alone take tau wr/Q of node b. A ceiling on every section's wr/Q is
# how the fit leaves room for MIM there. Q is held below Q_MOST because a free fit parks a
# spare section far out of band at a Q of 30 or more, where it does nothing.
Q_MOST = 4.0
FR_RANGE_HZ = (5e6, 200e6)
START_HZ = (12e6, 20e6, 27e6, 35e6, 45e6, 60e6, 80e6)
WIDE_HZ = FIT_HZ
BOUNDS = (3.5e8, 3.0e8, 2.5e8, 2.0e8)


def bounded_fit(bound, count=3, frequency=BAND_HZ, starts=START_HZ, extra=()):
    """(fr, Q) of count ideal sections with wr/Q at most bound, minimax on group and phase
    delay over frequency, best of a grid of starting points and of the fits in extra."""

    def sections(x):
        return tuple((math.exp(x[i]), 2 * math.pi * math.exp(x[i]) / math.exp(x[i + 1]))
                     for i in range(0, len(x), 2))

    def errors(x):
        found = sections(x)
        return np.concatenate(delay_errors(ideal_group_delay(frequency, found),
                                           ideal_phase(frequency, found), frequency))

    lower = np.tile([math.log(FR_RANGE_HZ[0]), math.log(2 * math.pi * FR_RANGE_HZ[0] / Q_MOST)],
                    count)
    upper = np.tile([math.log(FR_RANGE_HZ[1]), math.log(bound)], count)
    grid = [np.ravel([(math.log(fr), math.log(bound * share)) for fr in frequencies])
            for frequencies in itertools.combinations_with_replacement(starts, count)
            for share in (1.0, 0.6)]
    grid += [np.ravel([(math.log(fr), math.log(2 * math.pi * fr / q)) for fr, q in found])
             for found in extra if len(found) == count]
    best, worst = None, math.inf
    # The box holds wr/Q but not Q itself, so a step can leave Q_MOST behind. The start
    # stays a candidate for that case.
    for start in grid:
        start = np.clip(start, lower, upper)
        for x in (start, minimax(errors, start, bounds=(lower, upper))):
            if any(q > Q_MOST * 1.0001 for _, q in sections(x)):
                continue
            error = float(np.max(np.abs(errors(x))))
            if error < worst:
                best, worst = x, error
    return tuple(sorted(sections(best), key=lambda section: -section[1]))


def use_bound(bound):
    """The bounded fit over 20 to 30 MHz, with the capacitor refit set to the same band."""
    global refit_hz
    refit_hz = BAND_HZ
    return bounded_fit(bound, extra=[bounded_fit(bound, frequency=WIDE_HZ)])


def bounded_row(sections):
    """Worst group and phase delay errors in % over 20 to 30 and 20 to 40 MHz, the largest
    wr/Q and the band-mean group delay."""
    band = worst_error(sections)
    wide = worst_error(sections, WIDE_HZ)
    largest = max(2 * math.pi * fr / q for fr, q in sections)
    return {"gd_pct": band[0] * 100, "pd_pct": band[1] * 100, "gd_wide_pct": wide[0] * 100,
            "pd_wide_pct": wide[1] * 100, "bandwidth": largest, "mean_ns": band_mean(sections)}


def explore_bounds(bounds=BOUNDS, counts=(3, 4)):
    """For each ceiling on wr/Q, the fits over 20 to 30 MHz and over 20 to 40 MHz."""
    rows = []
    for count in counts:
        for bound in bounds:
            # the wide fit and the fit with one section fewer (the spare one parked out of
            # band) are starts too, because the grid alone misses them at tight ceilings
            fewer = [found + ((150e6, 2 * math.pi * 150e6 / bound),) for c, b, _, found, _ in rows
                     if c == count - 1 and b == bound]
            wide = bounded_fit(bound, count, WIDE_HZ, extra=fewer)
            band = bounded_fit(bound, count, BAND_HZ, extra=fewer + [wide])
            rows += [(count, bound, "band", band, bounded_row(band)),
                     (count, bound, "wide", wide, bounded_row(wide))]
    return rows


def report_bounds(rows):
    print("Fits with wr/Q bounded (worst error in %, 20 to 30 MHz and 20 to 40 MHz)")
    print(f"{'sect':<5} {'wr/Q max':<9} {'fit over':<9} {'gd':>6} {'pd':>6} {'gd 40':>6} "
          f"{'pd 40':>6}  sections (fr MHz, Q, wr/Q 1e8 rad/s)")
    for count, bound, name, found, row in rows:
        listed = ", ".join(f"{fr / 1e6:.1f}/{q:.3f}/{2 * math.pi * fr / q / 1e8:.2f}"
                           for fr, q in found)
        print(f"{count:<5} {bound:<9.2e} {name:<9} {row['gd_pct']:>6.3f} {row['pd_pct']:>6.3f} "
              f"{row['gd_wide_pct']:>6.2f} {row['pd_wide_pct']:>6.2f}  {listed}")
    print()


# kit and unit data

@dataclass
class Mim:
    """cap_mim_m3_1 as the kit models it: C = ca (W + dw) (L + dw)."""
    area_f_per_um2: float
    edge_um: float

    def capacitance(self, width_um, length_um):
        return self.area_f_per_um2 * (width_um + self.edge_um) * (length_um + self.edge_um)


def read_mim(cap_corner):
    """sw_cap_mim_ca and sw_cap_mim_dw from the kit's continuous parameters_cap_*.spice."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the MIM model cannot be read")
    path = Path(root, "sky130A/libs.tech/combined/continuous", f"parameters_cap_{cap_corner}.spice")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor"
                          rf"\s*\*\s*([-+0-9.eE]+)\s*\}}", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{path}: no {name} of the expected form")
        # signoff's decks set corner_factor = 1
        values[name] = float(match[1]) + float(match[2])
    return Mim(values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6)


@dataclass
class Unit:
    corner: str
    temperature: float
    gm: float
    current: float
    gout: float
    noise_factor: float
    cin: float
    cout: float
    hd3_dbc: float
    hd3_vppd: float
    follower_in_gain: float
    follower_in_pole: float
    follower_in_noise: float
    follower_out_gain: float
    follower_out_pole: float
    follower_out_noise: float
    follower_out_cin: float
    cmfb_g: float
    cmfb_c: float
    mim: Mim = field(repr=False)
    source: str = str(UNIT_FILE)
    code: int = CODE
    bias: str = BIASES[0]
    follower_in_ohms: float = 0.0
    follower_in_own: float = SF_IN_OWN
    follower_out_loss: float = 0.0
    calibrated: bool = False
    # {code: (gm_us, current_ua, cin_ff, cout_ff, gout_pct a side, F)} from the unit file
    code_table: dict = field(default=None, repr=False)

    @property
    def kt4(self):
        return 4 * BOLTZMANN * (self.temperature + 273.15)

    def follower_in(self, load, frequency):
        """Input follower into `load` a side."""
        pole = 1 / (2 * math.pi * self.follower_in_ohms * (self.follower_in_own + load))
        return self.follower_in_gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole)

    def follower_out(self, frequency):
        return self.follower_out_gain / (
            1 + 1j * np.asarray(frequency, dtype=float) / self.follower_out_pole)


def load_unit(corner="tt", path=UNIT_FILE, calibrated=True):
    """The unit and follower figures of a corner at the file's code, with the in-situ
    corrections of IN_SITU unless calibrated is False.

    A file may say at top level or in a corner's table how its figures were taken, with
    bias = "kd_bias" or "fixed_tail" and code = N. Without them it is read as code 14 on
    bench ota's fixed tail, which is how the second cut's files were taken."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if corner not in tables:
        raise MeasureError(f"{path}: no table [{corner}]")
    table = tables[corner]

    def value(key):
        if key not in table:
            raise MeasureError(f"{path}: [{corner}] has no {key}")
        try:
            number = float(table[key])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: [{corner}] {key} is not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{path}: [{corner}] {key} is not finite")
        return number

    def positive(key):
        number = value(key)
        if number <= 0:
            raise MeasureError(f"{path}: [{corner}] {key} must be positive")
        return number

    # how the figures were taken
    bias = table.get("bias", tables.get("bias", BIASES[0]))
    if bias not in BIASES:
        raise MeasureError(f"{path}: [{corner}] bias {bias!r} is not one of {', '.join(BIASES)}")
    code = table.get("code", tables.get("code", CODE))
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise MeasureError(f"{path}: [{corner}] code {code!r} is not a whole number from 0 to "
                           f"{CODES[-1]}")

    code_table = None
    if "codes" in table:
        code_table = {}
        for key, row in table["codes"].items():
            if not key.isdigit() or int(key) not in CODES or not isinstance(row, list) \
                    or len(row) != 6 or not all(isinstance(x, (int, float)) for x in row):
                raise MeasureError(f"{path}: [{corner}.codes] {key} is not a code with six "
                                   "figures")
            code_table[int(key)] = tuple(float(x) for x in row)
        if code not in code_table or len(code_table) < 2:
            raise MeasureError(f"{path}: [{corner}.codes] must hold the file's code {code} "
                               "and at least one other")

    gm = positive("gm_us") * 1e-6
    temperature, cap_corner = CORNERS[corner]
    pole = positive("follower_in_pole_mhz") * 1e6
    unit = Unit(
        corner=corner, temperature=temperature, gm=gm, current=positive("current_ua") * 1e-6,
        gout=value("gout_pct") / 100 * gm, noise_factor=positive("noise_factor"),
        cin=value("cin_ff") * 1e-15, cout=value("cout_ff") * 1e-15,
        hd3_dbc=value("hd3_dbc"), hd3_vppd=positive("hd3_vppd"),
        follower_in_gain=positive("follower_in_gain"),
        follower_in_pole=positive("follower_in_pole_mhz") * 1e6,
        follower_in_noise=value("follower_in_noise_nv") * 1e-9,
        follower_out_gain=positive("follower_out_gain"),
        follower_out_pole=positive("follower_out_pole_mhz") * 1e6,
        follower_out_noise=value("follower_out_noise_nv") * 1e-9,
        follower_out_cin=value("follower_out_cin_ff") * 1e-15,
        # one sense resistor a side is 1/(2R) in the half-circuit equations
        cmfb_g=1 / (2 * positive("cmfb_sense_kohm") * 1e3), cmfb_c=value("cmfb_cin_ff") * 1e-15,
        mim=read_mim(cap_corner), source=str(path), code=code, bias=bias,
        follower_in_ohms=1 / (2 * math.pi * pole * (SF_IN_OWN + SF_IN_BENCH_LOAD)),
        code_table=code_table)
    if not calibrated:
        return unit
    node, shift, scale, ohms, own, loss = IN_SITU[corner]
    # A unit taken under kd_bias already has the chain's tail current and output conductance.
    # Bench section_alone on the third-cut sections (code 14, tt and ff_hot) matched the
    # bench gain within 0.1 dB without the shift and missed by up to 0.45 dB with it.
    if bias == "kd_bias":
        scale, shift = 1.0, 0.0
    return Unit(**{**unit.__dict__, "gm": unit.gm * scale, "current": unit.current * scale,
                   "gout": unit.gout * scale + shift, "cmfb_c": unit.cmfb_c + node,
                   "follower_in_ohms": ohms, "follower_in_own": own, "follower_out_loss": loss,
                   "calibrated": True})


def at_code(unit, code):
    """The unit at another trim code, from the code-14 figures and the code table ratios."""
    if code not in CODES:
        raise MeasureError(f"code {code} is outside 0 to {CODES[-1]}")
    table = unit.code_table or CODE_TABLE.get(unit.corner)
    if table is None:
        raise MeasureError(f"no code table for corner {unit.corner}")
    codes = sorted(table)
    columns = np.array([table[k] for k in codes]).T
    here = [float(np.interp(code, codes, column)) for column in columns]
    there = [float(np.interp(unit.code, codes, column)) for column in columns]
    gm = unit.gm * here[0] / there[0]
    gout = (unit.gout / unit.gm + (here[4] - there[4]) / 200) * gm
    return Unit(**{**unit.__dict__, "gm": gm, "current": unit.current * here[1] / there[1],
                   "cin": unit.cin * here[2] / there[2], "cout": unit.cout * here[3] / there[3],
                   "gout": gout, "noise_factor": unit.noise_factor * here[5] / there[5],
                   "code": code})


def ideal_unit(unit):
    """The same unit with no losses and no parasitics."""
    return Unit(**{**unit.__dict__, "gout": 0.0, "cin": 0.0, "cout": 0.0, "cmfb_g": 0.0,
                   "cmfb_c": 0.0, "follower_out_cin": 0.0})


# sections of kd_ota units

NODES = ("a", "b", "o")
# where each group of units reads, where it drives, and with which sign
WIRING = {
    "gab": ("a", "b", +1),
    "gba": ("b", "a", -1),
    "gq": ("b", "b", -1),
    "gin": ("in", "b", +1),
    "gd": ("in", "o", +1),
    "ge": ("b", "o", -1),
    "gl": ("o", "o", -1),
}


@dataclass(frozen=True)
class Counts:
    gab: int
    gba: int
    gq: int
    gin: int
    gd: int
    ge: int
    gl: int

    @property
    def total(self):
        return sum(self.__dict__.values())

    @property
    def k(self):
        return self.gd / self.gl

    @property
    def m(self):
        return self.gin / self.gq

    @property
    def allpass(self):
        return self.ge * self.gin == 2 * self.gd * self.gq

    @property
    def input_units(self):
        return sum(getattr(self, name) for name, (node, _, _) in WIRING.items() if node == "in")


@dataclass
class Section:
    counts: Counts
    mim_a: float
    mim_b: float
    load: float
    wire: float = WIRE_NODE
    # half-circuit conductance of the next stage at 25 MHz, growing as f^2
    load_loss: float = 0.0

    def parasitic(self, unit):
        """Per-side capacitance and half-circuit loss that the units, CMFB and wires put on
        a, b and o."""
        capacitance = dict.fromkeys(NODES, unit.cmfb_c + self.wire)
        loss = dict.fromkeys(NODES, unit.cmfb_g)
        for name, (source, target, _) in WIRING.items():
            count = getattr(self.counts, name)
            if source in NODES:
                capacitance[source] += count * unit.cin
            capacitance[target] += count * unit.cout
            loss[target] += count * unit.gout
        capacitance["o"] += self.load
        return capacitance, loss

    def totals(self, unit):
        capacitance, loss = self.parasitic(unit)
        capacitance["a"] += self.mim_a
        capacitance["b"] += self.mim_b
        return capacitance, loss

    def shares(self, unit):
        """MIM over the whole capacitance of nodes a and b."""
        capacitance, _ = self.totals(unit)
        return self.mim_a / capacitance["a"], self.mim_b / capacitance["b"]

    def matrices(self, unit, frequency):
        """Nodal admittance Y (per frequency) and drive vector, for the nodes a, b, o."""
        capacitance, loss = self.totals(unit)
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        y = np.zeros((len(s), 3, 3), dtype=complex)
        drive = np.zeros(3)
        for k, node in enumerate(NODES):
            y[:, k, k] = s * capacitance[node] / 2 + loss[node]
        y[:, 2, 2] += self.load_loss * (np.asarray(frequency) / NOISE_HZ)**2
        for name, (source, target, sign) in WIRING.items():
            g = sign * getattr(self.counts, name) * unit.gm
            if source == "in":
                drive[NODES.index(target)] += g
            else:
                y[:, NODES.index(target), NODES.index(source)] -= g
        return y, drive

    def nodes(self, unit, frequency):
        """va, vb, vo for 1 V at the section input."""
        y, drive = self.matrices(unit, frequency)
        return np.linalg.solve(y, np.broadcast_to(drive, (len(y), 3))[..., None])[..., 0]

    def response(self, unit, frequency):
        """vo/vin, solved by hand for the wiring above because the fits call it often."""
        capacitance, loss = self.totals(unit)
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        counts, gm = self.counts, unit.gm
        node_a = s * capacitance["a"] / 2 + loss["a"]
        node_b = s * capacitance["b"] / 2 + loss["b"] + counts.gq * gm
        node_o = (s * capacitance["o"] / 2 + loss["o"] + counts.gl * gm
                  + self.load_loss * (np.asarray(frequency) / NOISE_HZ)**2)
        vb = counts.gin * gm * node_a / (node_a * node_b + counts.gab * counts.gba * gm**2)
        return (counts.gd * gm - counts.ge * gm * vb) / node_o

    def transimpedance(self, unit, frequency):
        """Output voltage for 1 A into a, b or o."""
        y, _ = self.matrices(unit, frequency)
        return np.linalg.inv(y)[:, 2, :]


def section_loads(counts, unit):
    """Per-side load on each section output: the next stage's inputs and the route to them."""
    inputs = [c.input_units * unit.cin for c in counts[1:]] + [unit.follower_out_cin]
    return [value + WIRE_CHAIN for value in inputs]


def loaded(sections, unit):
    """The chain of these sections, the last one loaded by the output follower's
    conductance."""
    sections[-1].load_loss = unit.follower_out_loss
    return Chain(sections)


@dataclass
class Chain:
    sections: list

    def input_load(self, unit):
        return self.sections[0].counts.input_units * unit.cin + WIRE_CHAIN

    def stages(self, unit, frequency):
        """Input follower, each section, output follower."""
        return ([unit.follower_in(self.input_load(unit), frequency)]
                + [section.response(unit, frequency) for section in self.sections]
                + [unit.follower_out(frequency)])

    def response(self, unit, frequency):
        return np.prod(self.stages(unit, frequency), axis=0)

    def delays(self, unit, frequency):
        """Group and phase delay (s); the phase is unwrapped up from 0.25 MHz."""
        frequency = np.asarray(frequency, dtype=float)
        low = np.arange(0.25e6, frequency[0], 0.25e6)
        grid = np.concatenate([low, frequency])
        phase = np.unwrap(np.angle(self.response(unit, grid)))[len(low):]
        step = 1e-5 * frequency
        rise = self.response(unit, frequency + step) - self.response(unit, frequency - step)
        slope = rise / (2 * step) / self.response(unit, frequency)
        return -slope.imag / (2 * np.pi), -phase / (2 * np.pi * frequency)


def build_chain(counts, capacitors, unit):
    """Sections from unit counts and per-side MIM (a, b) in farads, with their loads."""
    return loaded([Section(c, a, b, load) for c, (a, b), load
                   in zip(counts, capacitors, section_loads(counts, unit))], unit)


def ideal_capacitance(counts, fr, q, unit):
    """Per-side total capacitance of a and b that gives fr and Q with lossless units."""
    wr = 2 * np.pi * fr
    cb = q * counts.gq * unit.gm / wr
    ca = counts.gab * counts.gba * unit.gm**2 / (wr**2 * cb)
    return 2 * ca, 2 * cb


def section_for(counts, fr, q, unit, load, wire=WIRE_NODE):
    """A section whose node capacitance, parasitics included, is the ideal one."""
    section = Section(counts, 0.0, 0.0, load, wire)
    capacitance, _ = section.parasitic(unit)
    total_a, total_b = ideal_capacitance(counts, fr, q, unit)
    section.mim_a = total_a - capacitance["a"]
    section.mim_b = total_b - capacitance["b"]
    return section


def chain_for(counts, sections, unit):
    """Sections at the ideal node capacitance, each loaded by the next stage."""
    return loaded([section_for(c, fr, q, unit, load) for c, (fr, q), load
                   in zip(counts, sections, section_loads(counts, unit))], unit)


# noise, distortion and swing

def section_noise(section, unit, frequency=NOISE_HZ):
    """Output noise PSD (V^2/Hz) of a section at one frequency, its CMFB sense included."""
    impedance = np.abs(section.transimpedance(unit, [frequency])[0])**2
    current = dict.fromkeys(NODES, unit.kt4 * unit.cmfb_g)
    for name, (_, target, _) in WIRING.items():
        current[target] += unit.kt4 * unit.noise_factor * getattr(section.counts, name) * unit.gm
    return float(sum(impedance[k] * current[node] for k, node in enumerate(NODES)))


def noise_parts(chain, unit, frequency=NOISE_HZ):
    """Input-referred PSD (V^2/Hz) of the source, the followers and each section."""
    stages = [stage[0] for stage in chain.stages(unit, [frequency])]
    parts = {"source": unit.kt4 * 2 * SOURCE_OHMS, "input_followers": unit.follower_in_noise**2}
    gain = abs(stages[0])
    for k, (section, stage) in enumerate(zip(chain.sections, stages[1:-1]), 1):
        gain *= abs(stage)
        parts[f"section{k}"] = section_noise(section, unit, frequency) / gain**2
    parts["output_followers"] = (unit.follower_out_noise / gain)**2
    return parts


def input_noise(chain, unit, frequency=NOISE_HZ):
    """Input-referred noise density (V/rtHz) at the pins, 2 x 50 ohm source included."""
    return math.sqrt(sum(noise_parts(chain, unit, frequency).values()))


def hd3_estimate(chain, unit, frequency=HD3_HZ, output_vppd=OUTPUT_VPPD):
    """HD3 (dBc) at output_vppd out: every unit's cubic current, carried to the output at 3f."""
    fundamental = [stage[0] for stage in chain.stages(unit, [frequency])]
    third = [stage[0] for stage in chain.stages(unit, [3 * frequency])]
    drive = output_vppd / 2 / abs(np.prod(fundamental))
    cubic = -4 * 10**(unit.hd3_dbc / 20) / (unit.hd3_vppd / 2)**2 * unit.gm

    harmonic = 0j
    level = drive * fundamental[0]
    for k, section in enumerate(chain.sections):
        voltages = dict(zip(NODES, section.nodes(unit, [frequency])[0] * level))
        voltages["in"] = level
        impedance = section.transimpedance(unit, [3 * frequency])[0]
        onward = np.prod(third[k + 2:])
        for name, (source, target, sign) in WIRING.items():
            current = sign * getattr(section.counts, name) * cubic / 4 * voltages[source]**3
            harmonic += impedance[NODES.index(target)] * current * onward
        level = voltages["o"]
    return 20 * math.log10(abs(harmonic) / (output_vppd / 2))


def node_swings(chain, unit, frequency=BAND_HZ):
    """Largest voltage over the chain output of each node that unit inputs read, in the band:
    {(section, node): ratio}, the input of section 1 as (1, 'in')."""
    stages = chain.stages(unit, frequency)
    output = np.abs(np.prod(stages, axis=0))
    level = stages[0]
    swings = {(1, "in"): float(np.max(np.abs(level) / output))}
    for k, (section, stage) in enumerate(zip(chain.sections, stages[1:-1]), 1):
        voltages = np.abs(section.nodes(unit, frequency) * level[:, None])
        for index, node in enumerate(NODES):
            swings[(k, node)] = float(np.max(voltages[:, index] / output))
        level = level * stage
    return swings


def worst_swing(chain, unit, frequency=BAND_HZ):
    """Largest unit input over the output, at any node and frequency in the band."""
    return max(node_swings(chain, unit, frequency).values())


# capacitor arrays

@dataclass
class MimArray:
    """Per-side capacitor: count devices of the unit size and at most one odd device."""
    count: int
    width_um: float
    length_um: float
    odd_width_um: float

    def capacitance(self, mim):
        odd = mim.capacitance(self.odd_width_um, self.length_um) if self.odd_width_um else 0.0
        return self.count * mim.capacitance(self.width_um, self.length_um) + odd

    def describe(self):
        parts = [f"{self.count} x {self.width_um:.2f} x {self.length_um:.2f} um"] if self.count else []
        if self.odd_width_um:
            parts.append(f"1 x {self.odd_width_um:.2f} x {self.length_um:.2f} um")
        return " + ".join(parts)


def least_mim(mim):
    return mim.capacitance(MIM_LEAST_UM, MIM_UNIT_UM)


def mim_array(capacitance, mim, size=MIM_UNIT_UM):
    """Unit devices plus one odd device of the same length, on a 0.01 um grid."""
    unit = mim.capacitance(size, size)
    count = int(capacitance // unit)
    remainder = capacitance - count * unit
    if remainder < 0.002 * unit:
        return MimArray(count, size, size, 0.0)
    if remainder < mim.capacitance(MIM_LEAST_UM, size) and count:
        count -= 1
        remainder += unit
    width = remainder / (mim.area_f_per_um2 * (size + mim.edge_um)) - mim.edge_um
    return MimArray(count, size, size, max(MIM_LEAST_UM, round(width, 2)))


# screening of unit sets, one section at a time

GROUPS = tuple(WIRING)


@functools.lru_cache(maxsize=4)
def unit_sets(most):
    """Unit counts (rows in WIRING order) with M = Gin/Gq from 1 to 3, K = Gd/GL from 0.75
    to 1.5, and Ge Gin/(2 Gd Gq) from 1 to 2, at most `most` units in all."""
    rows = []
    for gq in range(1, 7):
        for gin in range(gq, 3 * gq + 1):
            for gd, gl in itertools.product(range(1, 11), range(1, 11)):
                if not 0.75 <= gd / gl <= 1.5:
                    continue
                lowest = -(-2 * gd * gq // gin)
                for ge in range(lowest, 4 * gd * gq // gin + 1):
                    for gab, gba in itertools.product(range(1, 11), range(1, 11)):
                        if gab + gba + gq + gin + gd + ge + gl <= most:
                            rows.append((gab, gba, gq, gin, gd, ge, gl))
    return np.array(rows, dtype=int)


# points where each unit set is fitted to its section's share of the delay
SHARE_HZ = np.arange(20e6, 40e6 + 1, 2.5e6)


class Sets:
    """Unit sets of one section as arrays, with their parasitics and the node equations."""

    def __init__(self, counts, unit, load, load_loss=0.0):
        self.counts = counts
        self.unit = unit
        self.load_loss = load_loss
        gab, gba, gq, gin, gd, ge, gl = counts.T.astype(float)
        self.columns = dict(zip(GROUPS, (gab, gba, gq, gin, gd, ge, gl)))
        base = unit.cmfb_c + WIRE_NODE
        self.parasitic_a = gab * unit.cin + gba * unit.cout + base
        self.parasitic_b = (gba + gq + ge) * unit.cin + (gab + gq + gin) * unit.cout + base
        self.parasitic_o = gl * unit.cin + (gd + ge + gl) * unit.cout + base + load
        self.loss_a = gba * unit.gout + unit.cmfb_g
        self.loss_b = (gab + gq + gin) * unit.gout + unit.cmfb_g
        self.loss_o = (gd + ge + gl) * unit.gout + unit.cmfb_g

    def solve(self, total_a, total_b, frequency):
        """Node admittances, determinant and the voltages of a, b, o for 1 V in."""
        c, g = self.columns, self.unit.gm
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[None, :]
        node_a = s * total_a[:, None] / 2 + self.loss_a[:, None]
        node_b = s * total_b[:, None] / 2 + (self.loss_b + c["gq"] * g)[:, None]
        node_o = (s * self.parasitic_o[:, None] / 2 + (self.loss_o + c["gl"] * g)[:, None]
                  + self.load_loss * (s.imag / (2 * np.pi * NOISE_HZ))**2)
        determinant = node_a * node_b + (c["gab"] * c["gba"] * g**2)[:, None]
        numerator = c["gd"][:, None] * determinant - (c["ge"] * c["gin"] * g)[:, None] * node_a
        vb = node_a * (c["gin"] * g)[:, None] / determinant
        va = -(c["gba"] * g)[:, None] * vb / node_a
        vo = g * numerator / (determinant * node_o)
        return node_a, node_o, determinant, numerator, va, vb, vo

    def phase(self, total_a, total_b, frequency):
        """Phase of vo/vin, continuous below the section's own resonance: each factor keeps
        its angle within +-90 deg there."""
        c, g = self.columns, self.unit.gm
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[None, :]
        node_a = s * (total_a / 2)[:, None] + self.loss_a[:, None]
        node_b = s * (total_b / 2)[:, None] + (self.loss_b + c["gq"] * g)[:, None]
        node_o = (s * (self.parasitic_o / 2)[:, None] + (self.loss_o + c["gl"] * g)[:, None]
                  + self.load_loss * (s.imag / (2 * np.pi * NOISE_HZ))**2)
        determinant = node_a * node_b + (c["gab"] * c["gba"] * g**2)[:, None]
        numerator = c["gd"][:, None] * determinant - (c["ge"] * c["gin"] * g)[:, None] * node_a
        return np.angle(numerator) - np.angle(determinant) - np.angle(node_o)

    def delays(self, x, frequency):
        """Group and phase delay for log total capacitances x = (n, 2)."""
        total_a, total_b = np.exp(x[:, 0]), np.exp(x[:, 1])
        step = 1e-4 * frequency
        rise = (self.phase(total_a, total_b, frequency + step)
                - self.phase(total_a, total_b, frequency - step))
        omega = 2 * np.pi * frequency
        return (-rise / (4 * np.pi * step),
                -self.phase(total_a, total_b, frequency) / omega)


def fit_sets(sets, fr, q, iterations=8):
    """Total capacitance of a and b for each set, at least its parasitics and the least MIM
    device, so that its group and phase delay follow the ideal section (fr, Q) from 20 to
    40 MHz; projected Gauss-Newton, one 2 x 2 step per set. Returns the totals and each
    set's largest error against the target delay."""
    frequency = SHARE_HZ
    want_gd = ideal_group_delay(frequency, [(fr, q)])
    want_pd = -ideal_phase(frequency, [(fr, q)]) / (2 * np.pi * frequency)

    def residual(x):
        gd, pd = sets.delays(x, frequency)
        return np.concatenate([gd - want_gd, pd - want_pd], axis=1) / TARGET

    least = least_mim(sets.unit.mim)
    lower = np.log(np.stack([sets.parasitic_a + least, sets.parasitic_b + least], axis=1))
    x = np.maximum(np.log(np.stack(ideal_capacitance_arrays(sets, fr, q), axis=1)), lower)
    for _ in range(iterations):
        base = residual(x)
        jacobian = np.stack([(residual(x + step) - base) / 1e-6
                             for step in (np.array([1e-6, 0.0]), np.array([0.0, 1e-6]))],
                            axis=2)
        normal = np.einsum("nfi,nfj->nij", jacobian, jacobian) + 1e-12 * np.eye(2)
        gradient = np.einsum("nfi,nf->ni", jacobian, base)
        step = np.clip(np.linalg.solve(normal, gradient[..., None])[..., 0], -0.3, 0.3)
        x = np.maximum(x - step, lower)
    error = np.max(np.abs(residual(x)), axis=1)
    return np.exp(x[:, 0]), np.exp(x[:, 1]), np.nan_to_num(error, nan=np.inf)


def ideal_capacitance_arrays(sets, fr, q):
    c, g = sets.columns, sets.unit.gm
    wr = 2 * np.pi * fr
    return 2 * c["gab"] * c["gba"] * g / (wr * q * c["gq"]), 2 * q * c["gq"] * g / wr


@dataclass
class Front:
    """Unit sets of one section, each with its node capacitance fitted to the section's share
    of the delay and room for MIM on a and b, and their figures: gain (band and 25 MHz),
    largest node over the section input in the band, input-referred noise PSD at 25 MHz,
    and the MIM shares."""
    counts: np.ndarray
    total_a: np.ndarray
    total_b: np.ndarray
    gain: np.ndarray
    peak: np.ndarray
    noise: np.ndarray
    share_a: np.ndarray
    share_b: np.ndarray

    @property
    def units(self):
        return self.counts.sum(axis=1)

    def take(self, keep):
        return Front(*(getattr(self, name)[keep] for name in self.__dataclass_fields__))


# Gain window of the screen at tt. With this unit ff_hot sits about 3 dB below tt, so the
# screen lets tt run high and the ranking centres the corners.
SCREEN_GAIN_DB = (-GAIN_WINDOW_DB, 2 * GAIN_WINDOW_DB)

# the screen hands on the best few sets of each bin of tt gain at 25 MHz
GAIN_BIN_DB = 0.5
GAIN_BINS = 6

# largest error of a set's fit to its section's delay, against the target delay
SHARE_ERROR = 0.05

# The screen refuses a set whose fitted nodes a or b hold less MIM than this. It sits a
# little above two thirds because the capacitor fit of the whole chain moves each node by a
# few percent, and the final sizing is judged against MIM_SHARE itself.
SCREEN_SHARE = 0.68


def screen(fr, q, unit, load, most, load_loss=0.0, rule=True):
    """Figures of every unit set for one section, vectorised over the sets. With rule, sets
    under SCREEN_SHARE MIM on node a or b are dropped here, before the fronts keep only the
    quietest sets, so that the quietest sets cannot crowd out the ones that keep the rule."""
    sets = Sets(unit_sets(most), unit, load, load_loss)
    total_a, total_b, error = fit_sets(sets, fr, q)
    keep = error <= SHARE_ERROR
    sets = Sets(sets.counts[keep], unit, load, load_loss)
    total_a, total_b = total_a[keep], total_b[keep]

    c, g = sets.columns, unit.gm
    node_a, node_o, determinant, _, va, vb, vo = sets.solve(
        total_a, total_b, np.append(BAND_HZ, NOISE_HZ))

    # output for 1 A into each node, and the noise current there
    to_o = 1 / node_o[:, -1]
    to_b = -(c["ge"] * g) * node_a[:, -1] / (determinant[:, -1] * node_o[:, -1])
    to_a = -(c["ge"] * c["gab"] * g**2) / (determinant[:, -1] * node_o[:, -1])
    kf = unit.kt4 * unit.noise_factor * g
    sense = unit.kt4 * unit.cmfb_g
    psd = (np.abs(to_a)**2 * (c["gba"] * kf + sense)
           + np.abs(to_b)**2 * ((c["gab"] + c["gq"] + c["gin"]) * kf + sense)
           + np.abs(to_o)**2 * ((c["gd"] + c["ge"] + c["gl"]) * kf + sense))
    gain = np.abs(vo)
    peak = np.maximum(np.maximum(np.abs(va), np.abs(vb)), np.maximum(gain, 1.0))
    front = Front(sets.counts, total_a, total_b, gain, peak, psd / gain[:, -1]**2,
                  1 - sets.parasitic_a / total_a, 1 - sets.parasitic_b / total_b)
    if rule:
        front = front.take(np.nonzero((front.share_a >= SCREEN_SHARE)
                                      & (front.share_b >= SCREEN_SHARE))[0])
    return front


def pareto(front):
    """Keep, for each K and unit count, the lowest-noise set under each of a few limits of
    swing over its own output."""
    own = np.max(front.peak[:, :-1] / front.gain[:, :-1], axis=1)
    k = front.counts[:, 4] / front.counts[:, 6]
    picked = set()
    for key in set(zip(k, front.units)):
        members = np.nonzero((k == key[0]) & (front.units == key[1]))[0]
        for limit in (1.2, 1.4, SWING_LIMIT, np.inf):
            under = members[own[members] <= limit]
            if len(under):
                picked.add(int(under[np.argmin(front.noise[under])]))
    return front.take(np.array(sorted(picked), dtype=int))


def combine(fronts, unit, budget, limit, strict=True):
    """Best sets of three sections within `budget` units, lowest tt input noise first, as
    (noise in nV/rtHz, units, [(counts, (Ca, Cb)) per section]). Each section comes from
    the front screened with the next section's own input units as its load. Swing, 25 MHz
    gain and band ripple are screened on each section's fitted node capacitance."""
    frequency = np.append(BAND_HZ, NOISE_HZ)
    out = np.abs(unit.follower_out(frequency))
    fixed = unit.kt4 * 2 * SOURCE_OHMS + unit.follower_in_noise**2
    third = fronts[2][None]
    inputs3 = third.counts[:, 3] + third.counts[:, 4]

    found = []
    for load3 in np.unique(inputs3):
        last = third.take(inputs3 == load3)
        if load3 not in fronts[1]:
            continue
        second_all = fronts[1][load3]
        inputs2 = second_all.counts[:, 3] + second_all.counts[:, 4]
        for load2 in np.unique(inputs2):
            if load2 not in fronts[0]:
                continue
            first, second = fronts[0][load2], second_all.take(inputs2 == load2)
            found += combine_three(first, second, last, unit, budget, limit, frequency, out,
                                   fixed, strict)
    best = {}
    for item in sorted(found, key=lambda item: item[:2]):
        key = math.floor(item[3] / GAIN_BIN_DB)
        best.setdefault(key, []).append(item)
    centre = sum(SCREEN_GAIN_DB) / 2 / GAIN_BIN_DB
    keys = sorted(best, key=lambda key: abs(key + 0.5 - centre))[:GAIN_BINS]
    return [item[:3] for key in sorted(keys) for item in best[key][:limit]]


def combine_three(first, second, third, unit, budget, limit, frequency, out, fixed, strict):
    gain2 = second.gain[:, None, :]
    tail3 = third.gain * out
    tail23 = gain2 * tail3[None, :, :]
    swing3 = np.max(third.peak[:, :-1] / tail3[:, :-1], axis=1)[None, :]
    swing2 = np.max(second.peak[:, None, :-1] / tail23[:, :, :-1], axis=2)
    units23 = second.units[:, None] + third.units[None, :]

    found = []
    for index in range(len(first.counts)):
        if first.units[index] + units23.min() > budget:
            continue
        load = first.counts[index, 3] + first.counts[index, 4]
        into = np.abs(unit.follower_in(load * unit.cin + WIRE_CHAIN, frequency))
        through = into * first.gain[index] * tail23
        swing1 = np.max(first.peak[index, :-1] / (first.gain[index, :-1] * tail23[:, :, :-1]),
                        axis=2)
        level = 20 * np.log10(through)
        keep = first.units[index] + units23 <= budget
        if strict:
            keep &= (level[:, :, -1] >= SCREEN_GAIN_DB[0]) & (level[:, :, -1] <= SCREEN_GAIN_DB[1])
            keep &= np.ptp(level[:, :, :-1], axis=2) <= RIPPLE_DB
            keep &= np.maximum(swing1, np.maximum(swing2, swing3)) <= SWING_LIMIT
        if not keep.any():
            continue
        g1 = into[-1] * first.gain[index, -1]
        psd = (fixed + first.noise[index] / into[-1]**2 + second.noise[:, None] / g1**2
               + third.noise[None, :] / (g1 * gain2[:, :, -1])**2
               + (unit.follower_out_noise / through[:, :, -1])**2 * out[-1]**2)
        rows, columns = np.nonzero(keep)
        noise = np.sqrt(psd[rows, columns]) * 1e9
        bins = np.floor(level[rows, columns, -1] / GAIN_BIN_DB)
        chosen = [k for b in np.unique(bins) for k in np.nonzero(bins == b)[0][
            np.argsort(noise[bins == b])[:limit]]]
        for k in chosen:
            picks = (first, index), (second, rows[k]), (third, columns[k])
            found.append((float(noise[k]), int(first.units[index] + units23[rows[k], columns[k]]),
                          [(Counts(*(int(v) for v in front.counts[row])),
                            (float(front.total_a[row]), float(front.total_b[row])))
                           for front, row in picks], float(level[rows[k], columns[k], -1])))
    return found


# capacitor fit and evaluation

def chain_errors(chain, unit, frequency):
    gd, pd = chain.delays(unit, frequency)
    return gd / TARGET - 1, pd / TARGET - 1


def fit_capacitors(chain, unit):
    """Refit the node capacitance so the lossy chain, followers included, holds 25 ns, with
    at least the least MIM device on every node: least squares first, then minimax."""
    totals, lowest = [], []
    least = least_mim(unit.mim)
    for section in chain.sections:
        capacitance, _ = section.totals(unit)
        parasitic, _ = section.parasitic(unit)
        totals += [capacitance["a"], capacitance["b"]]
        lowest += [parasitic["a"] + least, parasitic["b"] + least]
    totals, lowest = np.array(totals), np.array(lowest)
    lower = np.log(lowest / totals)
    upper = np.maximum(lower, 0) + 0.7

    def apply(x):
        values = totals * np.exp(x)
        for k, section in enumerate(chain.sections):
            parasitic, _ = section.parasitic(unit)
            section.mim_a = values[2 * k] - parasitic["a"]
            section.mim_b = values[2 * k + 1] - parasitic["b"]

    def errors(x):
        apply(x)
        return np.concatenate(chain_errors(chain, unit, refit_hz))

    start = np.clip(np.zeros(len(totals)), lower + 1e-9, upper - 1e-9)
    start = optimize.least_squares(errors, start, bounds=(lower, upper), x_scale=0.05).x
    apply(minimax(errors, start, bounds=(np.maximum(lower, start - 0.1), np.minimum(upper, start + 0.1))))
    return chain


def trim(counts, capacitors, unit_file, corner):
    """The code whose band-mean group delay is closest to 25 ns at a corner, as the trim
    search takes it (ties to the lower code), with its unit and chain."""
    base = load_unit(corner, unit_file)
    best = None
    for code in CODES:
        unit = at_code(base, code)
        chain = build_chain(counts, [(a.capacitance(unit.mim), b.capacitance(unit.mim))
                                     for a, b in capacitors], unit)
        gd, _ = chain.delays(unit, BAND_HZ)
        distance = abs(float(np.mean(gd)) - TARGET)
        if best is None or distance < best[0] - 1e-15:
            best = (distance, code, unit, chain)
    return best[1:]


@dataclass
class CornerFigures:
    code: int
    gd_ns: tuple
    pd_error_pct: tuple
    gain_db: tuple
    ripple_db: float
    delay_pct: float
    swing: float
    noise_nv: float
    hd3_dbc: float
    current_ma: float


def corner_figures(counts, capacitors, unit_file, corner):
    code, unit, chain = trim(counts, capacitors, unit_file, corner)
    gd, pd = chain.delays(unit, BAND_HZ)
    gain = 20 * np.log10(np.abs(chain.response(unit, BAND_HZ)))
    pd_error = (pd - gd) / gd * 100
    return CornerFigures(
        code=code, gd_ns=(float(gd.min() * 1e9), float(gd.max() * 1e9)),
        pd_error_pct=(float(pd_error.min()), float(pd_error.max())),
        gain_db=(float(gain.min()), float(gain.max())), ripple_db=float(np.ptp(gain)),
        delay_pct=float(np.max(np.abs(gd / TARGET - 1)) * 100),
        swing=worst_swing(chain, unit), noise_nv=input_noise(chain, unit) * 1e9,
        hd3_dbc=hd3_estimate(chain, unit),
        current_ma=sum(c.total for c in counts) * unit.current * 1e3)


@dataclass
class Sizing:
    sections: tuple
    counts: tuple
    capacitors: list
    chain: Chain
    unit: Unit
    gd_error_pct: float = 0.0
    pd_error_pct: float = 0.0
    pd_target_error_pct: float = 0.0
    gain_db: float = 0.0
    gain_min_db: float = 0.0
    gain_max_db: float = 0.0
    ripple_db: float = 0.0
    swing: float = 0.0
    swings: dict = field(default_factory=dict)
    shares: list = field(default_factory=list)
    noise_nv: dict = field(default_factory=dict)
    noise_parts: dict = field(default_factory=dict)
    hd3_dbc: float = 0.0
    units: int = 0
    current_ma: float = 0.0
    power_mw: float = 0.0
    corners: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def evaluate(sizing):
    chain, unit = sizing.chain, sizing.unit
    gd, pd = chain.delays(unit, BAND_HZ)
    gain = 20 * np.log10(np.abs(chain.response(unit, BAND_HZ)))
    sizing.gd_error_pct = float(np.max(np.abs(gd / TARGET - 1))) * 100
    sizing.pd_error_pct = float(np.max(np.abs((pd - gd) / gd))) * 100
    sizing.pd_target_error_pct = float(np.max(np.abs(pd / TARGET - 1))) * 100
    sizing.gain_db = float(20 * np.log10(abs(chain.response(unit, [NOISE_HZ])[0])))
    sizing.gain_min_db, sizing.gain_max_db = float(np.min(gain)), float(np.max(gain))
    sizing.ripple_db = sizing.gain_max_db - sizing.gain_min_db
    sizing.swings = node_swings(chain, unit)
    sizing.swing = max(sizing.swings.values())
    sizing.shares = [section.shares(unit) for section in chain.sections]
    sizing.noise_parts = {name: math.sqrt(value) * 1e9
                          for name, value in noise_parts(chain, unit).items()}
    sizing.hd3_dbc = hd3_estimate(chain, unit)
    sizing.units = sum(c.total for c in sizing.counts)
    sizing.current_ma = sizing.units * unit.current * 1e3
    sizing.power_mw = (sizing.current_ma + OTHER_CURRENT * 1e3) * SUPPLY
    sizing.corners = {corner: corner_figures(sizing.counts, sizing.capacitors, unit.source, corner)
                      for corner in CORNERS}
    sizing.noise_nv = {corner: figures.noise_nv for corner, figures in sizing.corners.items()}
    sizing.misses = misses(sizing)
    return sizing


def misses(sizing):
    """Limits that the sizing misses, most important first."""
    found = []
    for corner, figures in sizing.corners.items():
        if figures.delay_pct > DELAY_PCT:
            found.append(f"delay error {figures.delay_pct:.2f} % at {corner}")
        if max(map(abs, figures.pd_error_pct)) > PD_PCT:
            found.append(f"phase delay {max(map(abs, figures.pd_error_pct)):.2f} % off the "
                         f"group delay at {corner}")
    if sizing.swing > SWING_LIMIT + 1e-9:
        found.append(f"swing {sizing.swing:.2f}")
    for k, (share_a, share_b) in enumerate(sizing.shares, 1):
        for node, share in (("a", share_a), ("b", share_b)):
            if share < MIM_SHARE:
                found.append(f"MIM share {share:.2f} on node {node} of section {k}")
    for corner, figures in sizing.corners.items():
        low, high = figures.gain_db
        if low < -GAIN_WINDOW_DB or high > GAIN_WINDOW_DB:
            found.append(f"gain {low:.2f} to {high:.2f} dB at {corner}")
        if figures.ripple_db + RIPPLE_BIAS_DB > RIPPLE_DB:
            found.append(f"ripple {figures.ripple_db:.2f} dB (chain about "
                         f"{figures.ripple_db + RIPPLE_BIAS_DB:.2f} dB) at {corner}")
        limit = HD3_TT_DBC if corner == "tt" else HD3_CORNER_DBC
        if figures.hd3_dbc > limit:
            found.append(f"HD3 {figures.hd3_dbc:.1f} dBc at {corner}")
    if sizing.current_ma > SECTION_CURRENT_BUDGET * 1e3 + 1e-9:
        found.append(f"section current {sizing.current_ma:.2f} mA")
    worst = max(sizing.noise_nv, key=sizing.noise_nv.get)
    if sizing.noise_nv[worst] > NOISE_TARGET_NV:
        found.append(f"noise {sizing.noise_nv[worst]:.1f} nV/rtHz at {worst}")
    return found


def finish(choice, sections, unit):
    """Fit the capacitors of one choice of unit counts (each with its screened node
    capacitance), lay them out as MIM arrays and evaluate."""
    counts = tuple(c for c, _ in choice)
    chain = loaded([Section(c, a, b, load) for (c, (a, b)), load
                    in zip(choice, section_loads(counts, unit))], unit)
    for section in chain.sections:
        parasitic, _ = section.parasitic(unit)
        section.mim_a -= parasitic["a"]
        section.mim_b -= parasitic["b"]
    chain = fit_capacitors(chain, unit)
    capacitors = [(mim_array(s.mim_a, unit.mim), mim_array(s.mim_b, unit.mim))
                  for s in chain.sections]
    for section, (a, b) in zip(chain.sections, capacitors):
        section.mim_a, section.mim_b = a.capacitance(unit.mim), b.capacitance(unit.mim)
    return evaluate(Sizing(sections, counts, capacitors, chain, unit))


def rank_terms(sizing):
    """How far a sizing misses delay, swing, gain and ripple, HD3 and section current."""
    corners = sizing.corners.values()
    delay = max(max(c.delay_pct - DELAY_PCT for c in corners),
                max(max(map(abs, c.pd_error_pct)) - PD_PCT for c in corners), 0)
    swing = max(max(c.swing for c in corners) - SWING_LIMIT, 0)
    gain = max(max(max(abs(x) for x in c.gain_db) - GAIN_WINDOW_DB, 0)
               + max(c.ripple_db + RIPPLE_BIAS_DB - RIPPLE_DB, 0) for c in corners)
    hd3 = max(max(c.hd3_dbc for c in corners) - HD3_CORNER_DBC, sizing.corners["tt"].hd3_dbc
              - HD3_TT_DBC, 0)
    current = max(sizing.current_ma - SECTION_CURRENT_BUDGET * 1e3, 0)
    return delay, swing, gain, hd3, current


def ranking(sizing):
    """Order of preference: the MIM share of nodes a and b first, because the rule is not
    traded, then in the order the limits were set delay, swing, gain and ripple, HD3 and
    section current, each by how far it misses in coarse steps, then the worst-corner
    noise."""
    delay, swing, gain, hd3, current = rank_terms(sizing)
    share = max(MIM_SHARE - min(min(pair) for pair in sizing.shares), 0)
    return (math.ceil(share / 0.02), round(delay / 0.25), round(swing / 0.05),
            round(max(gain, 0) / 0.25), round(hd3), round(current / 0.5),
            max(sizing.noise_nv.values()))


def second_cut_ranking(sizing):
    """The second cut's order: delay, swing, node-a MIM, gain and ripple, HD3 and section
    current, then noise. It left node b out, so it writes the committed sections again but
    breaks the MIM rule."""
    delay, swing, gain, hd3, current = rank_terms(sizing)
    share = max(max(MIM_SHARE - a for a, _ in sizing.shares), 0)
    return (round(delay / 0.25), round(swing / 0.05), round(share / 0.1),
            round(max(gain, 0) / 0.25), round(hd3), round(current / 0.5),
            max(sizing.noise_nv.values()))


def size(unit=None, sections=None, budgets=(35, 40, 45, 50, 55, 60), most=24, tries=1,
         rank=ranking, rule=True):
    """Fit, screen unit counts for each budget of units, then fit and lay out the capacitors
    of the best few sets of each and keep the first by ranking.

    With the present kd_ota no set meets every limit (ff_hot sits about 3 dB below tt, and
    noise and current miss), so the sizing is the best by ranking and sizing.misses lists
    what it misses."""
    unit = unit or load_unit("tt")
    sections = sections or fit()
    fronts = screen_all(sections, unit, most, rule)
    found = [best for _, best in best_by_budget(fronts, sections, unit, budgets, tries, rank)
             if best is not None]
    if not found:
        raise MeasureError(f"no unit counts within {max(budgets)} units")
    return min(found, key=rank)


def best_by_budget(fronts, sections, unit, budgets, tries, rank=ranking):
    """The first sizing by ranking for each budget. Where no set passes the screen of swing,
    gain and ripple, the lowest-noise sets are taken without it."""
    rows = []
    for budget in budgets:
        choices = (combine(fronts, unit, budget, tries)
                   or combine(fronts, unit, budget, tries, strict=False))
        sizings = [finish(choice, sections, unit) for _, _, choice in choices]
        rows.append((budget, min(sizings, key=rank, default=None)))
    return rows


# input units (Gin + Gd) of a next section that the fronts are screened for
LOADS = range(2, 11)


def screen_all(sections, unit, most, rule=True):
    """Pareto fronts of the three sections: the first two as {next section's input units:
    front}, the last one loaded by the output follower, as {None: front}."""
    fronts = []
    for (fr, q), loads in zip(sections, (LOADS, LOADS, (None,))):
        fronts.append({})
        for units in loads:
            load = (unit.follower_out_cin if units is None else units * unit.cin) + WIRE_CHAIN
            loss = unit.follower_out_loss if units is None else 0.0
            front = pareto(screen(fr, q, unit, load, most, loss, rule))
            if len(front.counts):
                fronts[-1][units] = front
    return fronts


def tradeoff(sections, unit, budgets=(35, 41, 47, 50, 55, 60, 70), most=30, tries=1):
    """Best sizing by ranking for each unit budget, as (budget, sizing)."""
    return best_by_budget(screen_all(sections, unit, most), sections, unit, budgets, tries)


# capacitively fed form

# Each section's output is its node b. A floating MIM Cx = K Cb runs from the section input
# to node b, gqin = K gq units feed the input into node b inverted and gbain = K gba feed it
# into node a, so vb/vin = K (s^2 - wr/Q s + wr^2)/(s^2 + wr/Q s + wr^2).
FED_WIRING = {
    "gab": ("a", "b", +1),
    "gba": ("b", "a", -1),
    "gq": ("b", "b", -1),
    "gqin": ("in", "b", -1),
    "gbain": ("in", "a", +1),
}
FED_GROUPS = tuple(FED_WIRING)

# The kit's cap_mim_m3_1 model carries no bottom-plate capacitance. We estimate it from
# Magic's metal3 figures in the kit's tech file (12.37 aF/um2 to substrate, 40.99 aF/um of
# perimeter) on a plate 0.14 um larger than capm on each side. It sits on the section input.
BOTTOM_AREA_F_PER_UM2 = 12.37e-18
BOTTOM_PERIMETER_F_PER_UM = 40.99e-18
BOTTOM_ENCLOSURE_UM = 0.14

# one MIM size for every device of the fed form, so that Cx is a whole number of devices
FED_MIM_UM = 6.0

# largest gain stage in units, and the power target of the fed sizing at tt
GAIN_UNITS = 8
POWER_TARGET_MW = 9.0


def bottom_plate(width_um, length_um):
    width, length = width_um + 2 * BOTTOM_ENCLOSURE_UM, length_um + 2 * BOTTOM_ENCLOSURE_UM
    return BOTTOM_AREA_F_PER_UM2 * width * length + BOTTOM_PERIMETER_F_PER_UM * 2 * (width + length)


def bottom_share(mim):
    """Bottom-plate capacitance over the MIM capacitance of one fed-form device."""
    return bottom_plate(FED_MIM_UM, FED_MIM_UM) / mim.capacitance(FED_MIM_UM, FED_MIM_UM)


@dataclass(frozen=True)
class FedCounts:
    gab: int
    gba: int
    gq: int
    gqin: int
    gbain: int

    @property
    def total(self):
        return sum(self.__dict__.values())

    @property
    def k(self):
        return self.gqin / self.gq

    @property
    def matched(self):
        """Both input terms carry the same K."""
        return self.gqin * self.gba == self.gbain * self.gq and 0 < self.gqin < self.gq

    @property
    def input_units(self):
        return self.gqin + self.gbain


@dataclass(frozen=True)
class GainCounts:
    gg: int
    gl: int

    @property
    def total(self):
        return self.gg + self.gl

    @property
    def gain(self):
        return self.gg / self.gl


@dataclass
class FedSection:
    """Unit counts and MIM a side: Ca and Cb to vss, Cx floating from the input to node b."""
    counts: FedCounts
    mim_a: float
    mim_b: float
    cx: float
    wire: float = WIRE_NODE


@dataclass
class FedChain:
    """Input follower, fed sections, optional gain stage and output follower, solved as one
    nodal network because each Cx ties a section's node b to the node b before it."""
    sections: list
    gain: GainCounts = None
    wire: float = WIRE_CHAIN
    # per side on the last node, the output follower's input unless a bench says otherwise
    load: float = None

    def node_names(self):
        names = ["f"]
        for k in range(1, len(self.sections) + 1):
            names += [f"a{k}", f"b{k}"]
        if self.gain:
            names.append("g")
        return names

    def groups(self):
        """(group, count, source node, target node, sign) of every unit group."""
        found = []
        source = "f"
        for k, section in enumerate(self.sections, 1):
            nodes = {"a": f"a{k}", "b": f"b{k}", "in": source}
            for name, (start, end, sign) in FED_WIRING.items():
                found.append((f"{name}{k}", getattr(section.counts, name), nodes[start],
                              nodes[end], sign))
            source = f"b{k}"
        if self.gain:
            found.append(("gg", self.gain.gg, source, "g", +1))
            found.append(("gl", self.gain.gl, "g", "g", -1))
        return found

    @property
    def output(self):
        return "g" if self.gain else f"b{len(self.sections)}"

    def parasitic(self, unit):
        """Per-side capacitance to vss, half-circuit loss and floating capacitors, by node;
        the MIM to vss of nodes a and b is left out."""
        names = self.node_names()
        capacitance = {name: unit.cmfb_c + WIRE_NODE for name in names}
        for k, section in enumerate(self.sections, 1):
            capacitance[f"a{k}"] = capacitance[f"b{k}"] = unit.cmfb_c + section.wire
        loss = {name: unit.cmfb_g for name in names}
        capacitance["f"] = unit.follower_in_own + self.wire
        loss["f"] = 0.0
        for k in range(1, len(self.sections)):
            capacitance[f"b{k}"] += self.wire
        load = unit.follower_out_cin if self.load is None else self.load
        capacitance[self.output] += load + (self.wire if self.gain else 0.0)
        for _, count, source, target, _ in self.groups():
            if source in capacitance:
                capacitance[source] += count * unit.cin
            capacitance[target] += count * unit.cout
            loss[target] += count * unit.gout
        floating = []
        source = "f"
        for k, section in enumerate(self.sections, 1):
            capacitance[source] += section.cx * bottom_share(unit.mim)
            floating.append((source, f"b{k}", section.cx))
            source = f"b{k}"
        return capacitance, loss, floating

    def capacitance(self, unit):
        """Whole per-side capacitance of every node, the floating Cx counted on both ends."""
        capacitance, _, floating = self.parasitic(unit)
        for k, section in enumerate(self.sections, 1):
            capacitance[f"a{k}"] += section.mim_a
            capacitance[f"b{k}"] += section.mim_b
        for start, end, value in floating:
            capacitance[start] += value
            capacitance[end] += value
        return capacitance

    def matrices(self, unit, frequency):
        names = self.node_names()
        index = {name: k for k, name in enumerate(names)}
        capacitance, loss, floating = self.parasitic(unit)
        for k, section in enumerate(self.sections, 1):
            capacitance[f"a{k}"] += section.mim_a
            capacitance[f"b{k}"] += section.mim_b
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        y = np.zeros((len(s), len(names), len(names)), dtype=complex)
        for name in names:
            y[:, index[name], index[name]] += s * capacitance[name] / 2 + loss[name]
        out = index[self.output]
        if self.load is None:
            y[:, out, out] += unit.follower_out_loss * (frequency / NOISE_HZ)**2
        for start, end, value in floating:
            i, j = index[start], index[end]
            y[:, i, i] += s * value / 2
            y[:, j, j] += s * value / 2
            y[:, i, j] -= s * value / 2
            y[:, j, i] -= s * value / 2
        for _, count, source, target, sign in self.groups():
            y[:, index[target], index[source]] -= sign * count * unit.gm
        # the input follower as a Thevenin source of its gain behind its output resistance
        conductance = 1 / (2 * unit.follower_in_ohms)
        y[:, 0, 0] += conductance
        drive = np.zeros(len(names))
        drive[0] = unit.follower_in_gain * conductance
        return y, drive, index

    def nodes(self, unit, frequency):
        """Every node voltage for 1 V at the chain input, as (frequency, node)."""
        y, drive, _ = self.matrices(unit, frequency)
        return np.linalg.solve(y, np.broadcast_to(drive, (len(y), len(drive)))[..., None])[..., 0]

    def response(self, unit, frequency):
        index = self.node_names().index(self.output)
        return self.nodes(unit, frequency)[:, index] * unit.follower_out(frequency)

    def delays(self, unit, frequency):
        return Chain.delays(self, unit, frequency)

    def stage_gains(self, unit, frequency):
        """Each section's node b over its input, and the gain stage's output over its input."""
        voltages = self.nodes(unit, frequency)
        names = self.node_names()
        previous = voltages[:, 0]
        gains = []
        for k in range(1, len(self.sections) + 1):
            here = voltages[:, names.index(f"b{k}")]
            gains.append(here / previous)
            previous = here
        if self.gain:
            gains.append(voltages[:, names.index("g")] / previous)
        return gains

    def shares(self, unit):
        """MIM (to vss and floating) over the whole capacitance of each node a and b."""
        whole = self.capacitance(unit)
        found = []
        for k, section in enumerate(self.sections, 1):
            floating_b = section.cx + (self.sections[k].cx if k < len(self.sections) else 0.0)
            found.append((section.mim_a / whole[f"a{k}"],
                          (section.mim_b + floating_b) / whole[f"b{k}"]))
        return found

    def noise_parts(self, unit, frequency=NOISE_HZ):
        """Input-referred PSD (V^2/Hz) of the source, the followers, each section's own nodes
        and the gain stage."""
        y, drive, index = self.matrices(unit, [frequency])
        inverse = np.linalg.inv(y[0])
        out = index[self.output]
        gain = abs((inverse @ drive)[out])
        current = dict.fromkeys(index, 0.0)
        for name in index:
            if name != "f":
                current[name] += unit.kt4 * unit.cmfb_g
        for _, count, _, target, _ in self.groups():
            current[target] += unit.kt4 * unit.noise_factor * count * unit.gm
        parts = {"source": unit.kt4 * 2 * SOURCE_OHMS, "input_followers": unit.follower_in_noise**2}
        for name, value in current.items():
            key = "gain_stage" if name == "g" else f"section{name[1:]}" if name != "f" else None
            if key:
                parts[key] = parts.get(key, 0.0) + abs(inverse[out, index[name]])**2 * value / gain**2
        parts["output_followers"] = (unit.follower_out_noise / gain)**2
        return parts

    def input_noise(self, unit, frequency=NOISE_HZ):
        return math.sqrt(sum(self.noise_parts(unit, frequency).values()))

    def own_noise(self, unit, section, frequency=NOISE_HZ):
        """PSD (V^2/Hz) at node b of one section from its own units and CMFB sense."""
        y, _, index = self.matrices(unit, [frequency])
        inverse = np.linalg.inv(y[0])
        observe = index[f"b{section}"]
        current = {f"a{section}": unit.kt4 * unit.cmfb_g, f"b{section}": unit.kt4 * unit.cmfb_g}
        for _, count, _, target, _ in self.groups():
            if target in current:
                current[target] += unit.kt4 * unit.noise_factor * count * unit.gm
        return float(sum(abs(inverse[observe, index[name]])**2 * value
                         for name, value in current.items()))

    def hd3(self, unit, frequency=HD3_HZ, output_vppd=OUTPUT_VPPD):
        """HD3 (dBc) at output_vppd out from every unit's cubic current."""
        y1, drive, index = self.matrices(unit, [frequency])
        voltages = np.linalg.solve(y1[0], drive)
        level = output_vppd / 2 / abs(voltages[index[self.output]] * unit.follower_out([frequency])[0])
        voltages = voltages * level
        y3, _, _ = self.matrices(unit, [3 * frequency])
        to_output = np.linalg.inv(y3[0])[index[self.output]] * unit.follower_out([3 * frequency])[0]
        cubic = -4 * 10**(unit.hd3_dbc / 20) / (unit.hd3_vppd / 2)**2 * unit.gm
        harmonic = 0j
        for _, count, source, target, sign in self.groups():
            harmonic += to_output[index[target]] * sign * count * cubic / 4 * voltages[index[source]]**3
        return 20 * math.log10(abs(harmonic) / (output_vppd / 2))

    def swings(self, unit, frequency=BAND_HZ):
        """Largest voltage over the chain output, in the band, of every node a unit reads."""
        voltages = np.abs(self.nodes(unit, frequency))
        output = np.abs(self.response(unit, frequency))
        read = {source for _, _, source, _, _ in self.groups()}
        return {name: float(np.max(voltages[:, k] / output))
                for k, name in enumerate(self.node_names()) if name in read}

    @property
    def units(self):
        return sum(s.counts.total for s in self.sections) + (self.gain.total if self.gain else 0)


def ideal_fed_totals(counts, fr, q, unit):
    """Per-side whole capacitance of nodes a and b that gives fr and Q with lossless units."""
    wr = 2 * np.pi * fr
    cb = 2 * q * counts.gq * unit.gm / wr
    ca = 4 * counts.gab * counts.gba * unit.gm**2 / (wr**2 * cb)
    return ca, cb


def fed_chain_for(counts, totals, unit, gain=None):
    """A chain whose nodes a and b hold the given whole capacitance at this unit, Cx being
    K of node b's whole capacitance (floating capacitors on both of its ends included)."""
    chain = FedChain([FedSection(c, 0.0, 0.0, 0.0) for c in counts], gain)
    set_fed_totals(chain, totals, unit)
    return chain


def set_fed_totals(chain, totals, unit):
    for section, (_, cb) in zip(chain.sections, totals):
        section.cx = section.counts.k * cb
    capacitance, _, floating = chain.parasitic(unit)
    for k, (section, (ca, cb)) in enumerate(zip(chain.sections, totals), 1):
        onward = chain.sections[k].cx if k < len(chain.sections) else 0.0
        section.mim_a = ca - capacitance[f"a{k}"]
        section.mim_b = cb - capacitance[f"b{k}"] - section.cx - onward


def fed_totals(chain, unit):
    whole = chain.capacitance(unit)
    return [(whole[f"a{k}"], whole[f"b{k}"]) for k in range(1, len(chain.sections) + 1)]


def fit_fed(chain, unit, only_a=False):
    """Refit the whole capacitance of every node a and b (or of node a alone) so that the
    chain, followers included, holds 25 ns from 20 to 40 MHz."""
    totals = np.array(fed_totals(chain, unit))
    fixed_b = totals[:, 1].copy()

    def apply(x):
        values = totals * np.exp(x.reshape(-1, 2 if not only_a else 1))
        if only_a:
            values = np.stack([values[:, 0], fixed_b], axis=1)
            for k, section in enumerate(chain.sections, 1):
                whole = chain.capacitance(unit)
                section.mim_a += values[k - 1, 0] - whole[f"a{k}"]
        else:
            set_fed_totals(chain, values, unit)

    def errors(x):
        apply(x)
        return np.concatenate(chain_errors(chain, unit, refit_hz))

    size = len(totals) * (1 if only_a else 2)
    best = optimize.least_squares(errors, np.zeros(size), bounds=(-0.7, 0.7), x_scale=0.05).x
    apply(best)
    return chain


def fed_arrays(chain, unit):
    """Lay the fed chain out in devices of one MIM size: Cx in whole devices, rounded, then
    node b's MIM to vss set so that Cx is exactly K of node b, and node a refitted."""
    device = unit.mim.capacitance(FED_MIM_UM, FED_MIM_UM)
    for section in chain.sections:
        section.cx = max(1, round(section.cx / device)) * device
    for _ in range(3):
        whole = chain.capacitance(unit)
        for k, section in enumerate(chain.sections, 1):
            section.mim_b += section.cx / section.counts.k - whole[f"b{k}"]
    fit_fed(chain, unit, only_a=True)
    arrays = []
    for section in chain.sections:
        least = unit.mim.capacitance(MIM_LEAST_UM, FED_MIM_UM)
        a = mim_array(max(section.mim_a, least), unit.mim, FED_MIM_UM)
        b = mim_array(max(section.mim_b, least), unit.mim, FED_MIM_UM)
        x = MimArray(round(section.cx / device), FED_MIM_UM, FED_MIM_UM, 0.0)
        arrays.append((a, b, x))
        section.mim_a, section.mim_b = a.capacitance(unit.mim), b.capacitance(unit.mim)
    return arrays


def fed_candidates(most=12):
    """Unit counts of one fed section: K = n/d with gq = j d, gqin = j n, gba = i d,
    gbain = i n."""
    found = set()
    for d in range(2, 7):
        for n in range(1, d):
            for j, i in itertools.product((1, 2), (1, 2)):
                for gab in range(1, 9):
                    counts = FedCounts(gab, i * d, j * d, j * n, i * n)
                    if counts.total <= most:
                        found.add(counts)
    return sorted(found, key=lambda c: (c.total, -c.k))


def fed_section_screen(counts, fr, q, unit, load):
    """Ideal totals, MIM left for node a and for node b to vss, and input-referred noise
    PSD at 25 MHz of one section alone, with `load` a side on node b from the next stage
    (its input units, its Cx and that Cx's bottom plate)."""
    ca, cb = ideal_fed_totals(counts, fr, q, unit)
    base = unit.cmfb_c + WIRE_NODE
    parasitic_a = counts.gab * unit.cin + (counts.gba + counts.gbain) * unit.cout + base
    parasitic_b = ((counts.gba + counts.gq) * unit.cin + (counts.gab + counts.gq + counts.gqin)
                   * unit.cout + base + load)
    s = 2j * np.pi * NOISE_HZ
    node_a = s * ca / 2 + (counts.gba + counts.gbain) * unit.gout
    node_b = s * cb / 2 + counts.gq * unit.gm
    determinant = node_a * node_b + counts.gab * counts.gba * unit.gm**2
    kf = unit.kt4 * unit.noise_factor * unit.gm
    psd = ((abs(node_a / determinant)**2 * (counts.gab + counts.gq + counts.gqin)
            + abs(counts.gab * unit.gm / determinant)**2 * (counts.gba + counts.gbain)) * kf
           / counts.k**2)
    return ca - parasitic_a, cb * (1 - counts.k) - parasitic_b, ca, cb, psd


@dataclass
class FedRow:
    counts: FedCounts
    ca: float
    cb: float
    psd: float

    @property
    def cx(self):
        return self.counts.k * self.cb


def fed_rows(sections, unit, most, keep):
    """Each section's unit counts with node a at two thirds MIM or more before any load on
    node b, the lowest-noise few for each K and unit count."""
    found = []
    for fr, q in sections:
        rows = {}
        for counts in fed_candidates(most):
            mim_a, _, ca, cb, psd = fed_section_screen(counts, fr, q, unit, 0.0)
            if mim_a < MIM_SHARE * ca or psd <= 0:
                continue
            rows.setdefault((counts.k, counts.total), []).append(FedRow(counts, ca, cb, psd))
        found.append([row for group in rows.values()
                      for row in sorted(group, key=lambda r: r.psd)[:keep]])
    return found


def fed_combinations(sections, unit, most=12, keep=2, rule=True):
    """Combinations of the three sections whose node b keeps room for its MIM to vss and
    two thirds MIM with the next stage's inputs and Cx on it, as (rough input-referred
    PSD, counts, gain stage), lowest first. With rule False neither is asked, which only a
    trial netlist may use."""
    rows = fed_rows(sections, unit, most, keep)
    share = bottom_share(unit.mim)
    gain_load = 2 * unit.cin + WIRE_CHAIN

    def room(row, load, onward):
        _, mim_b, _, cb, _ = fed_section_screen(row.counts, *sections[index_of[id(row)]], unit, load)
        return not rule or (mim_b >= 0 and mim_b + row.cx + onward >= MIM_SHARE * cb)

    index_of = {id(row): k for k, group in enumerate(rows) for row in group}
    found = []
    for third in rows[2]:
        if not room(third, gain_load, 0.0):
            continue
        for second in rows[1]:
            load = third.counts.input_units * unit.cin + WIRE_CHAIN + third.cx * (1 + share)
            if not room(second, load, third.cx):
                continue
            for first in rows[0]:
                load = second.counts.input_units * unit.cin + WIRE_CHAIN + second.cx * (1 + share)
                if not room(first, load, second.cx):
                    continue
                counts = (first.counts, second.counts, third.counts)
                gain = fed_gain_for(counts, unit)
                units = sum(c.total for c in counts) + gain.total
                if rule and (units * unit.current + OTHER_CURRENT) * 1e3 * SUPPLY > POWER_TARGET_MW:
                    continue
                k1, k2 = first.counts.k, second.counts.k
                rough = first.psd + second.psd / k1**2 + third.psd / (k1 * k2)**2
                found.append((rough, counts, gain))
    found.sort(key=lambda row: row[0])
    return found


@dataclass
class FedSizing:
    sections: tuple
    counts: tuple
    gain: GainCounts
    arrays: list
    chain: FedChain
    unit: Unit
    figures: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def fed_trim(sizing, unit_file, corner):
    """Code whose band-mean group delay is closest to 25 ns at a corner, with the chain."""
    base = load_unit(corner, unit_file)
    best = None
    for code in CODES:
        unit = at_code(base, code)
        chain = fed_chain_from_arrays(sizing, unit)
        gd, _ = chain.delays(unit, BAND_HZ)
        distance = abs(float(np.mean(gd)) - TARGET)
        if best is None or distance < best[0] - 1e-15:
            best = (distance, code, unit, chain)
        elif distance > best[0] + 0.5e-9:
            break
    return best[1:]


def fed_chain_from_arrays(sizing, unit):
    return FedChain([FedSection(c, a.capacitance(unit.mim), b.capacitance(unit.mim),
                                x.capacitance(unit.mim))
                     for c, (a, b, x) in zip(sizing.counts, sizing.arrays)], sizing.gain)


def fed_figures(chain, unit):
    gd, pd = chain.delays(unit, BAND_HZ)
    gain = 20 * np.log10(np.abs(chain.response(unit, BAND_HZ)))
    pd_error = (pd - gd) / gd * 100
    return {"code": unit.code, "gd_ns": (float(gd.min() * 1e9), float(gd.max() * 1e9)),
            "delay_pct": float(np.max(np.abs(gd / TARGET - 1)) * 100),
            "pd_error_pct": float(np.max(np.abs(pd_error))),
            "gain_db": (float(gain.min()), float(gain.max())), "ripple_db": float(np.ptp(gain)),
            "swing": max(chain.swings(unit).values()), "noise_nv": chain.input_noise(unit) * 1e9,
            "hd3_dbc": chain.hd3(unit)}


def fed_evaluate(sizing, unit_file):
    chain, unit = sizing.chain, sizing.unit
    sizing.figures = fed_figures(chain, unit)
    sizing.figures["shares"] = chain.shares(unit)
    sizing.figures["k"] = [s.counts.k for s in chain.sections]
    sizing.figures["units"] = chain.units
    sizing.figures["current_ma"] = chain.units * unit.current * 1e3
    sizing.figures["power_mw"] = (sizing.figures["current_ma"] + OTHER_CURRENT * 1e3) * SUPPLY
    sizing.figures["parts"] = {name: math.sqrt(v) * 1e9 for name, v in chain.noise_parts(unit).items()}
    sizing.figures["swings"] = chain.swings(unit)
    sizing.corners = {}
    for corner in CORNERS:
        code, corner_unit, corner_chain = fed_trim(sizing, unit_file, corner)
        sizing.corners[corner] = fed_figures(corner_chain, corner_unit)
    sizing.misses = fed_misses(sizing)
    return sizing


def fed_misses(sizing):
    found = []
    for corner, c in sizing.corners.items():
        if c["delay_pct"] > DELAY_PCT:
            found.append(f"delay error {c['delay_pct']:.2f} % at {corner}")
        if c["pd_error_pct"] > PD_PCT:
            found.append(f"phase delay {c['pd_error_pct']:.2f} % off at {corner}")
        low, high = c["gain_db"]
        if low < -GAIN_WINDOW_DB or high > GAIN_WINDOW_DB:
            found.append(f"gain {low:.2f} to {high:.2f} dB at {corner}")
        if c["ripple_db"] > RIPPLE_DB:
            found.append(f"ripple {c['ripple_db']:.2f} dB at {corner}")
        if c["hd3_dbc"] > (HD3_TT_DBC if corner == "tt" else HD3_CORNER_DBC):
            found.append(f"HD3 {c['hd3_dbc']:.1f} dBc at {corner}")
        if c["swing"] > SWING_LIMIT:
            found.append(f"swing {c['swing']:.2f} at {corner}")
    for k, (a, b) in enumerate(sizing.figures["shares"], 1):
        for node, share in (("a", a), ("b", b)):
            if share < MIM_SHARE - 1e-3:
                found.append(f"MIM share {share:.2f} on node {node} of section {k}")
    if sizing.figures["power_mw"] > POWER_TARGET_MW:
        found.append(f"power {sizing.figures['power_mw']:.2f} mW")
    worst = max(c["noise_nv"] for c in sizing.corners.values())
    if worst > NOISE_TARGET_NV:
        found.append(f"noise {worst:.1f} nV/rtHz")
    return found


def fed_gain_for(counts, unit):
    """The gain stage that makes up the sections' K and the followers' loss, in units of
    at most GAIN_UNITS in all."""
    loss = unit.follower_in_gain * unit.follower_out_gain * np.prod([c.k for c in counts])
    best = None
    for gg in range(1, GAIN_UNITS):
        for gl in range(1, GAIN_UNITS - gg + 1):
            error = abs(math.log(gg / gl * loss))
            if best is None or error < best[0] - 1e-9:
                best = (error, GainCounts(gg, gl))
    return best[1]


def fed_trial(counts, sections, unit, gain=None):
    """A fed chain of these counts whose node capacitance is fitted to 25 ns at the unit,
    with its gain stage."""
    gain = gain or fed_gain_for(counts, unit)
    totals = [ideal_fed_totals(c, fr, q, unit) for c, (fr, q) in zip(counts, sections)]
    chain = fit_fed(fed_chain_for(counts, totals, unit, gain), unit)
    return chain, gain


def fed_size(unit, sections, unit_file, most=12, tries=30, rule=True):
    """Fit the lowest-noise combinations of the screen and keep the quietest one that keeps
    MIM to vss at or above zero and two thirds MIM on every node a and b after the fit;
    None where no combination does. With rule False the quietest fitted combination is
    kept whatever its MIM, and MIM below zero is cut to the least device, for a trial
    netlist only."""
    # each section's node b also holds the next one's Cx, so the order of the sections matters
    found = []
    for order in itertools.permutations(sections):
        found += [(rough, order, counts, gain)
                  for rough, counts, gain in fed_combinations(order, unit, most, rule=rule)]
    found.sort(key=lambda row: row[0])
    best = None
    for _, order, counts, gain in found[:tries]:
        chain, gain = fed_trial(counts, order, unit, gain)
        if rule:
            if any(s.mim_a < 0 or s.mim_b < 0 for s in chain.sections):
                continue
            if min(min(pair) for pair in chain.shares(unit)) < MIM_SHARE:
                continue
        gd, _ = chain_errors(chain, unit, BAND_HZ)
        if float(np.max(np.abs(gd))) * 100 > DELAY_PCT:
            continue
        noise = chain.input_noise(unit)
        if best is None or noise < best[0]:
            best = (noise, order, counts, gain)
    if best is None:
        return None
    _, order, counts, gain = best
    chain, gain = fed_trial(counts, order, unit, gain)
    room = [(s.mim_a, s.mim_b) for s in chain.sections]
    arrays = fed_arrays(chain, unit)
    sizing = fed_evaluate(FedSizing(order, counts, gain, arrays, chain, unit), unit_file)
    for k, (mim_a, mim_b) in enumerate(room, 1):
        for node, value in (("a", mim_a), ("b", mim_b)):
            if value < 0:
                sizing.misses.insert(0, f"node {node} of section {k} holds {-value * 1e15:.0f} fF "
                                        "more than it wants before any MIM to vss")
    return sizing


# report

def band_mean(sections):
    return float(np.mean(ideal_group_delay(BAND_HZ, sections))) * 1e9


def report(sizing, hand, unit_file, trade=()):
    unit = sizing.unit
    hand_gd, hand_pd = worst_error(hand)
    fit_gd, fit_pd = worst_error(sizing.sections)
    wide_gd, wide_pd = worst_error(sizing.sections, FIT_HZ)

    print("Ideal fit, minimax on group and phase delay against 25 ns from 20 to 40 MHz")
    print("section  fr (MHz)   Q        delay at 25 MHz (ns)")
    for k, (fr, q) in enumerate(sizing.sections, 1):
        delay = ideal_group_delay([NOISE_HZ], [(fr, q)])[0] * 1e9
        print(f"{k:<8} {fr / 1e6:<10.3f} {q:<8.4f} {delay:.3f}")
    print(f"Hand-fit start: {', '.join(f'{fr / 1e6:g} MHz Q {q:g}' for fr, q in hand)}")
    print()
    print(f"Sizing with the {unit.corner} unit of {unit_file} at code {unit.code}: "
          f"gm {unit.gm * 1e6:g} uS, {unit.current * 1e6:g} uA, gout {unit.gout / unit.gm * 100:g} %, "
          f"F {unit.noise_factor:g}, cin {unit.cin * 1e15:g} fF, cout {unit.cout * 1e15:g} fF")
    print(f"MIM from the kit's parameters_cap_nom.spice: sw_cap_mim_ca "
          f"{unit.mim.area_f_per_um2 * 1e15:.3f} fF/um2, sw_cap_mim_dw {unit.mim.edge_um:.3f} um")
    print("section  Gab Gba Gq  Gin Gd  Ge  GL  units  K      M      Ca/side (pF)  Cb/side (pF)")
    for k, (counts, (ca, cb)) in enumerate(zip(sizing.counts, sizing.capacitors), 1):
        print(f"{k:<8} {counts.gab:<3} {counts.gba:<3} {counts.gq:<3} {counts.gin:<3} "
              f"{counts.gd:<3} {counts.ge:<3} {counts.gl:<3} {counts.total:<6} {counts.k:<6.3f} "
              f"{counts.m:<6.3f} {ca.capacitance(unit.mim) * 1e12:<13.3f} "
              f"{cb.capacitance(unit.mim) * 1e12:.3f}")
        print(f"         Ca: {ca.describe()}")
        print(f"         Cb: {cb.describe()}")
    print()

    print("Largest unit input over the output, 20 to 30 MHz, and MIM share of the node")
    print("section  node   swing   MIM share")
    for (k, node), swing in sizing.swings.items():
        share = ""
        if node in ("a", "b"):
            share = f"{sizing.shares[k - 1][NODES.index(node)]:.2f}"
        print(f"{k:<8} {node:<6} {swing:<7.2f} {share}")
    print()

    print("Input-referred noise at 25 MHz, tt (nV/rtHz)")
    for name, value in sizing.noise_parts.items():
        print(f"  {name:<18} {value:6.2f}")
    print()

    print("At each corner, with the trim code that the model's search picks")
    print("corner   code  gd (ns)          pd-gd (%)       gain (dB)        ripple  swing  "
          "noise   HD3")
    for corner, c in sizing.corners.items():
        print(f"{corner:<8} {c.code:<5} {c.gd_ns[0]:.2f} to {c.gd_ns[1]:<6.2f} "
              f"{c.pd_error_pct[0]:+.2f} to {c.pd_error_pct[1]:<+6.2f} "
              f"{c.gain_db[0]:+.2f} to {c.gain_db[1]:<+7.2f} {c.ripple_db:<7.2f} {c.swing:<6.2f} "
              f"{c.noise_nv:<7.1f} {c.hd3_dbc:.1f}")
    print()

    if trade:
        print("Best noise against section current (model, each budget sized alone)")
        print("units  current (mA)  power (mW)  noise tt  noise ff_hot  misses")
        for budget, best in trade:
            if best is None:
                print(f"{budget:<6} no set")
                continue
            others = [m for m in best.misses if not m.startswith(("noise", "MIM share"))]
            print(f"{best.units:<6} {best.current_ma:<13.2f} {best.power_mw:<11.2f} "
                  f"{best.noise_nv['tt']:<9.1f} {best.noise_nv['ff_hot']:<13.1f} "
                  f"{'; '.join(others) or 'none'}")
        print()

    for miss in sizing.misses:
        print(f"Misses: {miss}")
    if sizing.misses:
        print()

    figures = [
        ("hand_fit_gd_error_pct", hand_gd * 100, 4), ("hand_fit_pd_error_pct", hand_pd * 100, 4),
        ("hand_fit_band_mean_ns", band_mean(hand), 4),
        ("fit_gd_error_pct", fit_gd * 100, 5), ("fit_pd_error_pct", fit_pd * 100, 5),
        ("fit_wide_gd_error_pct", wide_gd * 100, 5), ("fit_wide_pd_error_pct", wide_pd * 100, 5),
        ("fit_band_mean_ns", band_mean(sizing.sections), 4),
        ("gd_error_pct", sizing.gd_error_pct, 4), ("pd_error_pct", sizing.pd_error_pct, 4),
        ("pd_target_error_pct", sizing.pd_target_error_pct, 4),
        ("gain_db", sizing.gain_db, 3), ("gain_min_db", sizing.gain_min_db, 3),
        ("gain_max_db", sizing.gain_max_db, 3), ("ripple_db", sizing.ripple_db, 3),
        ("swing_ratio", sizing.swing, 3)]
    figures += [(f"mim_share_{k}{node}", share, 3) for k, pair in enumerate(sizing.shares, 1)
                for node, share in zip("ab", pair)]
    figures += [(f"noise_nv_{corner}", value, 2) for corner, value in sizing.noise_nv.items()]
    figures += [(f"code_{corner}", c.code, 0) for corner, c in sizing.corners.items()]
    figures += [("hd3_dbc", sizing.hd3_dbc, 2), ("units", sizing.units, 0),
                ("unit_current_ma", sizing.current_ma, 3), ("power_mw", sizing.power_mw, 3)]
    cli.emit(figures)


def summing_row(sizing):
    corners = sizing.corners.values()
    return {
        "noise_tt": sizing.noise_nv["tt"], "noise_ff_hot": sizing.noise_nv["ff_hot"],
        "units": sizing.units, "power_mw": sizing.power_mw,
        "shares": sizing.shares,
        "gain_db": (min(c.gain_db[0] for c in corners), max(c.gain_db[1] for c in corners)),
        "swing": max(c.swing for c in corners),
        "k": [c.k for c in sizing.counts], "gain_stage": "none",
    }


def fed_row(sizing):
    figures, corners = sizing.figures, sizing.corners.values()
    return {
        "noise_tt": sizing.corners["tt"]["noise_nv"], "noise_ff_hot": sizing.corners["ff_hot"]["noise_nv"],
        "units": figures["units"], "power_mw": figures["power_mw"], "shares": figures["shares"],
        "gain_db": (min(c["gain_db"][0] for c in corners), max(c["gain_db"][1] for c in corners)),
        "swing": max(c["swing"] for c in corners),
        "k": figures["k"], "gain_stage": f"{sizing.gain.gg}/{sizing.gain.gl}",
    }


def report_forms(rows, unit):
    """The form comparison: one line a form, then every node's MIM share."""
    loss = 20 * math.log10(unit.follower_in_gain * unit.follower_out_gain)
    print(f"Form comparison (follower loss {loss:.2f} dB at tt, code {unit.code})")
    print("form                 noise tt  noise ff_hot  units  power (mW)  gain (dB)        "
          "swing  K                    gain stage")
    for name, row in rows:
        if row is None:
            print(f"{name:<20} no sizing keeps MIM at two thirds or more of every node a and b")
            continue
        k = " ".join(f"{value:.3f}" for value in row["k"])
        print(f"{name:<20} {row['noise_tt']:<9.1f} {row['noise_ff_hot']:<13.1f} {row['units']:<6} "
              f"{row['power_mw']:<11.2f} {row['gain_db'][0]:+.2f} to {row['gain_db'][1]:<+7.2f} "
              f"{row['swing']:<6.2f} {k:<20} {row['gain_stage']}")
    print("MIM share of every node a and b")
    for name, row in rows:
        if row is not None:
            shares = "  ".join(f"{k}{node} {share:.2f}" for k, pair in enumerate(row["shares"], 1)
                               for node, share in zip("ab", pair))
            print(f"  {name:<18} {shares}")
    print()


def meets_mim_rule(shares):
    """MIM is at least two thirds of every node a and b."""
    return min(min(pair) for pair in shares) >= MIM_SHARE


def emit_fed(sizing):
    figures = [(f"fed_mim_share_{k}{node}", share, 3)
               for k, pair in enumerate(sizing.figures["shares"], 1)
               for node, share in zip("ab", pair)]
    figures += [(f"fed_k_{k}", value, 3) for k, value in enumerate(sizing.figures["k"], 1)]
    figures += [("fed_gain_stage", sizing.gain.gain, 3), ("fed_units", sizing.figures["units"], 0),
                ("fed_power_mw", sizing.figures["power_mw"], 3)]
    figures += [(f"fed_noise_nv_{corner}", c["noise_nv"], 2) for corner, c in sizing.corners.items()]
    cli.emit(figures)


def report_fed(sizing, title):
    """Counts, capacitors, noise parts and corners of a fed-form sizing."""
    unit = sizing.unit
    print(title)
    print("section  fr (MHz)  Q      Gab Gba Gq  Gqin Gbain  K      Ca a side          "
          "Cb to vss          Cx")
    for k, (counts, (a, b, x)) in enumerate(zip(sizing.counts, sizing.arrays), 1):
        fr, q = sizing.sections[k - 1]
        print(f"{k:<8} {fr / 1e6:<9.2f} {q:<6.3f} {counts.gab:<3} {counts.gba:<3} {counts.gq:<3} {counts.gqin:<4} "
              f"{counts.gbain:<6} {counts.k:<6.3f} {a.describe():<18} {b.describe():<18} "
              f"{x.describe()}")
    print(f"gain stage: {sizing.gain.gg} input units over {sizing.gain.gl} load units")
    print("noise at 25 MHz, tt (nV/rtHz): " + ", ".join(
        f"{name} {value:.1f}" for name, value in sizing.figures["parts"].items()))
    print("corner   code  gd (ns)          pd-gd (%)  gain (dB)        ripple  swing  noise   HD3")
    for corner, c in sizing.corners.items():
        print(f"{corner:<8} {c['code']:<5} {c['gd_ns'][0]:.2f} to {c['gd_ns'][1]:<6.2f} "
              f"{c['pd_error_pct']:<10.2f} {c['gain_db'][0]:+.2f} to {c['gain_db'][1]:<+7.2f} "
              f"{c['ripple_db']:<7.2f} {c['swing']:<6.2f} {c['noise_nv']:<7.1f} {c['hd3_dbc']:.1f}")
    for miss in sizing.misses:
        print(f"Misses: {miss}")
    print()


# calibration against the block bench of the sections

NETLIST_UNIT = re.compile(r"^x(gab|gba|gq|gin|gd|ge|gl)\d+\s.*\bkd_ota\s*$")
NETLIST_MIM = re.compile(r"^xc([ab])([pn])\d+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1"
                         r"\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$")
NETLIST_WIRE = re.compile(r"^cw([abo])([pn])\s+\S+\s+\S+\s+([0-9.]+)f\s*$")


@dataclass
class Drawn:
    """A section as its netlist holds it: unit counts, MIM devices a side, wire loads."""
    counts: Counts
    mim: dict
    wire: float

    def section(self, mim, load):
        capacitance = {node: sum(mim.capacitance(w, l) for w, l in devices)
                       for node, devices in self.mim.items()}
        return Section(self.counts, capacitance["a"], capacitance["b"], load, self.wire)


def read_section(path):
    """Unit counts, MIM arrays and wire loads of a generated section netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    counts = dict.fromkeys(GROUPS, 0)
    devices = {(node, side): [] for node in "ab" for side in "pn"}
    wires = {}
    for line in path.read_text().splitlines():
        if match := NETLIST_UNIT.match(line):
            counts[match[1]] += 1
        elif match := NETLIST_MIM.match(line):
            devices[(match[1], match[2])].append((float(match[3]), float(match[4])))
        elif match := NETLIST_WIRE.match(line):
            wires[(match[1], match[2])] = float(match[3]) * 1e-15
        elif line.startswith(("x", "c")) and not line.startswith("xcmfb_"):
            raise MeasureError(f"{path}: unread device line '{line}'")
    if not all(counts.values()):
        raise MeasureError(f"{path}: a unit group is missing ({counts})")
    for node in "ab":
        if sorted(devices[(node, "p")]) != sorted(devices[(node, "n")]) or not devices[(node, "p")]:
            raise MeasureError(f"{path}: node {node} has no MIM or unequal sides")
    if len(set(wires.values())) != 1 or len(wires) != 6:
        raise MeasureError(f"{path}: wire loads {wires} are not one value on all six nets")
    return Drawn(Counts(**counts), {node: devices[(node, "p")] for node in "ab"},
                 next(iter(wires.values())))


def section_model(index, drawn, unit):
    """Section `index` (1 to 3) of the drawn chain, loaded by its next stage."""
    counts = [item.counts for item in drawn]
    section = drawn[index - 1].section(unit.mim, section_loads(counts, unit)[index - 1])
    if index == len(drawn):
        section.load_loss = unit.follower_out_loss
    return section


def own_noise(values, prefix):
    """Output PSD of the devices under one instance path, from a one-point noise raw file.
    A device's component terms (name.id, name_thermal, ...) are dropped in favour of its
    total, and the devices must add up to the total."""
    names = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}

    def component(name):
        cuts = [k for k, letter in enumerate(name) if letter in "._"]
        return any(name[:k] in names for k in cuts)

    totals = [name for name in names if not component(name)]
    summed = sum(values[name]**2 for name in totals)
    if not math.isclose(summed, values["onoise_spectrum"]**2, rel_tol=0.01):
        raise MeasureError(f"device terms add to {math.sqrt(summed):.4g} V/rtHz where the total "
                           f"is {values['onoise_spectrum']:.4g}")
    own = [name for name in totals if f".{prefix}." in name or name.endswith(f".{prefix}")]
    if not own:
        raise MeasureError(f"no noise term under {prefix}")
    return sum(values[name]**2 for name in own)


def calibrate(corner, code, folder, netlists=None):
    """Model against bench for each section alone: gain at 20, 25 and 30 MHz, group delay,
    input follower lag, node swings and own noise at 25 MHz. The model is given with the
    block figures alone (raw) and with the in-situ corrections (calibrated); gm_scale is
    the gm that would match the bench's band-mean group delay, against the calibrated
    model."""
    from kohdelay.noisebreak import read_raw

    models = {"raw": at_code(load_unit(corner, calibrated=False), code),
              "calibrated": at_code(load_unit(corner), code)}
    netlists = Path(netlists) if netlists else ROOT / "spice"
    drawn = [read_section(netlists / f"kd_allpass{k}.spice") for k in (1, 2, 3)]
    figures = []
    for k in (1, 2, 3):
        data = read_table(Path(folder) / f"section{k}_ac.txt", 12, 11)
        frequency = data[:, 0]
        gain, follower, node_a, node_b = (data[:, 1 + 3 * j] + 1j * data[:, 2 + 3 * j]
                                          for j in range(4))
        points = [int(np.argmin(np.abs(frequency - f))) for f in (20e6, 25e6, 30e6)]
        middle = points[1]

        def group_delay(response):
            return -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency)

        bench_gd = group_delay(gain)
        for point in points:
            figures.append((f"section{k}_bench_gain_db_{frequency[point] / 1e6:.0f}",
                            20 * math.log10(abs(gain[point])), 3))
        figures.append((f"section{k}_bench_gd_ns", bench_gd[middle] * 1e9, 3))
        figures.append((f"section{k}_bench_follower_deg", math.degrees(np.angle(follower[middle])), 2))
        figures += [(f"section{k}_bench_swing_a", float(np.max(np.abs(node_a / gain))), 3),
                    (f"section{k}_bench_swing_b", float(np.max(np.abs(node_b / gain))), 3)]
        values = read_raw(Path(folder) / f"section{k}_noise.raw")
        bench_noise = math.sqrt(own_noise(values, f"xsection{k}")) / abs(gain[middle])
        figures.append((f"section{k}_bench_noise_nv", bench_noise * 1e9, 2))

        for name, unit in models.items():
            section = section_model(k, drawn, unit)
            response = section.response(unit, frequency)
            for point in points:
                figures.append((f"section{k}_{name}_gain_db_{frequency[point] / 1e6:.0f}",
                                20 * math.log10(abs(response[point])), 3))
            figures.append((f"section{k}_{name}_gd_ns", group_delay(response)[middle] * 1e9, 3))
            load = drawn[k - 1].counts.input_units * unit.cin + WIRE_CHAIN
            lag = np.angle(unit.follower_in(load, [frequency[middle]])[0])
            figures.append((f"section{k}_{name}_follower_deg", math.degrees(lag), 2))
            nodes = np.abs(section.nodes(unit, frequency))
            figures += [(f"section{k}_{name}_swing_a", float(np.max(nodes[:, 0] / nodes[:, 2])), 3),
                        (f"section{k}_{name}_swing_b", float(np.max(nodes[:, 1] / nodes[:, 2])), 3)]
            psd = section_noise(section, unit) / abs(section.response(unit, [NOISE_HZ])[0])**2
            figures.append((f"section{k}_{name}_noise_nv", math.sqrt(psd) * 1e9, 2))

        unit = models["calibrated"]
        section = section_model(k, drawn, unit)

        # A broad section's band delay is not monotonic in gm near its own fr, so the scale
        # is the best fit to the bench's delay rather than a root of the mean error.
        def mismatch(scale):
            scaled = Unit(**{**unit.__dict__, "gm": unit.gm * scale, "gout": unit.gout * scale})
            return np.mean((group_delay(section.response(scaled, frequency)) - bench_gd)**2)

        best = optimize.minimize_scalar(mismatch, bounds=(0.5, 2.0), method="bounded",
                                        options={"xatol": 1e-5})
        figures.append((f"section{k}_gm_scale", best.x, 4))
    cli.emit(figures)


# the fed form as its netlists hold it

NETLIST_FED_UNIT = re.compile(r"^x(gab|gba|gq|gqin|gbain)\d+\s.*\bkd_ota\s*$")
NETLIST_FED_MIM = re.compile(r"^xc([abx])([pn])\d+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1"
                             r"\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$")
NETLIST_FED_WIRE = re.compile(r"^cw([abx])([pn])\s+\S+\s+\S+\s+([0-9.]+)f\s*$")
NETLIST_GAIN_UNIT = re.compile(r"^x(gg|gl)\d+\s.*\bkd_ota\s*$")


def read_fed_section(path, mim):
    """A fed section netlist as a FedSection: unit counts, MIM a side on a, b and Cx."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    counts = dict.fromkeys(FED_GROUPS, 0)
    devices = {(node, side): [] for node in "abx" for side in "pn"}
    wires = {}
    for line in path.read_text().splitlines():
        if match := NETLIST_FED_UNIT.match(line):
            counts[match[1]] += 1
        elif match := NETLIST_FED_MIM.match(line):
            devices[(match[1], match[2])].append((float(match[3]), float(match[4])))
        elif match := NETLIST_FED_WIRE.match(line):
            wires[(match[1], match[2])] = float(match[3]) * 1e-15
        elif line.startswith(("x", "c")) and not line.startswith("xcmfb_"):
            raise MeasureError(f"{path}: unread device line '{line}'")
    if not all(counts.values()):
        raise MeasureError(f"{path}: a unit group is missing ({counts})")
    found = FedCounts(**counts)
    if not found.matched:
        raise MeasureError(f"{path}: gqin/gq and gbain/gba differ ({counts})")
    for node in "abx":
        if sorted(devices[(node, "p")]) != sorted(devices[(node, "n")]) or not devices[(node, "p")]:
            raise MeasureError(f"{path}: MIM {node} is missing or unequal between sides")
    node_wires = {value for (node, _), value in wires.items() if node in "ab"}
    if len(node_wires) != 1 or len(wires) != 6:
        raise MeasureError(f"{path}: wire loads {wires} are not one value on a and b and a "
                           "bottom-plate load on each input")
    value = {node: sum(mim.capacitance(w, l) for w, l in devices[(node, "p")]) for node in "abx"}
    return FedSection(found, value["a"], value["b"], value["x"], next(iter(node_wires)))


def read_gain(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    counts = {"gg": 0, "gl": 0}
    for line in path.read_text().splitlines():
        if match := NETLIST_GAIN_UNIT.match(line):
            counts[match[1]] += 1
    if not all(counts.values()):
        raise MeasureError(f"{path}: no gg or no gl units ({counts})")
    return GainCounts(**counts)


def drawn_fed(unit, folder=None):
    """The three fed sections and the gain stage of spice/ (or of folder) at this unit."""
    folder = Path(folder) if folder else ROOT / "spice"
    sections = [read_fed_section(folder / f"kd_allpass{k}.spice", unit.mim) for k in (1, 2, 3)]
    return sections, read_gain(folder / "kd_gain.spice")


def calibrate_fed(corner, code, folder, netlists=None):
    """Model against bench section_alone for each fed section with its next stage: gain at
    20, 25 and 30 MHz, group delay at 25 MHz, node a's largest swing and own noise at 25 MHz
    referred to the section input, for the block figures alone (raw) and with the in-situ
    corrections (calibrated)."""
    from kohdelay.noisebreak import read_raw

    models = {"raw": at_code(load_unit(corner, calibrated=False), code),
              "calibrated": at_code(load_unit(corner), code)}
    figures = []
    for k in (1, 2, 3):
        data = read_table(Path(folder) / f"section{k}_ac.txt", 12, 11)
        frequency = data[:, 0]
        gain, _, node_a, _ = (data[:, 1 + 3 * j] + 1j * data[:, 2 + 3 * j] for j in range(4))
        points = [int(np.argmin(np.abs(frequency - f))) for f in (20e6, 25e6, 30e6)]
        middle = points[1]

        def group_delay(response):
            return -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency)

        for point in points:
            figures.append((f"section{k}_bench_gain_db_{frequency[point] / 1e6:.0f}",
                            20 * math.log10(abs(gain[point])), 3))
        figures.append((f"section{k}_bench_gd_ns", group_delay(gain)[middle] * 1e9, 3))
        figures.append((f"section{k}_bench_swing_a", float(np.max(np.abs(node_a / gain))), 3))
        values = read_raw(Path(folder) / f"section{k}_noise.raw")
        bench_noise = math.sqrt(own_noise(values, f"xsection{k}")) / abs(gain[middle])
        figures.append((f"section{k}_bench_noise_nv", bench_noise * 1e9, 2))

        for name, unit in models.items():
            sections, stage = drawn_fed(unit, netlists)
            if k < 3:
                chain = FedChain(sections[k - 1:k + 1], None, load=0.0)
            else:
                chain = FedChain(sections[2:], stage)
            response = chain.stage_gains(unit, frequency)[0]
            for point in points:
                figures.append((f"section{k}_{name}_gain_db_{frequency[point] / 1e6:.0f}",
                                20 * math.log10(abs(response[point])), 3))
            figures.append((f"section{k}_{name}_gd_ns", group_delay(response)[middle] * 1e9, 3))
            voltages = chain.nodes(unit, frequency)
            swing = np.abs(voltages[:, 1] / voltages[:, 2])
            figures.append((f"section{k}_{name}_swing_a", float(np.max(swing)), 3))
            at = chain.stage_gains(unit, [NOISE_HZ])[0][0]
            noise = math.sqrt(chain.own_noise(unit, 1)) / abs(at)
            figures.append((f"section{k}_{name}_noise_nv", noise * 1e9, 2))
    cli.emit(figures)


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.synth",
                        description="Fit the three allpass sections and size them in kd_ota units.")
    parser.add_argument("--unit", default=str(UNIT_FILE), help="unit figures (TOML)")
    parser.add_argument("--tradeoff", action="store_true",
                        help="also size for a range of current budgets")
    parser.add_argument("--calibrate", metavar="FOLDER",
                        help="compare the model with a run of bench section_alone in FOLDER")
    parser.add_argument("--code", type=int, default=CODE, help="trim code of that run")
    parser.add_argument("--bound", type=float, metavar="RAD_S",
                        help="size on the best fit with wr/Q at most this in every section")
    parser.add_argument("--bounds", action="store_true",
                        help="only list the fits for a few ceilings on wr/Q")
    parser.add_argument("--netlists", help="folder of the section netlists of that run "
                                           "(default spice)")
    args = parser.parse_args(argv)

    if args.calibrate:
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        netlists = Path(args.netlists) if args.netlists else ROOT / "spice"
        first = netlists / "kd_allpass1.spice"
        if not first.is_file():
            raise MeasureError(f"{first}: no such file")
        fed = "xgqin" in first.read_text()
        (calibrate_fed if fed else calibrate)(corner, args.code, resolve(args.calibrate), netlists)
        return

    if args.bounds:
        report_bounds(explore_bounds())
        return

    # A bounded fit trades the fit's share of the delay budget for room on node b, so its
    # error is printed rather than refused.
    sections = fit() if args.bound is None else use_bound(args.bound)
    gd, pd = worst_error(sections)
    if args.bound is None and max(gd, pd) >= 5e-4:
        raise MeasureError(f"fit misses 0.05 % from 20 to 30 MHz: group {gd * 100:.4f} %, "
                           f"phase {pd * 100:.4f} %")
    if args.bound is not None:
        row = bounded_row(sections)
        cli.emit([("fit_bound", args.bound, 0), ("fit_gd_error_pct", row["gd_pct"], 3),
                  ("fit_pd_error_pct", row["pd_pct"], 3),
                  ("fit_gd_wide_error_pct", row["gd_wide_pct"], 3),
                  ("fit_pd_wide_error_pct", row["pd_wide_pct"], 3)]
                 + [(f"fit_section{k}_{name}", value, digits)
                    for k, (fr, q) in enumerate(sections, 1)
                    for name, value, digits in (("mhz", fr / 1e6, 3), ("q", q, 4))])
    unit = at_code(load_unit("tt", args.unit), SIZING_CODE)
    try:
        sizing = size(unit, sections)
    except MeasureError:
        # no set keeps the MIM rule on this fit, so report the best without it as a trial
        sizing = size(unit, sections, rule=False)
    trade = tradeoff(sections, unit) if args.tradeoff else ()

    # the capacitively fed form, under the MIM rule and as a trial without it
    fed = fed_size(unit, sections, args.unit)
    trial = fed or fed_size(unit, sections, args.unit, rule=False)
    summing = meets_mim_rule(sizing.shares)
    rows = [("summing node", summing_row(sizing) if summing else None)]
    if not summing:
        rows.append(("summing, trial", summing_row(sizing)))
    rows.append(("capacitively fed", fed and fed_row(fed)))
    if fed is None and trial is not None:
        rows.append(("fed, trial", fed_row(trial)))
    report_forms(rows, unit)
    if trial is not None:
        report_fed(trial, "Capacitively fed form" + ("" if fed else ", trial without the MIM rule"))
    report(sizing, HAND_FIT, args.unit, trade)
    if trial is not None:
        emit_fed(trial)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
