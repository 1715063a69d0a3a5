# =====================================================================
#  model.py -- hold-phase model of the stage and its bench
# =====================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.linalg import eig

from sahra.noise import BOLTZMANN, ZERO_C, summing_ktc
from sahra.settling import GUARD, WINDOW, RecordError, crossings, read_wrdata, window_mean

VREF       = 0.5
FREQUENCY  = 1e6
READ_AT    = (15e-9, 25e-9, 40e-9)
TRACK_AT   = (15e-9, 25e-9)
FLOOR_MV   = 3.0
HOLD_TIME  = 150e-9
FINAL_AT   = HOLD_TIME - 4e-9
DENSE_UNTIL = 60e-9
DENSE_STEP  = 0.25e-9
MIN_HOLD   = 100e-9
SHORT_S    = 0.1
SLOWEST    = 1e4

# Half-circuit nodes of the hold: Cs bottom plate, summing node, Cf bottom
# plate, rf middle, feedback-switch node, output, next-stage bottom and top
# plates, OTA folding node.
NODES = ("a", "s", "b", "r", "f", "o", "n", "t", "k")
INDEX = {name: number for number, name in enumerate(NODES)}


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Hold:
    name: str
    vin:  float
    code: int

    @property
    def residue(self):
        return 2 * self.vin - self.code * VREF


# judged holds of the settle bench, in its order
HOLDS = (Hold("dpos",       0.5,    1), Hold("dneg",      -0.5,   -1),
         Hold("zpos",       0.1,    0), Hold("zneg",      -0.1,    0),
         Hold("dpos_edge",  0.135,  1), Hold("dneg_edge", -0.135, -1),
         Hold("zpos_edge",  0.115,  0), Hold("zneg_edge", -0.115,  0))
CODE_NAMES = {1: "p", 0: "z", -1: "n"}


# ---------------------------------------------------------------------
#  Hold network
# ---------------------------------------------------------------------
# The network is nodal: G v + C dv/dt = injected currents, per side of the
# differential half circuit. The OTA's input pair is the one nonlinear
# element: it drives the folding node with gk_s * shape(v_s), whose slope
# at zero is 1 and whose limit sets the slew current.

@dataclass
class Network:
    conductance: np.ndarray
    capacitance: np.ndarray
    shape_in:    np.ndarray = field(default_factory=lambda: np.array([-1.0, 1.0]))
    shape_out:   np.ndarray = field(default_factory=lambda: np.array([-1.0, 1.0]))
    nodes:       tuple = NODES
    channels:    list = field(default_factory=list)

    def index(self, name):
        return self.nodes.index(name)

    def copy(self):
        return Network(self.conductance.copy(), self.capacitance.copy(),
                       self.shape_in.copy(), self.shape_out.copy(), tuple(self.nodes),
                       list(self.channels))


def empty_network(nodes=NODES):
    size = len(nodes)
    return Network(np.zeros((size, size)), np.zeros((size, size)), nodes=tuple(nodes))


def stamp(matrix, network, first, second, value):
    i = network.index(first)
    matrix[i, i] += value
    if second is not None:
        j = network.index(second)
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value


def stamp_transconductance(network, into, control, value):
    network.conductance[network.index(into), network.index(control)] += value


def branch_conductance(network, first, second=None):
    row = network.conductance[network.index(first)]
    if second is None:
        return float(np.sum(row))
    return float(-row[network.index(second)])


def flip_around(gm, gds, cs, cf, c_sum, c_out, ron_s, r_feedback, c_load=0.0,
                r_load=0.0, c_plate=1e-15, fold_pole=1e11):
    """Flip-around hold with named elements (one side of the half circuit)."""
    network = empty_network()
    g, c = network.conductance, network.capacitance

    stamp(c, network, "a", "s", cs)
    stamp(c, network, "b", "s", cf)
    stamp(c, network, "s", None, c_sum)
    stamp(c, network, "o", None, c_out)
    for node in ("a", "b", "r", "f", "n", "t"):
        stamp(c, network, node, None, c_plate)

    stamp(g, network, "a", None, 1 / ron_s)
    stamp(g, network, "b", "r", 2 / r_feedback)
    stamp(g, network, "r", "f", 2 / r_feedback)
    stamp(g, network, "f", "o", SHORT_S)
    stamp(g, network, "o", None, gds)

    # next stage, or a plain capacitor on the output
    if c_load:
        if r_load:
            stamp(g, network, "o", "n", 1 / r_load)
        else:
            stamp(g, network, "o", "n", SHORT_S)
        stamp(c, network, "n", "t", c_load)
        stamp(g, network, "t", None, SHORT_S)
    else:
        stamp(g, network, "n", None, SHORT_S)
        stamp(g, network, "t", None, SHORT_S)

    # folding node: unity current gain to the output, with its pole
    g_fold = 1e-3
    stamp(g, network, "k", None, g_fold)
    stamp(c, network, "k", None, g_fold / fold_pole)
    stamp_transconductance(network, "k", "s", gm)
    stamp_transconductance(network, "o", "k", -g_fold)
    return network


