"""Allpass fit and kd_ota sizing of the three kohdelay sections.

The fit is the bandpass delay synthesis of "Robust and Efficient Design of On-Chip Compact
Delay Units Based on Bridged T-Coil" (H.-T. Lin, A. Weisshaar), section III.B.
"""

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
from kohdelay.wrdata import MeasureError

TARGET = 25e-9
FIT_HZ = np.arange(20e6, 40e6 + 1, 0.25e6)
BAND_HZ = np.arange(20e6, 30e6 + 1, 0.5e6)
NOISE_HZ = 25e6
HD3_HZ = 20e6
OUTPUT_VPPD = 0.2
SWING_LIMIT = 1.7
NOISE_BUDGET_NV = 37.0
SECTION_CURRENT_BUDGET = 3.9e-3

# The measured kd_ota carries too much input capacitance and output conductance for the
# limits above, so the first cut searches a wider gain window and swing, and lets node b
# fall back to parasitics alone where they already exceed the wanted capacitance.
FIRST_CUT = dict(gain_window_db=3.0, swing_limit=4.0, clamp=True, tries=60)
SUPPLY = 1.8
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23

# earlier hand fit, used as the start
HAND_FIT = ((69.7e6, 1.22), (47.2e6, 0.52), (56.1e6, 0.685))

CORNERS = {"tt": (27.0, "nom"), "ss_cold": (-40.0, "high"), "ff_hot": (85.0, "low")}
UNIT_FILE = Path(__file__).with_name("unit.toml")

MIM_UNIT_UM = 10.0
MIM_LEAST_UM = 2.0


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


def minimax(errors, start, reach=0.5):
    """Minimise the largest |error| by SLSQP on the epigraph form, each variable within
    reach of its start."""
    start = np.asarray(start, dtype=float)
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
                               bounds=[(x - reach, x + reach) for x in start] + [(0, None)],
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

    @property
    def kt4(self):
        return 4 * BOLTZMANN * (self.temperature + 273.15)


def load_unit(corner="tt", path=UNIT_FILE):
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
        number = float(table[key])
        if not math.isfinite(number):
            raise MeasureError(f"{path}: [{corner}] {key} is not finite")
        return number

    gm = value("gm_us") * 1e-6
    temperature, cap_corner = CORNERS[corner]
    return Unit(
        corner=corner, temperature=temperature, gm=gm, current=value("current_ua") * 1e-6,
        gout=value("gout_pct") / 100 * gm, noise_factor=value("noise_factor"),
        cin=value("cin_ff") * 1e-15, cout=value("cout_ff") * 1e-15,
        hd3_dbc=value("hd3_dbc"), hd3_vppd=value("hd3_vppd"),
        follower_in_gain=value("follower_in_gain"),
        follower_in_pole=value("follower_in_pole_mhz") * 1e6,
        follower_in_noise=value("follower_in_noise_nv") * 1e-9,
        follower_out_gain=value("follower_out_gain"),
        follower_out_pole=value("follower_out_pole_mhz") * 1e6,
        follower_out_noise=value("follower_out_noise_nv") * 1e-9,
        follower_out_cin=value("follower_out_cin_ff") * 1e-15,
        # one sense resistor a side is 1/(2R) in the half-circuit equations
        cmfb_g=1 / (2 * value("cmfb_sense_kohm") * 1e3), cmfb_c=value("cmfb_cin_ff") * 1e-15,
        mim=read_mim(cap_corner), source=str(path))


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
    next_cin: float

    def parasitic(self, unit):
        """Per-side capacitance and half-circuit loss that the units and CMFB put on a, b, o."""
        capacitance = dict.fromkeys(NODES, unit.cmfb_c)
        loss = dict.fromkeys(NODES, unit.cmfb_g)
        for name, (source, target, _) in WIRING.items():
            count = getattr(self.counts, name)
            if source in NODES:
                capacitance[source] += count * unit.cin
            capacitance[target] += count * unit.cout
            loss[target] += count * unit.gout
        capacitance["o"] += self.next_cin
        return capacitance, loss

    def matrices(self, unit, frequency):
        """Nodal admittance Y (per frequency) and drive vector, for the nodes a, b, o."""
        capacitance, loss = self.parasitic(unit)
        capacitance["a"] += self.mim_a
        capacitance["b"] += self.mim_b
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        y = np.zeros((len(s), 3, 3), dtype=complex)
        drive = np.zeros(3)
        for k, node in enumerate(NODES):
            y[:, k, k] = s * capacitance[node] / 2 + loss[node]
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
        capacitance, loss = self.parasitic(unit)
        capacitance["a"] += self.mim_a
        capacitance["b"] += self.mim_b
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        counts, gm = self.counts, unit.gm
        node_a = s * capacitance["a"] / 2 + loss["a"]
        node_b = s * capacitance["b"] / 2 + loss["b"] + counts.gq * gm
        node_o = s * capacitance["o"] / 2 + loss["o"] + counts.gl * gm
        vb = counts.gin * gm * node_a / (node_a * node_b + counts.gab * counts.gba * gm**2)
        return (counts.gd * gm - counts.ge * gm * vb) / node_o

    def transimpedance(self, unit, frequency):
        """Output voltage for 1 A into a, b or o."""
        y, _ = self.matrices(unit, frequency)
        return np.linalg.inv(y)[:, 2, :]


