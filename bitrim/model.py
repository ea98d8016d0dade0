"""Behavioural model of the BITRIM chain, written as the datasheet's equations."""
import copy
import math

import numpy as np
from scipy.integrate import trapezoid

from bitrim import readings, trim
from bitrim.trim import CODES, FINE_MAX, FINE_MIN, GAIN_MAX, GAIN_MIN, TRIM_MAX, TRIM_MIN

CLOCK_HZ = 8e6


class ModelError(ValueError):
    pass


# STREAM

def effective(code, trim_word, gain=0, fine=0):
    """Code plus signed trim and the once-rounded gain and fine terms, clamped to 0 and 255, as
    the modulator forms it."""
    if (not 0 <= code < CODES or not TRIM_MIN <= trim_word <= TRIM_MAX
            or not GAIN_MIN <= gain <= GAIN_MAX or not FINE_MIN <= fine <= FINE_MAX):
        raise ModelError(f"code {code} trim {trim_word} gain {gain} fine {fine} is outside the "
                         f"modulator's inputs")
    return readings.level(code, trim_word, gain, fine)


def stream(code, trim_word, clocks, gain=0, fine=0):
    """The modulator's bits on its first `clocks` rising edges after reset: an 8-bit accumulator
    that gains the effective code each clock and gives its carry."""
    eff = effective(code, trim_word, gain, fine)
    k = np.arange(1, clocks + 1)
    return (readings.ones(eff, k) - readings.ones(eff, k - 1)).astype(np.int8)


def fundamental_hz(code, trim_word, clock_hz=CLOCK_HZ):
    """The stream's lowest tone: gcd(code, 256) times the clock over 256."""
    eff = effective(code, trim_word)
    if eff == 0:
        return 0.0
    return math.gcd(eff, CODES) * clock_hz / CODES


def spectrum(bits, clock_hz=CLOCK_HZ):
    """Frequencies and magnitudes of one whole period of a 0/1 stream, its mean taken out."""
    bits = np.asarray(bits, dtype=float)
    magnitude = np.abs(np.fft.rfft(bits - bits.mean())) / len(bits)
    return np.fft.rfftfreq(len(bits), 1 / clock_hz), magnitude


def strongest_tone_hz(code, trim_word, clock_hz=CLOCK_HZ):
    """The lowest frequency that carries power in the FFT of one 256-clock stream period."""
    frequencies, magnitude = spectrum(stream(code, trim_word, CODES), clock_hz)
    lines = np.nonzero(magnitude > 1e-9)[0]
    if len(lines) == 0:
        return 0.0
    return float(frequencies[lines[0]])


def transitions(code, trim_word, gain=0, fine=0):
    """Level changes in one 256-clock period of the stream, taken round the period."""
    bits = stream(code, trim_word, CODES, gain, fine)
    return int(np.count_nonzero(bits != np.roll(bits, 1)))


# FILTER

def harmonics(count=CODES - 1, clock_hz=CLOCK_HZ):
    """The stream period's harmonics, 1 to `count` times the clock over 256."""
    return np.arange(1, count + 1) * clock_hz / CODES


def drive_coefficients(code, trim_word, count=CODES - 1):
    """Fourier coefficients of the drive as a share of its swing from vrefl to the rail, each bit
    held for one clock: the DC level and the complex amplitudes of harmonics 1 to `count`."""
    bits = stream(code, trim_word, CODES).astype(float)
    n = np.arange(1, count + 1)
    k = np.arange(CODES)
    sums = np.exp(-2j * np.pi * np.outer(n, k) / CODES) @ bits / CODES
    hold = np.exp(-1j * np.pi * n / CODES) * np.sinc(n / CODES)
    return bits.mean(), sums * hold


def periodic_waveform(level, coefficients, transfer, points=4 * CODES):
    """One period of the filtered drive, from its coefficients and the filter's transfer at the
    same harmonics."""
    n = np.arange(1, len(coefficients) + 1)
    phase = np.exp(2j * np.pi * np.outer(np.arange(points) / points, n))
    return level + 2 * np.real(phase @ (coefficients * transfer))