def set_slew(network, slew_current, gm):
    """Input pair shape: tanh, so the output current limits at slew_current."""
    limit = slew_current / gm
    network.shape_in = np.linspace(-8 * limit, 8 * limit, 801)
    network.shape_out = limit * np.tanh(network.shape_in / limit)


def merge(network, keep, drop):
    """Short two nodes (rf shorted) and drop the second."""
    i, j = network.index(keep), network.index(drop)
    merged = []
    for matrix in (network.conductance, network.capacitance):
        matrix = matrix.copy()
        matrix[i, :] += matrix[j, :]
        matrix[:, i] += matrix[:, j]
        merged.append(np.delete(np.delete(matrix, j, 0), j, 1))
    nodes = tuple(node for node in network.nodes if node != drop)
    channels = []
    for channel in network.channels:
        ends = [keep if end == drop else end for end in (channel.first, channel.second)]
        if ends[0] != ends[1]:
            channels.append(Channel(ends[0], ends[1], channel.levels, channel.relative,
                                    channel.reference))
    return Network(merged[0], merged[1], network.shape_in.copy(),
                   network.shape_out.copy(), nodes, channels)


# ---------------------------------------------------------------------
#  Switch channels along the path
# ---------------------------------------------------------------------
# A switch's small-signal conductance g(u), read with its channel at level
# u, gives its large-signal current as the integral of g over the channel
# from one terminal level to the other. The tables are kept relative to
# the hold's final level, so the measured matrix holds there unchanged.

@dataclass
class Channel:
    first:    str
    second:   str
    levels:    np.ndarray
    relative:  np.ndarray
    reference: float = 0.0

    def __post_init__(self):
        widths = np.diff(self.levels)
        areas = 0.5 * (self.relative[1:] + self.relative[:-1]) * widths
        self.cumulative = np.concatenate(([0.0], np.cumsum(areas)))

    def value(self, level):
        return float(np.interp(level, self.levels, self.relative))

    def integral(self, level):
        """Integral of the relative conductance from the lowest level."""
        levels, relative = self.levels, self.relative
        if level <= levels[0]:
            return relative[0] * (level - levels[0])
        if level >= levels[-1]:
            return self.cumulative[-1] + relative[-1] * (level - levels[-1])
        i = int(np.searchsorted(levels, level, side="right")) - 1
        step = level - levels[i]
        slope = (relative[i + 1] - relative[i]) / (levels[i + 1] - levels[i])
        return self.cumulative[i] + relative[i] * step + 0.5 * slope * step**2