def follower(gain, pole, frequency):
    return gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole)


@dataclass
class Chain:
    sections: list

    def stages(self, unit, frequency):
        """Input follower, each section, output follower."""
        return ([follower(unit.follower_in_gain, unit.follower_in_pole, frequency)]
                + [section.response(unit, frequency) for section in self.sections]
                + [follower(unit.follower_out_gain, unit.follower_out_pole, frequency)])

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


def ideal_mim(counts, fr, q, unit):
    """Per-side MIM on a and b that gives fr and Q with ideal units."""
    wr = 2 * np.pi * fr
    cb = q * counts.gq * unit.gm / wr
    ca = counts.gab * counts.gba * unit.gm**2 / (wr**2 * cb)
    return 2 * ca, 2 * cb


def section_for(counts, fr, q, unit, next_cin):
    """A section whose node capacitance, parasitics included, is the ideal one."""
    section = Section(counts, 0.0, 0.0, next_cin)
    capacitance, _ = section.parasitic(unit)
    total_a, total_b = ideal_mim(counts, fr, q, unit)
    section.mim_a = total_a - capacitance["a"]
    section.mim_b = total_b - capacitance["b"]
    return section


# unit counts

def candidates():
    """Unit counts that make an allpass with M from 1.5 to 2.5 and K from 1 to 2."""
    found = []
    for gq, gin, gd, gl, gab, gba in itertools.product(
            (1, 2, 3), range(2, 8), range(1, 7), range(1, 7), range(1, 5), range(1, 5)):
        if not 1.5 <= gin / gq <= 2.5 or not 1 <= gd / gl <= 2:
            continue
        ge, remainder = divmod(2 * gd * gq, gin)
        if remainder == 0:
            found.append(Counts(gab, gba, gq, gin, gd, ge, gl))
    return found


@dataclass
class Figures:
    """One candidate section, measured on its own with the unit's losses."""
    counts: Counts
    gain: float
    swing: float
    noise: float


def section_noise(section, unit, frequency=NOISE_HZ):
    """Output noise PSD (V^2/Hz) of a section at one frequency."""
    impedance = np.abs(section.transimpedance(unit, [frequency])[0])**2
    current = dict.fromkeys(NODES, unit.kt4 * unit.cmfb_g)
    for name, (_, target, _) in WIRING.items():
        current[target] += unit.kt4 * unit.noise_factor * getattr(section.counts, name) * unit.gm
    return float(sum(impedance[k] * current[node] for k, node in enumerate(NODES)))


def measure_candidate(counts, fr, q, unit):
    section = section_for(counts, fr, q, unit, counts.input_units * unit.cin)
    if min(section.mim_a, section.mim_b) <= 0:
        return None
    voltages = np.abs(section.nodes(unit, BAND_HZ))
    gain = float(np.abs(section.response(unit, [NOISE_HZ])[0]))
    return Figures(counts, gain, max(1.0, float(np.max(voltages))),
                   section_noise(section, unit) / gain**2)


def pareto(figures):
    """Drop every candidate that another matches or beats on units, noise and swing."""
    kept = []
    for item in sorted(figures, key=lambda f: (f.counts.total, f.noise, f.swing)):
        if not any(other.noise <= item.noise and other.swing <= item.swing for other in kept):
            kept.append(item)
    return kept


