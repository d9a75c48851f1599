"""Reference, common-mode and input loads of the whole-macro transistor bench."""

from dataclasses import dataclass
import math
import re

from ikatrim.conversion import CaptureError

PINS = ("vrefp", "vrefn", "vcm")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LOAD = re.compile(rf"^load\s+(\w+)\s+({_NUMBER})\s*$")
_CHARGE = re.compile(rf"^input_charge\s+(\d+)\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s*$")


@dataclass(frozen=True)
class InputCharge:
    index: int
    net_p: float
    net_n: float
    moved_p: float
    moved_n: float


@dataclass(frozen=True)
class Loads:
    currents: dict
    charges: list

    def worst_net(self):
        """Largest net charge of either input in one conversion, with its conversion."""
        worst = max(self.charges, key=lambda c: max(abs(c.net_p), abs(c.net_n)))
        return max(abs(worst.net_p), abs(worst.net_n)), worst

    def worst_moved(self):
        """Largest charge moved through either input source in one conversion."""
        worst = max(self.charges, key=lambda c: max(c.moved_p, c.moved_n))
        return max(worst.moved_p, worst.moved_n), worst


def parse_loads(text, expected, first=0):
    """Mean pin currents and the input charges of conversions first + 1 to first + expected - 1.

    The deck prints each source's own current, which is negative while the source delivers, so
    both are turned into the current and charge drawn from the source.
    """
    currents = {}
    charges = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("load"):
            match = _LOAD.match(stripped)
            if not match or match.group(1) not in PINS:
                raise CaptureError(f"unreadable load line: {stripped!r}")
            if match.group(1) in currents:
                raise CaptureError(f"{match.group(1)} is given twice")
            currents[match.group(1)] = -float(match.group(2))
        elif stripped.startswith("input_charge"):
            match = _CHARGE.match(stripped)
            if not match:
                raise CaptureError(f"unreadable input charge line: {stripped!r}")
            index = int(match.group(1))
            net_p, net_n, moved_p, moved_n = (float(value) for value in match.groups()[1:])
            if moved_p < 0 or moved_n < 0:
                raise CaptureError(f"negative charge moved in conversion {index}")
            charges.append(InputCharge(index, -net_p, -net_n, moved_p, moved_n))

    missing = [pin for pin in PINS if pin not in currents]
    if missing:
        raise CaptureError(f"no load line for {', '.join(missing)}")
    indices = sorted(charge.index for charge in charges)
    if indices != list(range(first + 1, first + expected)):
        raise CaptureError(
            f"expected input charges of conversions {first + 1}..{first + expected - 1}, found {indices}"
        )
    values = list(currents.values())
    values += [v for c in charges for v in (c.net_p, c.net_n, c.moved_p, c.moved_n)]
    if not all(math.isfinite(value) for value in values):
        raise CaptureError("non-finite load value")
    return Loads(currents, sorted(charges, key=lambda c: c.index))


def parse_load_parts(texts, counts):
    """Loads of a bench run in parts: the pins' currents as the mean of the parts' means weighted
    by their windows, and the input charges of every part."""
    if not texts or len(texts) != len(counts):
        raise CaptureError(f"{len(texts)} part logs for {len(counts)} parts")
    parts, first = [], 0
    for text, count in zip(texts, counts):
        parts.append(parse_loads(text, count, first=first))
        first += count
    currents = {pin: sum(part.currents[pin] * count for part, count in zip(parts, counts)) / first
                for pin in PINS}
    return Loads(currents, [charge for part in parts for charge in part.charges])