def channel_table(levels, conductances, final_level, where):
    levels = np.asarray(levels, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    order = np.argsort(levels)
    levels, conductances = levels[order], conductances[order]
    if levels.size < 5 or np.any(np.diff(levels) <= 0):
        raise RecordError(f"{where}: switch table needs at least 5 distinct levels")
    if np.any(conductances <= 0):
        raise RecordError(f"{where}: switch table has a conductance at or below zero")
    if not levels[0] <= final_level <= levels[-1]:
        raise RecordError(f"{where}: final level {final_level:g} V lies off the table")
    return levels, conductances / np.interp(final_level, levels, conductances)


def channel_currents(network, g, state):
    """Injected currents that turn the linear switch branches into channels."""
    size = len(network.nodes)
    currents = np.zeros(size)
    slopes = np.zeros((size, size))
    for channel in network.channels:
        x = network.index(channel.first)
        if channel.second in network.nodes:
            y = network.index(channel.second)
            g_on = -g[x, y]
            far, far_level = y, state[y]
        else:
            # grounded branch: the DAC switch against its reference
            y = None
            g_on = float(np.sum(g[x]))
            far_level = channel.reference
        if g_on == 0.0:
            continue
        excess = g_on * (channel.integral(state[x]) - channel.integral(far_level)
                         - (state[x] - far_level))
        near_slope = g_on * (channel.value(state[x]) - 1)
        currents[x] -= excess
        slopes[x, x] -= near_slope
        if y is not None:
            far_slope = g_on * (channel.value(far_level) - 1)
            currents[y] += excess
            slopes[x, y] += far_slope
            slopes[y, x] += near_slope
            slopes[y, y] -= far_slope
    return currents, slopes


# ---------------------------------------------------------------------
#  Poles, zero and doublet
# ---------------------------------------------------------------------

def poles(network):
    """Closed-loop poles in rad/s, slowest first, as positive numbers."""
    values = eig(-network.conductance, network.capacitance, right=False)
    # the floating summing node leaves one root at zero, its charge
    values = values[np.isfinite(values) & (np.abs(values) > SLOWEST)]
    if values.size == 0 or np.any(values.real > 1e-3 * np.abs(values)):
        raise ModelError("the hold network has no stable set of poles")
    order = np.argsort(np.abs(values))
    return -values[order]


def dac_zeros(network):
    """Zeros from the DAC input (through the Cs branch) to the output node."""
    size = len(network.nodes)
    drive = np.zeros(size)
    drive[network.index("a")] = 1.0
    probe = np.zeros(size)
    probe[network.index("o")] = 1.0
    system = np.zeros((size + 1, size + 1))
    system[:size, :size] = network.conductance
    system[:size, size] = -drive
    system[size, :size] = probe
    mass = np.zeros_like(system)
    mass[:size, :size] = -network.capacitance
    values = eig(system, mass, right=False)
    values = values[np.isfinite(values) & (np.abs(values) < 1e13)]
    return -values


def doublet(network):
    """The rf zero, the pole nearest to it and their distance in percent."""
    pole_set = poles(network)
    zero_set = dac_zeros(network)
    real = zero_set[(np.abs(zero_set.imag) < 1e-6 * np.abs(zero_set)) &
                    (np.abs(zero_set) > SLOWEST)].real
    real = real[real > 0]
    if real.size == 0:
        raise ModelError("the hold network has no real left-half-plane zero")
    # the slowest zero is the one that rf places
    zero = float(np.min(real))
    distances = np.abs(pole_set - zero) / np.abs(pole_set)
    nearest = int(np.argmin(distances))
    return zero, pole_set[nearest], 100 * float(distances[nearest])


def paper_poles_zero(gm, c_unit, c_po, c_load, m, r_on, r_f):
    """Equations (3) to (6), section 2.1, with all switches equal to r_on."""
    zero = gm / (c_unit * (-1 + gm * r_f))
    alpha = (m * c_unit * (1 + 2 * gm * r_on) + c_load * (m + 1)) / \
        (2 * m * c_unit * c_po * (2 * r_on + r_f))
    root = np.sqrt(complex(alpha**2 - gm / (m * c_unit * c_po * (2 * r_on + r_f))))
    return zero, alpha - root, alpha + root


def cancelling_rf(gm, m, r_on):
    """Equation (7), section 2.1: the zero on the pole."""
    return 2 * m * r_on + (m + 1) / gm


def doublet_step(time, pole_slow, pole_fast, zero):
    """Unit step of (1 + s/z) / ((1 + s/p1)(1 + s/p2)), section 2.2."""
    slow = (1 - pole_slow / zero) * pole_fast / (pole_fast - pole_slow)
    fast = (1 - pole_fast / zero) * pole_slow / (pole_slow - pole_fast)
    return 1 - slow * np.exp(-pole_slow * time) - fast * np.exp(-pole_fast * time)


# ---------------------------------------------------------------------
#  Slew-limited hold response
# ---------------------------------------------------------------------

@dataclass
class Events:
    select:     float = 0.0
    next_early: float = 0.0
    next:       float = 0.0


def switch_branches(network, time, events):
    """Conductance at a time into the hold: DAC and next-stage switches."""
    g = network.conductance.copy()
    a = network.index("a")
    if time < events.select:
        g[a, a] -= np.sum(network.conductance[a])
    if "n" in network.nodes and time < events.next:
        o, n = network.index("o"), network.index("n")
        g_on = -network.conductance[o, n]
        g[o, o] -= g_on
        g[n, n] -= g_on
        g[o, n] += g_on
        g[n, o] += g_on
    if "t" in network.nodes and time < events.next_early:
        t = network.index("t")
        g[t, t] -= np.sum(network.conductance[t])
    return g


def initial_state(network, vin, previous):
    """Node voltages at p2 rise (half circuit, per side)."""
    state = np.zeros(len(network.nodes))
    levels = {"a": vin / 2, "b": vin / 2, "r": vin / 2, "f": previous / 2,
              "n": previous / 2}
    for name, value in levels.items():
        if name in network.nodes:
            state[network.index(name)] = value
    # shorted rf holds the feedback node at the Cf plate
    if "f" not in network.nodes and "b" in network.nodes:
        state[network.index("b")] = vin / 2
    return state


def hold_response(network, vin, code, previous, times, events=None, final_at=FINAL_AT):
    """Differential output at the given times into hold, and its final value."""
    events = events or Events()
    size = len(network.nodes)
    a, s, k = network.index("a"), network.index("s"), network.index("k")
    inverse = np.linalg.inv(network.capacitance)
    gk_s = network.conductance[k, s]
    dac_level = code * VREF / 2
    g_dac = float(np.sum(network.conductance[a]))

    shape = PchipInterpolator(network.shape_in, network.shape_out, extrapolate=False)
    slope = shape.derivative()
    low, high = network.shape_in[0], network.shape_in[-1]

    def pair(v):
        return float(shape(min(max(v, low), high)))

    def pair_slope(v):
        return float(slope(v)) if low < v < high else 0.0

    edges = sorted({0.0, events.select, events.next_early, events.next, DENSE_UNTIL,
                    final_at})
    edges = [edge for edge in edges if 0.0 <= edge <= final_at]
    state = initial_state(network, vin, previous)
    output = np.zeros(len(times))
    times = np.asarray(times, dtype=float)

    for start, stop in zip(edges[:-1], edges[1:]):
        if stop <= start:
            continue
        g = switch_branches(network, 0.5 * (start + stop), events)
        g[k, s] = 0.0
        drive = np.zeros(size)
        if 0.5 * (start + stop) >= events.select:
            drive[a] = g_dac * dac_level
        linear = inverse @ g
        forced = inverse @ drive
        column = inverse[:, k] * gk_s

        def rate(_, v, g=g):
            currents, _ = channel_currents(network, g, v)
            return forced - linear @ v - column * pair(v[s]) + inverse @ currents

        def jacobian(_, v, g=g):
            _, slopes = channel_currents(network, g, v)
            local = -linear.copy() + inverse @ slopes
            local[:, s] -= column * pair_slope(v[s])
            return local

        inside = (times >= start) & (times <= stop)
        # short steps where the error is read, because the collocation
        # polynomial of a long Radau step misses errors of a few uV
        longest = DENSE_STEP if stop <= DENSE_UNTIL else (stop - start) / 20
        result = solve_ivp(rate, (start, stop), state, method="Radau", jac=jacobian,
                           t_eval=times[inside] if inside.any() else None,
                           rtol=1e-9, atol=1e-11, max_step=longest)
        if not result.success:
            raise ModelError(f"hold response failed: {result.message}")
        if inside.any():
            output[inside] = 2 * result.y[network.index("o")]
        state = result.y[:, -1]

    final = 2 * state[network.index("o")]
    return output, final


def hold_errors_mv(network, hold, events, at=READ_AT):
    """Model settling error (output less its own final value) in mV."""
    output, final = hold_response(network, hold.vin, hold.code, -hold.residue,
                                  list(at), events)
    return [1e3 * (value - final) for value in output], final


# ---------------------------------------------------------------------
#  Transistor records
# ---------------------------------------------------------------------

def transistor_errors_mv(path, at=READ_AT, count=len(HOLDS)):
    """Signed settling error of each long hold, as the settle bench reads it."""
    time, (clock, output) = read_wrdata(path, 2)
    level = 0.5 * np.max(clock)
    edges, rising = crossings(time, clock, level)
    holds = []
    for index in range(len(edges) - 1):
        start, end = edges[index], edges[index + 1]
        if not rising[index] or end - start < MIN_HOLD:
            continue
        final = window_mean(time, output, end - WINDOW - GUARD, end - GUARD)
        errors = [1e3 * (float(np.interp(start + point, time, output)) - final)
                  for point in at]
        holds.append((errors, final))
    if len(holds) != count:
        raise RecordError(f"{path}: {len(holds)} long holds, expected {count}")
    return holds


# ---------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------

def worst(values):
    """Largest value and its label from (label, value) pairs."""
    pairs = list(values)
    if not pairs:
        raise ModelError("no values to pick a worst from")
    for label, value in pairs:
        if not math.isfinite(value):
            raise ModelError(f"{label}: value is not finite")
    return max(pairs, key=lambda pair: pair[1])


def track_pct(model_mv, transistor_mv):
    """Distance as a share of the allowance: 10 sits on it."""
    return 100 * abs(model_mv - transistor_mv) / max(abs(transistor_mv), FLOOR_MV)


# ---------------------------------------------------------------------
#  Noise, sections 3.1 to 3.4 and 4
# ---------------------------------------------------------------------
# Every resistive branch adds 4kT/R of current noise across itself and the
# OTA adds its input-referred density in series with the summing node.
# Each is taken through the network to the next stage's capacitor, which
# is what that stage samples, and integrated over frequency.

def noise_branches(network):
    branches = []
    for first, second in (("b", "r"), ("r", "f"), ("f", "o"), ("o", "n")):
        if first in network.nodes and second in network.nodes:
            branches.append((first, second, branch_conductance(network, first, second)))
    for node in ("a", "t"):
        branches.append((node, None, branch_conductance(network, node)))
    return branches


def hold_noise(network, temp, ota_density):
    """Differential hold noise on the next stage's capacitor, Vrms by term."""
    kt4 = 4 * BOLTZMANN * (temp + ZERO_C)
    frequency = np.logspace(3, 11.5, 1200)
    size = len(network.nodes)
    n, t = network.index("n"), network.index("t")
    s, k, o = network.index("s"), network.index("k"), network.index("o")

    terms = {"switches": 0.0, "rf": 0.0, "load": 0.0, "ota": 0.0}
    responses = []
    for f_point in frequency:
        matrix = network.conductance + 2j * np.pi * f_point * network.capacitance
        responses.append(np.linalg.inv(matrix))
    responses = np.array(responses)
    sample = responses[:, n, :] - responses[:, t, :]

    def integrate(gain):
        power = np.abs(gain)**2
        return float(np.trapezoid(power, frequency))

    for first, second, g_branch in noise_branches(network):
        i = network.index(first)
        gain = sample[:, i] - (sample[:, network.index(second)] if second else 0)
        power = kt4 * g_branch * integrate(gain)
        if (first, second) in (("b", "r"), ("r", "f")):
            terms["rf"] += power
        elif first in ("o", "t") and second in ("n", None):
            terms["load"] += power
        else:
            terms["switches"] += power
    transfer = network.conductance[:, s]
    gain = sample @ (-transfer)
    terms["ota"] = ota_density * integrate(gain)
    # each side's noise is uncorrelated with the other's
    return {name: float(np.sqrt(2 * power)) for name, power in terms.items()}


# ---------------------------------------------------------------------
#  SNDR with an ideal back end
# ---------------------------------------------------------------------

def static_residue(network, vin, code):
    """Final residue from the summing-node charge, finite gain included."""
    size = len(network.nodes)
    a, s = network.index("a"), network.index("s")
    state = initial_state(network, vin, 0.0)
    charge = network.capacitance[s] @ state
    matrix = network.conductance.copy()
    drive = np.zeros(size)
    drive[a] = np.sum(network.conductance[a]) * code * VREF / 2
    matrix[s] = network.capacitance[s]
    drive[s] = charge
    return 2 * float(np.linalg.solve(matrix, drive)[network.index("o")])


def sndr(network, error_table, noise_rms, samples=4096, cycles=409, amplitude=0.45,
         seed=1):
    """Ideal 9-bit back end after the stage; coherent 1 MHz sine at 10 MS/s.

    The stage adds its static gain and offset of each code (finite gain and
    parasitics), its settling error 40 ns into hold from the previous
    residue, and its noise (sampled kT/C and hold noise) as a seeded draw.
    The comparators are ideal, as the redundancy of the back end makes them.
    """
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    vin = amplitude * np.sin(phase)
    codes = (vin > VREF / 4).astype(int) - (vin < -VREF / 4).astype(int)
    gains = {code: (static_residue(network, 0.2, code) - static_residue(network, 0.0, code)) / 0.2
             for code in (1, 0, -1)}
    offsets = {code: static_residue(network, 0.0, code) for code in (1, 0, -1)}
    residue = np.array([gains[c] * v + offsets[c] for v, c in zip(vin, codes)])

    # settling error at 40 ns from the previous residue
    previous = np.roll(residue, 1)
    residue = residue + np.array([error_table(c, p, r) for c, p, r in
                                  zip(codes, previous, residue)])
    residue = residue + np.random.default_rng(seed).normal(0.0, noise_rms, samples)

    step = 1.0 / 512
    quantized = (np.floor(np.clip(residue, -0.5, 0.5 - 1e-12) / step) + 0.5) * step
    estimate = (quantized + codes * VREF) / 2
    spectrum = np.abs(np.fft.rfft(estimate))**2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    return 10 * np.log10(signal / rest)


def settling_table(networks, timing, grid=3):
    """40 ns error for each code over start and final residues, by interpolation."""
    spans = {1: (0.125, 0.5), 0: (-0.125, 0.125), -1: (-0.5, -0.125)}
    tables = {}
    for code, (low, high) in spans.items():
        network, events = networks[code], timing[code]
        inputs = np.linspace(low, high, grid)
        starts = np.linspace(-0.5, 0.5, grid)
        values = np.zeros((grid, grid))
        finals = np.zeros(grid)
        for i, vin in enumerate(inputs):
            for j, start in enumerate(starts):
                out, final = hold_response(network, vin, code, start, [40e-9], events)
                values[i, j] = out[0] - final
                finals[i] = final
        tables[code] = (finals, starts, values)

    def lookup(code, previous, residue):
        finals, starts, values = tables[code]
        order = np.argsort(finals)
        column = [np.interp(previous, starts, row) for row in values[order]]
        return float(np.interp(residue, finals[order], column))
    return lookup


# ---------------------------------------------------------------------
#  Block simulation records
# ---------------------------------------------------------------------

def tagged_lines(path, tag, fields):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0] != tag:
            continue
        if len(tokens) != fields + 1:
            raise RecordError(f"{path}:{number}: '{tag}' line has {len(tokens) - 1} "
                              f"fields, expected {fields}")
        lines.append(tokens[1:])
    if not lines:
        raise RecordError(f"{path}: no '{tag}' lines")
    return lines


