"""Code-density test of a sine record on the 10-bit code DOUT[11:2]."""

from dataclasses import dataclass
import math
import sys

import numpy as np

from ikatrim.spectrum import RecordError, check_codes, read_record

CODES = 1024
FULL_SCALE_CODES = (32, 991)
EDGE_CODES = 3
MIN_MEAN_COUNT = 100


class DensityError(RecordError):
    """A record whose code density cannot be judged."""


@dataclass(frozen=True)
class Density:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    offset: float
    amplitude: float

    @property
    def worst_dnl(self):
        """Largest |DNL| in LSB, with its code."""
        index = int(np.argmax(np.abs(self.dnl)))
        return float(abs(self.dnl[index])), int(self.codes[index])

    @property
    def worst_inl(self):
        index = int(np.argmax(np.abs(self.inl)))
        return float(abs(self.inl[index])), int(self.codes[index])


def judged_codes(histogram):
    """First and last code that the test judges.

    A code is judged when it lies within the full-scale codes (512 +- 480, so the over-range
    codes are left out) and at least EDGE_CODES codes inside the lowest and highest codes that
    the record reaches, where the sine's extremes and the noise around them leave too few or
    distorted counts.
    """
    reached = np.nonzero(histogram)[0]
    if reached.size == 0:
        raise DensityError("empty record")
    first = max(FULL_SCALE_CODES[0], int(reached[0]) + EDGE_CODES)
    last = min(FULL_SCALE_CODES[1], int(reached[-1]) - EDGE_CODES)
    if last < first:
        raise DensityError(f"the record reaches codes {reached[0]} to {reached[-1]} only")
    return first, last


def code_density(dout):
    """DNL and INL in LSB per judged code of a sine record of 12-bit DOUT codes."""
    codes = check_codes(dout) >> 2
    histogram = np.bincount(codes, minlength=CODES)
    samples = codes.size
    first, last = judged_codes(histogram)

    judged = np.arange(first, last + 1)
    inside = histogram[first:last + 1].sum()
    if inside < MIN_MEAN_COUNT * judged.size:
        raise DensityError(
            f"{inside} samples over {judged.size} judged codes, at least {MIN_MEAN_COUNT} a code "
            "are needed"
        )

    # Transition levels follow from the sine's distribution function: the transition into code
    # k lies at offset - amplitude cos(pi below / samples), where below counts the samples
    # under k. Offset and amplitude come from the counts beyond the judged codes at each end,
    # which places the first and last judged transitions on their ideal levels.
    below = np.concatenate(([0], np.cumsum(histogram)))[first:last + 2]
    shape = -np.cos(np.pi * below / samples)
    if not shape[-1] > shape[0]:
        raise DensityError("no spread of codes to judge")
    amplitude = (last + 1 - first) / (shape[-1] - shape[0])
    offset = first - amplitude * shape[0]
    transitions = offset + amplitude * shape

    dnl = np.diff(transitions) - 1
    inl = (transitions[:-1] + transitions[1:]) / 2 - (judged + 0.5)
    return Density(codes=judged, dnl=dnl, inl=inl, offset=offset, amplitude=amplitude)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m ikatrim.density RECORD", file=sys.stderr)
        return 2
    try:
        result = code_density(read_record(args[0]))
    except RecordError as error:
        print(f"code density refused: {error}", file=sys.stderr)
        return 1
    dnl, dnl_code = result.worst_dnl
    inl, inl_code = result.worst_inl
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"dnl_code = {dnl_code}")
    print(f"inl_lsb = {inl:.3f}")
    print(f"inl_code = {inl_code}")
    print(f"judged_codes = {result.codes[0]} to {result.codes[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