def ripple_lsb(code, trim_word, transfer):
    """Peak-to-peak ripple at the output over one stream period, in LSB of the window. The drive
    swings the whole window, so the ripple in volts scales with the span as the LSB does, and
    the figure is the same at any vrefl for the same transfer."""
    level, coefficients = drive_coefficients(code, trim_word, len(transfer))
    wave = periodic_waveform(level, coefficients, transfer)
    return float((wave.max() - wave.min()) * CODES)


def worst_ripple(transfer, codes=range(32, 225), trim_word=0):
    """The largest ripple over the codes, and its code."""
    ripples = [(ripple_lsb(code, trim_word, transfer), code) for code in codes]
    if not ripples:
        raise ModelError("no codes to judge")
    return max(ripples)


# CODE-DEPENDENT ERROR

def edge_error_v(code, trim_word, rise_s, fall_s, span, clock_s=1 / CLOCK_HZ, gain=0, fine=0):
    """A rising output edge later than a falling one shortens every high pulse by the
    difference, so the level falls by the span times it times the pulses in a period."""
    pulses = transitions(code, trim_word, gain, fine) / 2
    return -span * (rise_s - fall_s) * pulses / (CODES * clock_s)


def resistance_error_v(code, trim_word, up_ohm, down_ohm, ladder_ohm, span, gain=0, fine=0):
    """The ladder's first resistor draws the span times d(1 - d) over its resistance on average
    through the pull-up while the stream is high, and returns it through the pull-down while
    it is low, so the drive's average falls by the difference of their drops."""
    duty = effective(code, trim_word, gain, fine) / CODES
    return -(up_ohm - down_ohm) * span * duty * (1 - duty) / ladder_ohm


# CHAIN

class Blocks:
    """Block figures at one corner: the rail and vrefl, the driver's edges and resistances, the
    ladder's input resistance, the buffer's offset and the ladder's drop against level, and the
    ladder's and OTA's transfer at the stream harmonics."""

    def __init__(self, rail, rise_s, fall_s, up_ohm, down_ohm, ladder_ohm, levels, drops, offsets,
                 ladder_transfer, ota_transfer, vrefl=0.0):
        self.rail, self.vrefl = rail, vrefl
        self.rise_s, self.fall_s = rise_s, fall_s
        self.up_ohm, self.down_ohm, self.ladder_ohm = up_ohm, down_ohm, ladder_ohm
        self.levels = np.asarray(levels, dtype=float)
        self.drops = np.asarray(drops, dtype=float)
        self.offsets = np.asarray(offsets, dtype=float)
        self.ladder_transfer = np.asarray(ladder_transfer, dtype=complex)
        self.ota_transfer = np.asarray(ota_transfer, dtype=complex)
        values = [rail, rise_s, fall_s, up_ohm, down_ohm, ladder_ohm]
        if not all(math.isfinite(value) for value in values) or min(rail, up_ohm, down_ohm, ladder_ohm) <= 0:
            raise ModelError("a block figure is missing, not finite or not positive")
        if not 0 <= vrefl < rail:
            raise ModelError(f"vrefl {vrefl} V is not from 0 V to below the rail {rail} V")
        if len(self.levels) < 2 or not (len(self.levels) == len(self.drops) == len(self.offsets)):
            raise ModelError("the buffer needs its drop and offset at two levels or more")
        if np.any(np.diff(self.levels) <= 0):
            raise ModelError("the buffer's levels must rise")
        if len(self.ladder_transfer) != len(self.ota_transfer) or len(self.ladder_transfer) == 0:
            raise ModelError("the ladder's and OTA's transfers must cover the same harmonics")

    def on_rail(self, rail):
        """The same blocks on another rail, with their edges, resistances, drop and offset kept,
        as for a part whose rail is off its nominal value."""
        other = copy.copy(self)
        other.rail = rail
        if not self.vrefl < rail:
            raise ModelError(f"the rail {rail} V is not above vrefl {self.vrefl} V")
        return other

    @property
    def span(self):
        return self.rail - self.vrefl

    @property
    def transfer(self):
        return self.ladder_transfer * self.ota_transfer