def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise RecordError(f"{where}: not a number '{token}'")
    if not math.isfinite(value):
        raise RecordError(f"{where}: non-finite value")
    return value


def read_admittance(directory, hold):
    size = len(NODES)
    matrix = np.zeros((size, size), dtype=complex)
    for j, drive in enumerate(NODES):
        path = Path(directory) / f"y_{hold}_{drive}.dat"
        axis, vectors = read_wrdata(path, 2 * size, min_rows=1)
        if len(axis) != 1 or not math.isclose(axis[0], FREQUENCY, rel_tol=1e-6):
            raise RecordError(f"{path}: expected one point at {FREQUENCY:g} Hz")
        for i in range(size):
            matrix[i, j] = vectors[2 * i][0] + 1j * vectors[2 * i + 1][0]
    return matrix


def read_curve(log):
    rows = tagged_lines(log, "curve", 2)
    points = sorted((number(x, log) / 2, number(y, log)) for x, y in rows)
    inputs = np.array([x for x, _ in points])
    currents = np.array([y for _, y in points])
    if inputs.size < 9 or np.any(np.diff(inputs) <= 0):
        raise RecordError(f"{log}: OTA curve needs at least 9 distinct points")
    if np.any(np.diff(currents) <= 0):
        raise RecordError(f"{log}: OTA curve is not monotonic")
    centre = int(np.argmin(np.abs(inputs)))
    slope = (currents[centre + 1] - currents[centre - 1]) / \
        (inputs[centre + 1] - inputs[centre - 1])
    return inputs, currents, slope


