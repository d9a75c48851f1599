"""SNDR of a sine record of output codes."""

from dataclasses import dataclass
import functools
import math
import pathlib
import sys

import numpy as np

CODE_BITS = 12
RECORD_SAMPLES = 2 ** 14
KAISER_BETA = 20.0


class RecordError(ValueError):
    """A record of output codes that cannot be judged."""


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    signal_bin: int
    lobe_bins: int
    power: np.ndarray

    @property
    def frequency(self):
        """Bin frequencies as fractions of fs."""
        return np.arange(self.power.size) / (2 * (self.power.size - 1))

    def dbfs(self, bits=CODE_BITS):
        """Power of each bin against a full-scale sine of the code range."""
        full_scale = 2.0 ** (bits - 1)
        return 10 * np.log10(np.maximum(self.power, 1e-30) / (full_scale ** 2 / 2))


def check_codes(codes, bits=CODE_BITS):
    """Codes as an int64 array; anything but integers within the code range fails."""
    try:
        values = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise RecordError(f"codes are not an array: {error}") from error
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"expected a non-empty list of codes, got shape {values.shape}")
    if values.dtype.kind not in "iuf":
        raise RecordError(f"codes of type {values.dtype} are not numbers")
    whole = values.dtype.kind != "f" or (
        np.all(np.isfinite(values)) and np.all(values == np.round(values))
    )
    if not whole:
        raise RecordError("codes that are not whole numbers")
    if values.min() < 0 or values.max() >= 2 ** bits:
        raise RecordError(f"codes outside 0 to {2 ** bits - 1}")
    return values.astype(np.int64)


def parse_record(text, bits=CODE_BITS):
    """Codes of a record written one unsigned integer a line, with # comments."""
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        if not (stripped.isascii() and stripped.isdigit()):
            raise RecordError(f"line {number}: unreadable code {stripped!r}")
        codes.append(int(stripped))
    if not codes:
        raise RecordError("no codes in the record")
    return check_codes(codes, bits)


def read_record(path, bits=CODE_BITS):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read record {path}: {error}") from error
    return parse_record(text, bits)


@functools.lru_cache(maxsize=8)
def main_lobe_bins(samples, beta=KAISER_BETA):
    """Half-width of the window's main lobe in bins, its first null rounded up."""
    oversampling = 16
    window = np.kaiser(samples, beta)
    magnitude = np.abs(np.fft.rfft(window, oversampling * samples))
    rising = np.nonzero(np.diff(magnitude) > 0)[0]
    if rising.size == 0:
        raise RecordError("the window's transform has no null")
    return math.ceil(rising[0] / oversampling)


def sndr(codes, samples=RECORD_SAMPLES, beta=KAISER_BETA, bits=CODE_BITS):
    """Spectrum of a sine record with its SNDR in dB and the signal's bin."""
    values = check_codes(codes, bits)
    if values.size != samples:
        raise RecordError(f"record of {values.size} codes, expected {samples}")

    # one-sided power per bin, so that the signal's lobe sums to the sine's power
    window = np.kaiser(samples, beta)
    transform = np.fft.rfft((values - values.mean()) * window)
    power = 2 * np.abs(transform) ** 2 / (samples * np.sum(window ** 2))
    power[0] /= 2
    power[-1] /= 2

    lobe = main_lobe_bins(samples, beta)
    if power.size <= 2 * lobe + 2:
        raise RecordError(f"record of {samples} codes is too short for the window")

    # signal and its main lobe, beyond the DC lobe
    signal_bin = lobe + 1 + int(np.argmax(power[lobe + 1:]))
    low, high = max(signal_bin - lobe, lobe + 1), min(signal_bin + lobe, power.size - 1)
    signal = power[low:high + 1].sum()

    noise_bins = np.ones(power.size, dtype=bool)
    noise_bins[:lobe + 1] = False
    noise_bins[low:high + 1] = False
    noise = power[noise_bins].sum()
    if not (signal > 0 and noise > 0):
        raise RecordError(f"no signal or no noise to compare (signal {signal}, noise {noise})")

    return Spectrum(
        sndr_db=10 * math.log10(signal / noise),
        signal_bin=signal_bin,
        lobe_bins=lobe,
        power=power,
    )


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m ikatrim.spectrum RECORD", file=sys.stderr)
        return 2
    try:
        result = sndr(read_record(args[0]))
    except RecordError as error:
        print(f"spectrum refused: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"signal_bin = {result.signal_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