def corner_noise_scale(unit, corner):
    """PSD factor of the sections at a corner once the trim has matched gm to the MIM."""
    other = load_unit(corner, unit.source)
    area = MIM_UNIT_UM
    ratio = other.mim.capacitance(area, area) / unit.mim.capacitance(area, area)
    return other.kt4 * other.noise_factor / (unit.kt4 * unit.noise_factor) / ratio


def choose_counts(sections, unit, unit_budget, gain_window_db=0.5, limit=20, swing_limit=SWING_LIMIT):
    """Unit counts of the three sections that keep each unit input within SWING_LIMIT of
    the output and the gain within gain_window_db of 0 dB, best first, as (units,
    worst-corner input noise in nV/rtHz, counts). Sets within unit_budget come first,
    lowest noise first; the rest follow, fewest units first.
    """
    fronts = []
    for fr, q in sections:
        measured = [m for m in (measure_candidate(c, fr, q, unit) for c in candidates()) if m]
        # prune within each K only, so that every gain stays on offer
        fronts.append([item for k in sorted({m.counts.k for m in measured})
                       for item in pareto([m for m in measured if m.counts.k == k])])
    first, second, third = fronts

    def column(front, name):
        return np.array([getattr(item, name) for item in front])

    a_in = abs(follower(unit.follower_in_gain, unit.follower_in_pole, NOISE_HZ))
    a_out = abs(follower(unit.follower_out_gain, unit.follower_out_pole, NOISE_HZ))
    corners = [(corner_noise_scale(unit, corner), load_unit(corner, unit.source))
               for corner in CORNERS]

    # sections two and three on a grid, section one in a loop
    gain2, gain3 = column(second, "gain")[:, None], column(third, "gain")[None, :]
    swing2, swing3 = column(second, "swing")[:, None], column(third, "swing")[None, :]
    noise2, noise3 = column(second, "noise")[:, None], column(third, "noise")[None, :]
    units23 = (np.array([item.counts.total for item in second])[:, None]
               + np.array([item.counts.total for item in third])[None, :])

    best = []
    for index, item in enumerate(first):
        through = a_in * item.gain * gain2 * gain3
        keep = np.abs(20 * np.log10(through * a_out)) <= gain_window_db
        keep &= item.swing / (item.gain * gain2 * gain3 * a_out) <= swing_limit
        keep &= swing2 / (gain2 * gain3 * a_out) <= swing_limit
        keep &= swing3 / (gain3 * a_out) <= swing_limit
        if not keep.any():
            continue
        sections_psd = (item.noise / a_in**2 + noise2 / (a_in * item.gain)**2
                        + noise3 / (a_in * item.gain * gain2)**2)
        worst = 0.0
        for scale, other in corners:
            psd = (other.kt4 * 2 * SOURCE_OHMS + other.follower_in_noise**2
                   + scale * sections_psd + (other.follower_out_noise / through)**2)
            worst = np.maximum(worst, np.sqrt(psd) * 1e9)
        units = item.counts.total + units23
        rows, columns = np.nonzero(keep)
        worst, units = worst[rows, columns], units[rows, columns]
        order = np.lexsort((units, worst, np.maximum(units - unit_budget, 0)))[:limit]
        best += [(int(units[k]), float(worst[k]), (index, rows[k], columns[k])) for k in order]

    best.sort(key=lambda choice: (max(choice[0] - unit_budget, 0), choice[1], choice[0]))
    return [(units, noise, (first[i].counts, second[j].counts, third[k].counts))
            for units, noise, (i, j, k) in best[:limit]]


# capacitors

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


# sizing

def chain_for(counts, sections, unit):
    """Sections at the ideal node capacitance, each loaded by the next one's inputs."""
    loads = [c.input_units * unit.cin for c in counts[1:]] + [unit.follower_out_cin]
    return Chain([section_for(c, fr, q, unit, load)
                  for c, (fr, q), load in zip(counts, sections, loads)])


def chain_errors(chain, unit, frequency):
    gd, pd = chain.delays(unit, frequency)
    return gd / TARGET - 1, pd / TARGET - 1