def read_switch_tables(log):
    """Switch conductance against level: output-side switches and each DAC code."""
    tables = {}
    rows = [[number(token, log) for token in row]
            for row in tagged_lines(log, "switchtable", 4)]
    levels = [row[0] for row in rows]
    for column, name in enumerate(("feedback", "replica", "next"), 1):
        tables[name] = (levels, [row[column] for row in rows])
    letters = {letter: code for code, letter in CODE_NAMES.items()}
    dac = {}
    for letter, level, value in tagged_lines(log, "dactable", 3):
        if letter not in letters:
            raise RecordError(f"{log}: unknown DAC code '{letter}'")
        dac.setdefault(letters[letter], []).append((number(level, log), number(value, log)))
    for code in CODE_NAMES:
        if code not in dac:
            raise RecordError(f"{log}: no DAC switch table for code {code}")
        tables[code] = ([level for level, _ in dac[code]], [value for _, value in dac[code]])
    return tables


def attach_channels(network, hold, tables, where):
    """Switch channels of one hold, each relative to the hold's final level."""
    output_level = hold.residue / 2
    dac_level = hold.code * VREF / 2
    for name, first, second, final in (("feedback", "f", "o", output_level),
                                       ("replica", "r", "f", output_level),
                                       ("next", "o", "n", output_level),
                                       (hold.code, "a", None, dac_level)):
        levels, relative = channel_table(*tables[name], final, f"{where}: {name}")
        network.channels.append(Channel(first, second, levels, relative, dac_level))
    return network


