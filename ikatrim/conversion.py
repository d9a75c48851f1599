"""Static conversion error of the whole-macro transistor bench."""

from dataclasses import dataclass
import math
import pathlib
import re

SAMPLING_UNITS = 240
MID_CODE = 512

# the whole-macro bench runs its eight inputs as this many parts side by side
PARTS = 4
INPUTS = 8


def part_counts(conversions=INPUTS, parts=PARTS):
    """Conversions of each part: as many as the first parts can take, the rest in the last."""
    each = -(-conversions // parts)
    counts = [min(each, conversions - k * each) for k in range(parts)]
    if min(counts) < 1:
        raise ValueError(f"{conversions} conversions do not make {parts} parts")
    return counts


class CaptureError(ValueError):
    """A bench log that cannot be judged."""


@dataclass(frozen=True)
class Conversion:
    index: int
    mode: str
    vin: float
    dout: int
    residue: float


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CONVERSION = re.compile(
    rf"^conversion\s+(\d+)\s+([AB])\s+({_NUMBER})\s+(\d+)\s+({_NUMBER})\s*$"
)
_VREF = re.compile(rf"^vref_v\s*=\s*({_NUMBER})\s*$")


def ideal_code(vin, vref):
    """Ten-bit code of the plan's transfer, unrounded: 512 + 2 K VIN / VREF."""
    return MID_CODE + 2 * SAMPLING_UNITS * vin / vref


def code_error(conversion, vref):
    """|DOUT / 4 - ideal| in output LSB'."""
    return abs(conversion.dout / 4 - ideal_code(conversion.vin, vref))


def parse_log(text, expected, first=0):
    """Conversions first to first + expected - 1 and VREF from a bench log; any unreadable or
    missing line fails."""
    conversions = []
    vref = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("conversion"):
            match = _CONVERSION.match(stripped)
            if not match:
                raise CaptureError(f"unreadable conversion line: {stripped!r}")
            index, mode, vin, dout, residue = match.groups()
            if int(dout) > 4095:
                raise CaptureError(f"code out of range: {stripped!r}")
            conversions.append(
                Conversion(int(index), mode, float(vin), int(dout), float(residue))
            )
        elif stripped.startswith("vref_v"):
            match = _VREF.match(stripped)
            if not match:
                raise CaptureError(f"unreadable reference line: {stripped!r}")
            vref = float(match.group(1))

    if vref is None or not math.isfinite(vref) or vref <= 0:
        raise CaptureError("no usable vref_v line")
    indices = sorted(c.index for c in conversions)
    if indices != list(range(first, first + expected)):
        raise CaptureError(f"expected conversions {first}..{first + expected - 1}, found {indices}")
    for conversion in conversions:
        if not (math.isfinite(conversion.vin) and math.isfinite(conversion.residue)):
            raise CaptureError(f"non-finite value in conversion {conversion.index}")
    return sorted(conversions, key=lambda c: c.index), vref


def part_logs(folder, parts=PARTS):
    """The logs of a whole-macro run's parts, part0/run.log onwards; a missing one fails."""
    return [(pathlib.Path(folder) / f"part{k}" / "run.log").read_text(errors="replace")
            for k in range(parts)]


def parse_parts(texts, counts):
    """Conversions of a bench run in parts, part k holding counts[k] conversions after those of
    the parts before it, and VREF as the mean of the parts' means weighted by their windows."""
    if not texts or len(texts) != len(counts):
        raise CaptureError(f"{len(texts)} part logs for {len(counts)} parts")
    conversions, weighted, first = [], 0.0, 0
    for text, count in zip(texts, counts):
        found, vref = parse_log(text, count, first=first)
        conversions += found
        weighted += vref * count
        first += count
    return conversions, weighted / first


def worst_code_error(conversions, vref):
    """Largest code error over the conversions, with the conversion that gives it."""
    if not conversions:
        raise CaptureError("no conversions")
    worst = max(conversions, key=lambda c: code_error(c, vref))
    return code_error(worst, vref), worst


def offset_removed_errors(conversions, vref):
    """Mean code error (the sample's offset, signed) and the largest error left once it is removed."""
    if not conversions:
        raise CaptureError("no conversions")
    errors = [c.dout / 4 - ideal_code(c.vin, vref) for c in conversions]
    offset = sum(errors) / len(errors)
    worst = max(range(len(conversions)), key=lambda i: abs(errors[i] - offset))
    return offset, abs(errors[worst] - offset), conversions[worst]
