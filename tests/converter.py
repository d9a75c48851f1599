"""Behavioural 1.5-bit + 9-bit converter with the logic's correction, for the tests only."""

from dataclasses import dataclass, field
import functools

import numpy as np

VREF = 0.5
LSB_PRIME = VREF / 480
PERIOD = 16383


@functools.lru_cache(maxsize=1)
def _lfsr_period():
    # x^14 + x^13 + x^12 + x^2 + 1 from state 1, one step a conversion, mode bit = state[13]
    state = 1
    bits = np.empty(PERIOD, dtype=np.int64)
    for k in range(PERIOD):
        bits[k] = (state >> 13) & 1
        feedback = ((state >> 13) ^ (state >> 12) ^ (state >> 11) ^ (state >> 1)) & 1
        state = ((state << 1) & 0x3FFF) | feedback
    if state != 1:
        raise AssertionError("the LFSR is not maximal length")
    return bits


def lfsr_modes(count, start=0):
    """TEST_OUT of count conversions in trim mode (1 = mode B), from conversion start on."""
    period = _lfsr_period()
    return period[(start + np.arange(count)) % PERIOD]


@dataclass
class Converter:
    delta: float = 0.0
    mdac_offset: float = 0.0
    sar_offset: float = 0.0
    threshold_low: float = -VREF / 4
    threshold_high: float = VREF / 4
    noise_rms: float = 0.0
    seed: int = 1
    vref: float = VREF
    rng: np.random.Generator = field(init=False, repr=False)

    def __post_init__(self):
        self.rng = np.random.default_rng(self.seed)

    def raw(self, vin, modes):
        """Sub-ADC decision D and SAR word S for each input in volts (modes: 1 = mode B)."""
        vin = np.asarray(vin, dtype=float)
        modes = np.broadcast_to(np.asarray(modes, dtype=np.int64), vin.shape)
        if self.noise_rms > 0:
            vin = vin + self.rng.normal(0.0, self.noise_rms, vin.shape)

        d = np.where(vin > self.threshold_high, 1, np.where(vin < self.threshold_low, -1, 0))

        # mode A has C2 in feedback, mode B swaps C1 and C2
        ratio = np.where(modes == 1, 1 / (1 + self.delta), 1 + self.delta)
        residue = (1 + ratio) * (vin + self.mdac_offset) - ratio * d * self.vref

        # K = 240 of 256 units, so S - 255.5 is the residue referred to the input in LSB'
        level = residue * 240 / self.vref + 256 + self.sar_offset * 480 / self.vref
        s = np.clip(np.floor(level), 0, 511).astype(np.int64)
        return d, s, modes

    def convert(self, vin, modes, word=0, fraction_bits=2):
        """DOUT with two fraction bits, or the 10-bit code rounded from the same sum."""
        d, s, modes = self.raw(vin, modes)

        # X = 240 D + S - 255.5 and X_corrected = X - m (Delta / 2) (S - 255.5 - 240 D) with
        # Delta = word / 2^15 and m = +1 in mode A, so 4 X_corrected + 2048 = n / 2^15 exactly
        m = np.where(modes == 1, -1, 1)
        n = (960 * d + 4 * s + 1026) * 2 ** 15 - m * word * (2 * s - 511 - 480 * d)

        shift = 15 + 2 - fraction_bits
        return (n + 2 ** (shift - 1)) >> shift


def capture_blocks(converter, levels, conversions=PERIOD, word=0):
    """One (level, DOUT, TEST_OUT) block a level, with the LFSR running on across levels."""
    blocks = []
    start = 0
    for level in levels:
        modes = lfsr_modes(conversions, start)
        dout = converter.convert(np.full(conversions, level), modes, word)
        blocks.append((level, dout, modes))
        start += conversions
    return blocks


@functools.lru_cache(maxsize=1)
def _conversion_lines():
    return np.array([f"{code} {mode}" for code in range(4096) for mode in (0, 1)])


def format_capture(blocks):
    lines = _conversion_lines()
    parts = ["# behavioural converter"]
    for level, dout, modes in blocks:
        parts.append(f"level {level:.9f}")
        if len(dout):
            parts.append("\n".join(lines[2 * np.asarray(dout) + np.asarray(modes)].tolist()))
    return "\n".join(parts) + "\n"


def sine(samples, amplitude, cycles_per_sample, phase=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * cycles_per_sample * np.arange(samples) + phase)