def read_timing(log):
    timing = {}
    for name, start, p2, select, after, early in tagged_lines(log, "timing", 6):
        values = [number(token, log) for token in (start, p2, select, after, early)]
        start, p2, select, after, early = values
        # a measure that failed keeps -1, and every edge lies within 5 ns of clk
        if not all(start < value < start + 5e-9 for value in (p2, select, after, early)):
            raise RecordError(f"{log}: timing of {name} is missing or out of range")
        timing[name] = Events(select - p2, early - p2, after - p2)
    missing = [hold.name for hold in HOLDS if hold.name not in timing]
    if missing:
        raise RecordError(f"{log}: no timing for {', '.join(missing)}")
    return timing


def read_ota_noise(log):
    rows = tagged_lines(log, "otanoise", 1)
    value = number(rows[-1][0], log)
    if value <= 0:
        raise RecordError(f"{log}: OTA noise density must be positive")
    return value


def measured_network(directory, hold, curve):
    matrix = read_admittance(directory, hold)
    network = Network(matrix.real.copy(), matrix.imag / (2 * np.pi * FREQUENCY))
    inputs, currents, slope = curve
    network.shape_in = inputs
    network.shape_out = currents / slope
    try:
        np.linalg.inv(network.capacitance)
    except np.linalg.LinAlgError:
        raise ModelError(f"{hold}: the measured capacitance matrix is singular")
    return network


def shorted(network):
    return merge(network, "b", "f")


# ---------------------------------------------------------------------
#  Named parameters
# ---------------------------------------------------------------------