def fit_capacitors(chain, unit):
    """Refit the node capacitors so the lossy chain, followers included, holds 25 ns."""
    totals = []
    for section in chain.sections:
        capacitance, _ = section.parasitic(unit)
        totals.append((section.mim_a + capacitance["a"], section.mim_b + capacitance["b"]))

    def apply(x):
        for k, section in enumerate(chain.sections):
            capacitance, _ = section.parasitic(unit)
            section.mim_a = totals[k][0] * math.exp(x[2 * k]) - capacitance["a"]
            section.mim_b = totals[k][1] * math.exp(x[2 * k + 1]) - capacitance["b"]

    def errors(x):
        apply(x)
        return np.concatenate(chain_errors(chain, unit, FIT_HZ))

    apply(minimax(errors, np.zeros(2 * len(chain.sections))))
    return chain


def corner_unit(unit, corner):
    """A corner's unit with gm trimmed to track the MIM, as the trim code does."""
    other = load_unit(corner, unit.source)
    size = MIM_UNIT_UM
    ratio = other.mim.capacitance(size, size) / unit.mim.capacitance(size, size)
    gm = unit.gm * ratio
    return Unit(**{**other.__dict__, "gm": gm, "gout": other.gout / other.gm * gm})


def input_noise(chain, unit, frequency=NOISE_HZ):
    """Input-referred noise density (V/rtHz) at the pins, 2 x 50 ohm source included."""
    stages = [stage[0] for stage in chain.stages(unit, [frequency])]
    psd = unit.kt4 * 2 * SOURCE_OHMS + unit.follower_in_noise**2
    gain = abs(stages[0])
    for section, stage in zip(chain.sections, stages[1:-1]):
        gain *= abs(stage)
        psd += section_noise(section, unit, frequency) / gain**2
    psd += (unit.follower_out_noise / gain)**2
    return math.sqrt(psd)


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


def worst_swing(chain, unit, frequency=BAND_HZ):
    """Largest unit input over the output, at any node and frequency in the band."""
    stages = chain.stages(unit, frequency)
    output = np.abs(np.prod(stages, axis=0))
    level = stages[0]
    worst = 0.0
    for section, stage in zip(chain.sections, stages[1:-1]):
        voltages = np.abs(section.nodes(unit, frequency) * level[:, None])
        worst = max(worst, float(np.max(voltages / output[:, None])),
                    float(np.max(np.abs(level) / output)))
        level = level * stage
    return worst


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
    noise_nv: dict = field(default_factory=dict)
    hd3_dbc: float = 0.0
    units: int = 0
    clamped: list = field(default_factory=list)
    current_ma: float = 0.0
    power_mw: float = 0.0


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
    sizing.swing = worst_swing(chain, unit)
    sizing.noise_nv = {}
    for corner in CORNERS:
        other = corner_unit(unit, corner)
        scaled = Chain([Section(s.counts, a.capacitance(other.mim), b.capacitance(other.mim),
                                s.next_cin) for s, (a, b) in zip(chain.sections, sizing.capacitors)])
        sizing.noise_nv[corner] = input_noise(scaled, other) * 1e9
    sizing.hd3_dbc = hd3_estimate(chain, unit)
    sizing.units = sum(c.total for c in sizing.counts)
    sizing.current_ma = sizing.units * unit.current * 1e3
    sizing.power_mw = sizing.current_ma * SUPPLY
    return sizing


