# ==============================================================================
# converter.py : sample, nine residues and the corrected code
# ==============================================================================
"""One conversion of the cyclic converter as its equations.

    r_0 = vin + e_0
    r_k = G (r_(k-1) + c(d_k, r_(k-1)) - d_k Vref Cs / (Cs + Cf)) + e_k,   k = 1 .. 9
    d_k = hi_k + lo_k - 1,  hi_k = r_(k-1) > t_high,  lo_k = r_(k-1) > t_low
    code = (HI + LO + 1) >> 1,  HI = sum hi_k 2^(10 - k),  LO likewise

e_0 is the sampling error of the input (tracking lag and kT/C), and e_k
holds the amplifier's offset, the residue error at the sampling instant
and the noise of residue k.  An offset that holds amp_inp above amp_inn
lowers each residue by (1 + Cs/Cf) times the offset, since the positive
side's capacitors meet at amp_inn.

c(d, x) is the departure of the stage's measured residue curve from its
two-point line at decision d, referred to the stage input.  It is zero
without a curve, and G stays the run's own two-point gain either way.
"""

from dataclasses import dataclass, field

import numpy as np

from .curve import Departure

BOLTZMANN = 1.380649e-23
RESOLUTION = 10
RESIDUES = 9
FULL_SCALE = 1.0


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    reference:        float = 0.5       # Vref = vrefp - vrefn, V
    gain:             float = 2.0       # G, residue gain with the loop's finite gain
    dac_fraction:     float = 0.5       # Cs / (Cs + Cf)
    trip_high:        float = 0.125     # upper comparator trip point, V
    trip_low:         float = -0.125    # lower comparator trip point, V
    amp_offset:       float = 0.0       # amp_inp above amp_inn at balance, V
    settling:         float = 0.0       # residue error at the sampling instant over the step
    sample_noise:     float = 0.0       # rms of the sampled input, kT/C and switch, V
    residue_noise:    float = 0.0       # rms of each residue as held, amplifier and kT/C, V
    tracking_delay:   list = field(default_factory=list)   # (level V, delay s) per side
    common_mode:      float = 0.6       # input common mode, V
    residue_curve:    list = field(default_factory=list)   # (d, level V, input V, residue V) rows, none is straight

    # Checked once here, so a bad curve stops the model before converting.
    def __post_init__(self):
        self.departure = Departure(self.residue_curve)

    @property
    def offset_gain(self):
        """Noise gain of the amplifier's offset, 1 + Cs/Cf."""
        return 1.0 / (1.0 - self.dac_fraction)


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def tracking_lag(parameters, level):
    """Delay of one side's sampled value at its level, from Ron(v)."""
    if not parameters.tracking_delay:
        return 0.0
    levels, delays = zip(*parameters.tracking_delay)
    return float(np.interp(level, levels, delays))


def sampled_input(parameters, vin, slope=0.0):
    """Differential input held at the sampling instant, noise aside.

    Each side lags its source by its own RC delay, so a moving input is
    sampled late by an amount that follows the side's level.
    """
    positive = parameters.common_mode + vin / 2
    negative = parameters.common_mode - vin / 2
    lag_positive = tracking_lag(parameters, positive)
    lag_negative = tracking_lag(parameters, negative)
    return vin - (lag_positive + lag_negative) / 2 * slope


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def decide(parameters, residue):
    high = int(residue > parameters.trip_high)
    low = int(residue > parameters.trip_low)
    return high, low


def residue_step(parameters, residue, decision):
    """Amplify phase on the stage's curve with the finite settling of the residue."""
    shaped = residue + parameters.departure(decision, residue)
    target = parameters.gain * (shaped - decision * parameters.reference * parameters.dac_fraction)
    target -= parameters.offset_gain * parameters.amp_offset
    return target - parameters.settling * (target - residue)


def convert(parameters, vin, slope=0.0, generator=None):
    """Decisions and code of one conversion.

    Returns (code, highs, lows, residues), with highs and lows in the order
    of the ten decisions.
    """
    residue = sampled_input(parameters, vin, slope)
    if generator is not None and parameters.sample_noise > 0:
        residue += generator.normal(0.0, parameters.sample_noise)

    highs, lows, residues = [], [], [residue]
    for _ in range(RESIDUES):
        high, low = decide(parameters, residue)
        highs.append(high)
        lows.append(low)
        residue = residue_step(parameters, residue, high + low - 1)
        if generator is not None and parameters.residue_noise > 0:
            residue += generator.normal(0.0, parameters.residue_noise)
        residues.append(residue)

    high, low = decide(parameters, residue)
    highs.append(high)
    lows.append(low)
    return corrected_code(highs, lows), highs, lows, residues


def corrected_code(highs, lows):
    high_sum = sum(bit << (RESOLUTION - 1 - i) for i, bit in enumerate(highs))
    low_sum = sum(bit << (RESOLUTION - 1 - i) for i, bit in enumerate(lows))
    return (high_sum + low_sum + 1) >> 1


def ideal_code(vin):
    lsb = FULL_SCALE / 2 ** RESOLUTION
    return int(np.clip(np.floor((vin + FULL_SCALE / 2) / lsb), 0, 2 ** RESOLUTION - 1))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def input_noise(parameters):
    """Input-referred rms noise: the sample, then each residue over its gain."""
    variance = parameters.sample_noise ** 2
    for k in range(1, RESIDUES + 1):
        variance += parameters.residue_noise ** 2 / parameters.gain ** (2 * k)
    return variance ** 0.5


def sampling_noise(temperature_c, capacitance):
    """Differential kT/C of one sampled pair, each side on capacitance."""
    return (2 * BOLTZMANN * (temperature_c + 273.15) / capacitance) ** 0.5