def ota_gain(network):
    """DC transconductance and output conductance with the folding node free."""
    g = network.conductance
    k, s, o = INDEX["k"], INDEX["s"], INDEX["o"]
    gm = g[o, s] - g[o, k] * g[k, s] / g[k, k]
    own = g[o, o] - g[o, k] * g[k, o] / g[k, k]
    passive = branch_conductance(network, "f", "o") + branch_conductance(network, "o", "n")
    return gm, own - passive


def parameters(network, curve):
    gm, gds = ota_gain(network)
    c = network.capacitance
    cs = -c[INDEX["a"], INDEX["s"]]
    cf = -c[INDEX["b"], INDEX["s"]]
    return {
        "gm_ms":          1e3 * gm,
        "gds_us":         1e6 * gds,
        "dc_gain_db":     20 * np.log10(gm / gds),
        "slew_ua":        1e6 * float(np.max(np.abs(curve[1]))),
        "ron_s_kohm":     1e-3 / branch_conductance(network, "a"),
        "ron_f_kohm":     1e-3 / branch_conductance(network, "f", "o"),
        "r_replica_kohm": 1e-3 / branch_conductance(network, "r", "f"),
        "r_poly_kohm":    1e-3 / branch_conductance(network, "b", "r"),
        "rf_kohm":        1e-3 / branch_conductance(network, "r", "f") +
                          1e-3 / branch_conductance(network, "b", "r"),
        "r_next_kohm":    1e-3 / branch_conductance(network, "o", "n"),
        "cs_ff":          1e15 * cs,
        "cf_ff":          1e15 * cf,
        "c_sum_ff":       1e15 * c[INDEX["s"], INDEX["s"]],
        "c_load_ff":      -1e15 * c[INDEX["n"], INDEX["t"]],
        "feedback":       cf / c[INDEX["s"], INDEX["s"]],
    }


# ---------------------------------------------------------------------
#  Bench
# ---------------------------------------------------------------------

DECKS = {
    "network": ["spice/switch.sp", "spice/switch_body.sp", "benches/next_stage.sp",
                "benches/model/network.sp"],
    "clocks":  ["spice/switch.sp", "spice/switch_body.sp", "benches/next_stage.sp",
                "benches/model/clocks.sp"],
    "stage":   ["spice/switch.sp", "spice/switch_body.sp", "spice/stage.sp",
                "benches/next_stage.sp", "benches/model/stage.sp"],
}
CORE_NETS = ("sump", "fbp", "xrfp_mid", "xota_foldp", "vcmfb")


def write_deck(directory, name, header, netlist, root):
    lines = [f"SAHRA model {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {root / part}" for part in DECKS[name]]
    lines += [".end", ""]
    path = directory / f"{name}_run.sp"
    path.write_text("\n".join(lines))
    return path


def run_deck(directory, name, header, netlist, root, timeout=None):
    deck = write_deck(directory, name, header, netlist, root)
    log = directory / f"{name}.log"
    # ngspice buffers its echo lines but not its notes, so a shared file can
    # split a record line; the notes go to a file of their own
    with open(log, "w") as stream, open(log.with_suffix(".err"), "w") as notes:
        try:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                  stdout=stream, stderr=notes, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise ModelError(f"{log}: the {name} deck ran past {timeout:g} s")
    if code != 0:
        failures = [line for line in log.read_text().splitlines()
                    if line.startswith(f"{name}: ")]
        reason = failures[-1] if failures else f"ngspice exit code {code}"
        raise ModelError(f"{log}: {reason}")
    check_log(log, name)
    return log


def check_log(log, name):
    log = Path(log)
    notes = log.with_suffix(".err")
    if not log.is_file() or not notes.is_file():
        raise ModelError(f"{log}: the {name} deck has no log and notes pair")
    if f"{name}_done = 1" not in log.read_text():
        raise ModelError(f"{log}: the {name} deck did not finish")
    for path in (log, notes):
        if re.search(r"^Error", path.read_text(), re.MULTILINE):
            raise ModelError(f"{path}: ngspice reported an error")