def size(unit=None, sections=None, tries=20, gain_window_db=0.5, swing_limit=None, clamp=False):
    """Fit, choose unit counts, refit the capacitors with losses and lay them out as MIM.

    With clamp, a set whose node parasitics already exceed the wanted capacitance keeps
    the least MIM device on that node, and the set with the smallest group-delay error
    is returned with sizing.clamped naming the nodes that missed.
    """
    unit = unit or load_unit("tt")
    sections = sections or fit()
    budget = int(SECTION_CURRENT_BUDGET / unit.current + 1e-9)
    swing_limit = swing_limit or SWING_LIMIT
    least = unit.mim.capacitance(MIM_LEAST_UM, MIM_UNIT_UM)

    best = None
    for _, _, counts in choose_counts(sections, unit, budget, gain_window_db, limit=tries,
                                      swing_limit=swing_limit):
        chain = fit_capacitors(chain_for(counts, sections, unit), unit)
        clamped = [f"{k}{node}" for k, section in enumerate(chain.sections, 1)
                   for node, value in (("a", section.mim_a), ("b", section.mim_b)) if value <= 0]
        if clamped and not clamp:
            continue
        for section in chain.sections:
            section.mim_a, section.mim_b = max(section.mim_a, least), max(section.mim_b, least)
        capacitors = [(mim_array(s.mim_a, unit.mim), mim_array(s.mim_b, unit.mim))
                      for s in chain.sections]
        for section, (a, b) in zip(chain.sections, capacitors):
            section.mim_a, section.mim_b = a.capacitance(unit.mim), b.capacitance(unit.mim)
        sizing = evaluate(Sizing(sections, counts, capacitors, chain, unit))
        sizing.clamped = clamped
        if sizing.swing > swing_limit:
            continue
        if not clamped:
            return sizing
        if best is None or sizing.gd_error_pct < best.gd_error_pct:
            best = sizing
    if best is not None:
        return best
    raise MeasureError("no unit counts keep the swing and gain within their limits")


# report

def band_mean(sections):
    return float(np.mean(ideal_group_delay(BAND_HZ, sections))) * 1e9


def report(sizing, hand, unit_file):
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
    print(f"Sizing with the {unit.corner} unit of {unit_file}: gm {unit.gm * 1e6:g} uS, "
          f"{unit.current * 1e6:g} uA, gout {unit.gout / unit.gm * 100:g} %, F {unit.noise_factor:g}")
    print(f"MIM from the kit's parameters_cap_nom.spice: sw_cap_mim_ca "
          f"{unit.mim.area_f_per_um2 * 1e15:.3f} fF/um2, sw_cap_mim_dw {unit.mim.edge_um:.3f} um, "
          f"giving ca (W + dw) (L + dw)")
    print("section  Gab Gba Gq  Gin Gd  Ge  GL  units  K      M      Ca/side (pF)  Cb/side (pF)")
    for k, (counts, (ca, cb)) in enumerate(zip(sizing.counts, sizing.capacitors), 1):
        print(f"{k:<8} {counts.gab:<3} {counts.gba:<3} {counts.gq:<3} {counts.gin:<3} "
              f"{counts.gd:<3} {counts.ge:<3} {counts.gl:<3} {counts.total:<6} {counts.k:<6.3f} "
              f"{counts.m:<6.3f} {ca.capacitance(unit.mim) * 1e12:<13.3f} "
              f"{cb.capacitance(unit.mim) * 1e12:.3f}")
        print(f"         Ca: {ca.describe()}")
        print(f"         Cb: {cb.describe()}")
    worst = max(sizing.noise_nv, key=sizing.noise_nv.get)
    if sizing.noise_nv[worst] > NOISE_BUDGET_NV:
        print(f"Input noise is over the {NOISE_BUDGET_NV:g} nV/rtHz budget at {worst}.")
    if sizing.current_ma > SECTION_CURRENT_BUDGET * 1e3 + 1e-9:
        print(f"Section units draw more than the {SECTION_CURRENT_BUDGET * 1e3:g} mA budget.")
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
    figures += [(f"noise_nv_{corner}", value, 2) for corner, value in sizing.noise_nv.items()]
    figures += [("hd3_dbc", sizing.hd3_dbc, 2), ("units", sizing.units, 0),
                ("unit_current_ma", sizing.current_ma, 3), ("unit_power_mw", sizing.power_mw, 3)]
    cli.emit(figures)


def main(argv):
    parser = cli.Parser(prog="python3 -m kohdelay.synth",
                        description="Fit the three allpass sections and size them in kd_ota units.")
    parser.add_argument("--unit", default=str(UNIT_FILE), help="unit figures (TOML)")
    args = parser.parse_args(argv)

    sections = fit()
    gd, pd = worst_error(sections)
    if max(gd, pd) >= 5e-4:
        raise MeasureError(f"fit misses 0.05 % from 20 to 30 MHz: group {gd * 100:.4f} %, "
                           f"phase {pd * 100:.4f} %")
    sizing = size(load_unit("tt", args.unit), sections, **FIRST_CUT)
    report(sizing, HAND_FIT, args.unit)


if __name__ == "__main__":
    raise SystemExit(cli.run(main))