def output_v(code, trim_word, blocks, gain=0, fine=0):
    """The settled output: vrefl plus the code's share of the span, moved by the driver's edges
    and resistances, less the ladder's drop, plus the buffer's offset at that level."""
    level = blocks.vrefl + blocks.span * effective(code, trim_word, gain, fine) / CODES
    drive = (level + edge_error_v(code, trim_word, blocks.rise_s, blocks.fall_s, blocks.span,
                                  gain=gain, fine=fine)
             + resistance_error_v(code, trim_word, blocks.up_ohm, blocks.down_ohm, blocks.ladder_ohm,
                                  blocks.span, gain, fine))
    drop = np.interp(drive, blocks.levels, blocks.drops)
    offset = np.interp(drive, blocks.levels, blocks.offsets)
    return float(drive - drop + offset)


def error_lsb(code, trim_word, blocks, gain=0, fine=0, line=None):
    """Output error against the code's ideal level on the line (low, high), by default the
    window from vrefl to the rail, in LSB of that line."""
    low, high = (blocks.vrefl, blocks.rail) if line is None else line
    return trim.error_lsb(output_v(code, trim_word, blocks, gain, fine), code, high, low)


# TRIM AND LINEARITY

def tester_text(blocks, gain_probes=False, line=None):
    """The production readings of the model part as a tester writes them: code 128 at trim 0
    and +8 and, with the gain probes, codes 32 and 224 at gain 0 and +32, with the target line
    (low, high) when one is given."""
    keys = trim.PRODUCTION if gain_probes else trim.OFFSET_PROBE
    volts = {key: output_v(key[0], key[1], blocks, key[2], key[3]) for key in keys}
    return trim.tester_text(blocks.rail, blocks.vrefl, volts, line)


def trim_word(blocks, line=None):
    """The product trim routine's offset word, from the model's own readings at code 128."""
    return trim.trim_word(tester_text(blocks, line=line), blocks.vrefl)


def trim_words(blocks, line=None):
    """The product trim routine's trim, fine and gain words, from the model's own readings."""
    return trim.trim_words(tester_text(blocks, True, line), blocks.vrefl)


def error_curve(blocks, codes, words=(0, 0, 0), line=None):
    """The error at each code with the words (trim, fine, gain), against the line (low, high)."""
    trim_word, fine, gain = words
    return [error_lsb(code, trim_word, blocks, gain, fine, line) for code in codes]


def worst_error(blocks, codes, words=(0, 0, 0), line=None):
    """The largest error over the codes with the words (trim, fine, gain), and its code."""
    errors = list(zip(error_curve(blocks, codes, words, line), codes))
    if not errors:
        raise ModelError("no codes to judge")
    return max(errors, key=lambda item: abs(item[0]))


def inl_lsb(blocks, codes=range(32, 225), line=None):
    """The trim word, and the largest error after trim over the codes against the line (low,
    high), by default the window, with its code."""
    word = trim_word(blocks, line)
    return (word, *worst_error(blocks, codes, (word, 0, 0), line))


def inl_three_lsb(blocks, codes=range(32, 225), line=None):
    """The three words, and the largest error after the three trims over the codes against the
    line (low, high), by default the window, with its code."""
    chosen = trim_words(blocks, line)
    words = (chosen.trim, chosen.fine, chosen.gain)
    return (words, *worst_error(blocks, codes, words, line))


# NOISE

def integrated_noise_v(frequencies, density):
    """Root of the integrated output noise power, from a spectral density in V per root Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 2 or len(frequencies) != len(density) or np.any(np.diff(frequencies) <= 0):
        raise ModelError("the noise spectrum needs two or more rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the noise density is not finite and positive")
    return float(np.sqrt(trapezoid(density ** 2, frequencies)))


def noise_share(contributions, names):
    """The share of the output noise power that the named devices give, from each device's
    integrated noise in volts."""
    if not contributions:
        raise ModelError("no noise contributions")
    power = {name: value ** 2 for name, value in contributions.items()}
    total = sum(power.values())
    if total <= 0 or not math.isfinite(total):
        raise ModelError("the noise contributions add up to no power")
    return sum(value for name, value in power.items() if name in names) / total