def check_netlist(netlist):
    text = Path(netlist).read_text()
    start = text.find(".subckt sahra_core")
    if start < 0:
        raise ModelError(f"{netlist}: no sahra_core subcircuit")
    body = text[start:text.find(".ends", start)]
    missing = [net for net in CORE_NETS if not re.search(rf"\b{net}\b", body)]
    if missing:
        raise ModelError(f"{netlist}: the core has no net {', '.join(missing)}; "
                         "the model reads the extracted, flat core")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahra.model")
    parser.add_argument("--reuse", action="store_true",
                        help="read the records of an earlier run in the same folder")
    parser.add_argument("--doublet", action="store_true",
                        help="run the network deck alone and print the rf doublet")
    args = parser.parse_args(argv)

    lines = []
    try:
        root = Path.cwd()
        directory = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temp = float(environment("SIGNOFF_TEMP"))
        check_netlist(netlist)

        # block simulations, then the whole stage
        logs = {}
        for name in ("network",) if args.doublet else DECKS:
            logs[name] = directory / f"{name}.log"
            if args.reuse:
                check_log(logs[name], name)
            else:
                start = cpu_seconds()
                run_deck(directory, name, header, netlist, root)
                print(f"model: {name} deck, {cpu_seconds() - start:.1f} s of CPU",
                      file=sys.stderr)

        curve = read_curve(logs["network"])
        tables = read_switch_tables(logs["network"])
        networks = {hold.name: attach_channels(measured_network(directory, hold.name, curve),
                                               hold, tables, logs["network"])
                    for hold in HOLDS}
        if args.doublet:
            lines += doublet_report(networks)
        else:
            timing = read_timing(logs["clocks"])
            ota_noise = read_ota_noise(logs["network"])
            records = {"rf": transistor_errors_mv(directory / "with_rf.dat"),
                       "shorted": transistor_errors_mv(directory / "rf_shorted.dat")}
            lines += report(networks, curve, timing, records, ota_noise, temp)
    except (RecordError, ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


def report(networks, curve, timing, records, ota_noise, temp):
    lines = []

    # settling against the transistors
    agreement, tracking = [], []
    for index, hold in enumerate(HOLDS):
        network = networks[hold.name]
        for run, model_network in (("rf", network), ("shorted", shorted(network))):
            errors, _ = hold_errors_mv(model_network, hold, timing[hold.name])
            measured, _ = records[run][index]
            for point, mine, theirs in zip(READ_AT, errors, measured):
                label = f"{run}_{hold.name}_{point * 1e9:g}ns"
                lines += [(f"model_mv_{label}", mine), (f"transistor_mv_{label}", theirs)]
                if point in TRACK_AT:
                    tracking.append((label, track_pct(mine, theirs)))
                elif run == "rf":
                    agreement.append((label, abs(mine - theirs)))
    lines.append(("settle_diff_mv", worst(agreement)[1]))
    lines.append(("track_worst_pct", worst(tracking)[1]))

    # main parameters of each code's full-scale and zero holds
    for hold in ("dpos", "zpos", "dneg"):
        network = networks[hold]
        letter = CODE_NAMES[next(h.code for h in HOLDS if h.name == hold)]
        values = parameters(network, curve)
        if hold == "zpos":
            lines += [(name, value) for name, value in values.items()
                      if name != "ron_s_kohm"]
        lines.append((f"ron_s_kohm_{letter}", values["ron_s_kohm"]))
        pole_set = poles(network)
        lines += [(f"pole1_mhz_{letter}", abs(pole_set[0]) / 2e6 / np.pi),
                  (f"pole2_mhz_{letter}", abs(pole_set[1]) / 2e6 / np.pi)]

    # SNDR: static gain, settling at 40 ns and noise of the d = 0 network
    network = networks["zpos"]
    gm, _ = ota_gain(network)
    kt4 = 4 * BOLTZMANN * (temp + ZERO_C)
    passive = branch_conductance(network, "f", "o") + branch_conductance(network, "o", "n")
    density = max(ota_noise**2 / 2 - kt4 * passive, 0.0) / gm**2
    terms = hold_noise(network, temp, density)
    values = parameters(network, curve)
    ktc = summing_ktc(temp, values["feedback"], values["cf_ff"] * 1e-15)
    total = float(np.sqrt(ktc**2 + sum(value**2 for value in terms.values())))
    lines += [(f"noise_uvrms_{name}", 1e6 * value) for name, value in terms.items()]
    lines += [("noise_uvrms_ktc", 1e6 * ktc), ("noise_uvrms", 1e6 * total),
              ("ota_noise_nv_rthz", 1e9 * np.sqrt(density))]
    by_code = {1: "dpos", 0: "zpos", -1: "dneg"}
    table = settling_table({code: networks[name] for code, name in by_code.items()},
                           {code: timing[name] for code, name in by_code.items()})
    lines.append(("sndr_db", sndr(network, table, total)))
    return lines


def doublet_report(networks):
    """rf zero and nearest pole of every hold, distance by code and worst."""
    lines, spacing = [], []
    for code, letter in CODE_NAMES.items():
        worst_code = []
        for hold in HOLDS:
            if hold.code != code:
                continue
            zero, pole, distance = doublet(networks[hold.name])
            worst_code.append((hold.name, distance))
            lines += [(f"zero_mhz_{hold.name}", zero / 2e6 / np.pi),
                      (f"switch_pole_mhz_{hold.name}", abs(pole) / 2e6 / np.pi)]
        label, value = worst(worst_code)
        lines.append((f"doublet_pct_{letter}", value))
        spacing.append((letter, value))
    lines.append(("doublet_worst_pct", worst(spacing)[1]))
    return lines


if __name__ == "__main__":
    sys.exit(main())
