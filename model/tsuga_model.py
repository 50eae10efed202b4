"""Behavioural model of tsuga: closed-loop response, offset and trim, cubic distortion, noise."""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


# Closed loop

@dataclass
class Opamp:
    """Loaded differential gain A(s) = a0 / ((1 + s/p1) (1 + s/p2)), poles in Hz."""
    a0: float
    p1_hz: float
    p2_hz: float

    def gain(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        return self.a0 / ((1 + s / self.p1_hz) * (1 + s / self.p2_hz))

    @property
    def gbw_hz(self):
        return self.a0 * self.p1_hz


@dataclass
class Network:
    """One half of the feedback network in one gain mode: Rin, Rf in parallel with Cf, and the
    load on the summing node."""
    rin: float
    rf: float
    cf: float
    c_node: float

    def response(self, frequency, opamp):
        """vout/vin of the inverting stage: -Yin / (Yf + (Yin + Yf + Ynode) / A)."""
        omega = 2j * math.pi * np.asarray(frequency, dtype=float)
        y_in = 1 / self.rin
        y_f = 1 / self.rf + omega * self.cf
        y_node = omega * self.c_node
        return -y_in / (y_f + (y_in + y_f + y_node) / opamp.gain(frequency))

    @property
    def rc_pole_hz(self):
        return 1 / (2 * math.pi * self.rf * self.cf)

    @property
    def gain(self):
        return self.rf / self.rin

    @property
    def noise_gain(self):
        return (self.rin + self.rf) / self.rin

    @property
    def referral(self):
        """Op-amp input offset or noise to the amplifier's input, (Rin + Rf) / Rf."""
        return self.noise_gain / self.gain


def parallel(first, second):
    return first * second / (first + second)


@dataclass
class Feedback:
    """One half of the feedback network in both modes. rin_switched is the 18 dB mode's unit
    with its gates' on-resistance, and each mode has its own summing-node load."""
    rin: float
    rin_switched: float
    rf: float
    cf: float
    c_node: float
    c_node_high: float

    def network(self, gain_hi):
        if gain_hi:
            return Network(parallel(self.rin, self.rin_switched), self.rf, self.cf, self.c_node_high)
        return Network(self.rin, self.rf, self.cf, self.c_node)


def gain_db(network, opamp, frequency):
    return 20 * math.log10(abs(complex(network.response(frequency, opamp))))


def gain_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def bandwidth_hz(network, opamp, reference_hz=100e3):
    """Frequency where the gain has fallen 3 dB below its value at reference_hz."""
    target = gain_db(network, opamp, reference_hz) - 3
    low, high = reference_hz, 1e3 * network.rc_pole_hz
    if gain_db(network, opamp, high) > target:
        raise ValueError("the response does not fall by 3 dB")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain_db(network, opamp, middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Cubic distortion

def hd3_dbc(coefficient, vout_vppd):
    """HD3 of y = a1 x + a3 x^3 at the output amplitude A: (a3 / 4 a1^3) A^2, in dBc.
    coefficient is a3 / (4 a1^3) in 1/V^2, and a differential swing of 0.8 Vppd is A = 0.4 V."""
    amplitude = vout_vppd / 2
    return 20 * math.log10(coefficient * amplitude ** 2)


# Noise

def noise_density(frequency, white, flicker):
    """Input-referred density in V/rtHz: white^2 + flicker / f, flicker in V^2."""
    frequency = np.asarray(frequency, dtype=float)
    return np.sqrt(white ** 2 + flicker / frequency)


def integrated_noise(density, frequency, low, high, points=2000):
    grid = np.logspace(math.log10(low), math.log10(high), points)
    power = np.interp(np.log(grid), np.log(frequency), np.asarray(density) ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def resistor_power(network, kelvin, source):
    """Thermal noise of Rin, Rf and the source resistance of both halves at the input, V^2/Hz."""
    rin = network.rin + source
    return 2 * 4 * BOLTZMANN * kelvin * (rin + rin ** 2 / network.rf)


def source_referral(network, source):
    return (network.rin + source + network.rf) / network.rf


@dataclass
class Noise:
    """The op-amp's own input noise (white in V/rtHz, flicker in V^2), the resistors'
    temperature and the source resistance of each half."""
    white: float
    flicker: float
    kelvin: float
    source: float

    @classmethod
    def split(cls, white, flicker, network, kelvin, source):
        """The op-amp's part of an amplifier's input-referred white and flicker noise, the rest
        being the resistors' thermal noise."""
        thermal = resistor_power(network, kelvin, source)
        if white ** 2 <= thermal:
            raise ValueError(f"white noise {white * 1e9:.2f} nV/rtHz is below the resistors' "
                             f"{math.sqrt(thermal) * 1e9:.2f} nV/rtHz")
        factor = source_referral(network, source)
        return cls(math.sqrt(white ** 2 - thermal) / factor, flicker / factor ** 2, kelvin, source)

    def density(self, frequency, network):
        """The amplifier's input-referred density in one mode, V/rtHz."""
        factor = source_referral(network, self.source)
        return np.sqrt(resistor_power(network, self.kelvin, self.source)
                       + (factor * noise_density(frequency, self.white, self.flicker)) ** 2)


def output_noise(noise, network, opamp, low, high, points=2000):
    """Output noise over [low, high]: the input density shaped by the closed-loop response."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    shaped = noise.density(grid, network) ** 2 * np.abs(network.response(grid, opamp)) ** 2
    return math.sqrt(np.trapezoid(shaped, grid))


def dynamic_range_db(full_scale_vppd, noise, network, opamp, low, high):
    """Full-scale sine at the output over the output noise in the band."""
    signal = full_scale_vppd / (2 * math.sqrt(2))
    return 20 * math.log10(signal / output_noise(noise, network, opamp, low, high))


# Offset, by Pelgrom's law on each device's area

@dataclass
class Mismatch:
    """The kit's one-device sigmas: threshold in V um, current factor in um (relative)."""
    a_vt: float
    a_beta: float

    def vt_sigma(self, area_um2):
        return self.a_vt / math.sqrt(area_um2)

    def beta_sigma(self, area_um2):
        return self.a_beta / math.sqrt(area_um2)


@dataclass
class Side:
    """One side of a matched pair of devices: area, gm and drain current at the operating point."""
    area_um2: float
    gm: float
    current: float


def draw_pair_error(rng, count, mismatch, side):
    """Gate-referred error of one device pair, dVT + dbeta Id/gm, each device drawn on its own."""
    vt = rng.normal(0, mismatch.vt_sigma(side.area_um2), (2, count))
    beta = rng.normal(0, mismatch.beta_sigma(side.area_um2), (2, count))
    return (vt[0] - vt[1]) + (beta[0] - beta[1]) * side.current / side.gm


def draw_opamp_offset(rng, count, nmos, pmos, pair, load):
    """Op-amp input offset: the pair's own error plus the loads' error through gm_load / gm_pair."""
    return (draw_pair_error(rng, count, nmos, pair)
            + draw_pair_error(rng, count, pmos, load) * load.gm / pair.gm)


def comparator_sigma(nmos, pmos, pair_area, latch_n_area, latch_p_area, gain_n, gain_p):
    """Comparator offset sigma at its input: the pair, and each latch pair divided by the gain
    ahead of it."""
    return math.sqrt(2) * math.sqrt(nmos.vt_sigma(pair_area) ** 2
                                    + (nmos.vt_sigma(latch_n_area) / gain_n) ** 2
                                    + (pmos.vt_sigma(latch_p_area) / gain_p) ** 2)


# Trim DAC and the search

CELL_ELEMENTS = (1, 2, 4, 8, 16)  # elements per half: the half cell, then 1, 2, 4, 8 units


def draw_dac(rng, count, element_sigma):
    """Relative current of every element, shape (count, cell, half, element)."""
    elements = np.ones((count, len(CELL_ELEMENTS), 2, CELL_ELEMENTS[-1]))
    elements += rng.normal(0, element_sigma, elements.shape)
    for cell, used in enumerate(CELL_ELEMENTS):
        elements[:, cell, :, used:] = 0
    return elements


def dac_units(halves, sign, enables):
    """Trim current in units (one unit is four elements) toward correcting a positive offset.
    An enabled cell sends both halves to the side that its sign selects, and a disabled cell
    sends half a to one side and half b to the other."""
    a, b = halves[..., 0] / 4, halves[..., 1] / 4
    direction = np.where(sign, 1.0, -1.0)[:, None]
    return np.sum(np.where(enables, direction * (a + b), b - a), axis=1)


def enables_of(magnitude, half):
    bits = [(magnitude >> index) & 1 for index in range(4)]
    return np.stack([half] + bits, axis=1).astype(bool)


def offset_at(offset, totals, step, sign, magnitude, half):
    """Input offset left with a code and the half cell in or out; totals are the halves'
    currents, halves summed over their elements."""
    return offset - step * dac_units(totals, sign, enables_of(magnitude, half))


def trim(offset, halves, step, comparator_offset, decision_noise, rng):
    """The SAR's search on a vector of input offsets, each decision read by a noisy comparator.
    Returns the code's sign and magnitude, the limit flag and the residual input offset."""
    count = len(offset)
    totals = halves.sum(axis=3)

    def residual(sign, magnitude, half):
        return offset_at(offset, totals, step, sign, magnitude, half)

    def comparator(sign, magnitude, half):
        seen = residual(sign, magnitude, half) + comparator_offset
        return seen + rng.normal(0, decision_noise, count) > 0

    zero = np.zeros(count, dtype=int)
    sign = comparator(zero.astype(bool), zero, zero)
    magnitude = np.full(count, 8)
    for trial in (8, 4, 2, 1):
        holds = comparator(sign, magnitude, zero) == sign
        magnitude = np.where(holds, magnitude, magnitude & ~trial) | (trial >> 1)
    half = np.ones(count, dtype=int)
    holds = comparator(sign, magnitude, half) == sign
    limit = holds & (magnitude == 15)
    magnitude = np.where(holds & ~limit, magnitude + 1, magnitude)
    return sign, magnitude, limit, residual(sign, magnitude, zero)


def yield_pct(residual, limit):
    return 100 * np.count_nonzero(np.abs(residual) <= limit) / len(residual)
