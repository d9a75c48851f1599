"""Production trim of the MDAC capacitor mismatch Delta from a TRIM_MODE capture."""

from dataclasses import dataclass
import math
import pathlib
import sys

import numpy as np

VREF = 0.5
SAMPLING_UNITS = 240
FULL_SCALE_LSB = 2 * SAMPLING_UNITS
LSB_PRIME = VREF / FULL_SCALE_LSB

PERIOD = 16383
LEVELS_PER_SIDE = 8
STEP_LSB = 1.125
BAND = (0.55, 0.70)
BAND_CENTRE = 0.625

WORD_BITS = 10
WORD_SCALE = 2 ** 15
WORD_MIN = -(2 ** (WORD_BITS - 1))
WORD_MAX = 2 ** (WORD_BITS - 1) - 1

OFFSET_BUDGET_V = 16.1e-3
MODE_OFFSET_V = 100e-6
OUTLIER_SIGMAS = 5.0
PLAN_MATCH_V = 1e-6


class TrimError(ValueError):
    """A capture that the trim procedure refuses."""


class CaptureFormatError(TrimError):
    """A capture file that is missing or does not parse."""


class ShortLevelError(TrimError):
    """A level held for less than one LFSR period."""


class LevelPlanError(TrimError):
    """The captured levels are not those of the level plan."""


class WindowError(TrimError):
    """A level whose mean code lies outside its side's window."""


class ModeError(TrimError):
    """A level that lacks conversions in one of the two CFCS modes."""


class OutlierError(TrimError):
    """The two sides' estimates disagree by more than offsets and noise allow."""


class WordRangeError(TrimError):
    """An estimate that DELTA_TRIM cannot hold."""


@dataclass(frozen=True)
class LevelCapture:
    nominal: float
    dout: np.ndarray
    test_out: np.ndarray


@dataclass(frozen=True)
class LevelResult:
    nominal: float
    side: int
    count_a: int
    count_b: int
    mean_a: float
    mean_b: float
    difference: float
    distance: float
    delta: float


@dataclass(frozen=True)
class TrimResult:
    delta: float
    word: int
    word_bits: int
    delta_positive: float
    delta_negative: float
    tolerance: float
    levels: tuple


def level_plan(per_side=LEVELS_PER_SIDE, vref=VREF):
    """Nominal DC levels in volts, in the order the tester applies them."""
    lsb = vref / FULL_SCALE_LSB
    centre = BAND_CENTRE * FULL_SCALE_LSB
    magnitudes = [(centre + (j - (per_side - 1) / 2) * STEP_LSB) * lsb for j in range(per_side)]
    low, high = BAND[0] * vref, BAND[1] * vref
    if magnitudes[0] < low or magnitudes[-1] > high:
        raise ValueError(f"{per_side} steps of {STEP_LSB} LSB' do not fit the band")

    # alternate the sides so that a slow drift of the offsets reaches both sides alike
    plan = []
    for magnitude in magnitudes:
        plan.extend([magnitude, -magnitude])
    return plan


def delta_from_caps(c1p, c2p, c1n, c2n):
    """Reference Delta of the capacitor bench: the mean of the two sides' C1/C2, less one."""
    values = (c1p, c2p, c1n, c2n)
    if not all(isinstance(c, (int, float)) and math.isfinite(c) and c > 0 for c in values):
        raise ValueError(f"capacitances must be positive and finite: {values}")
    return (c1p / c2p + c1n / c2n) / 2 - 1


def delta_word(delta):
    """Signed DELTA_TRIM (Delta x 2^15, rounded half up); a Delta it cannot hold is refused."""
    if not math.isfinite(delta):
        raise WordRangeError(f"Delta is not finite: {delta}")
    word = math.floor(delta * WORD_SCALE + 0.5)
    if not WORD_MIN <= word <= WORD_MAX:
        raise WordRangeError(
            f"Delta {100 * delta:+.4f} % is outside DELTA_TRIM's "
            f"{100 * WORD_MIN / WORD_SCALE:+.4f} % to {100 * WORD_MAX / WORD_SCALE:+.4f} %"
        )
    return word


def parse_capture(text):
    """Levels of a capture text, each with its DOUT and TEST_OUT arrays."""
    levels = []
    nominal = None
    douts, modes = [], []

    def close():
        if nominal is not None:
            dout = np.array(douts, dtype=np.int64)
            levels.append(LevelCapture(nominal, dout, np.array(modes, dtype=np.int64)))

    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "level":
            try:
                value = float(fields[1]) if len(fields) == 2 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CaptureFormatError(f"line {number}: unreadable level line {line!r}")
            close()
            nominal, douts, modes = value, [], []
            continue

        readable = len(fields) == 2 and fields[0].isascii() and fields[0].isdigit()
        if not readable or fields[1] not in ("0", "1"):
            raise CaptureFormatError(f"line {number}: unreadable conversion line {line!r}")
        if nominal is None:
            raise CaptureFormatError(f"line {number}: conversion before the first level line")
        dout = int(fields[0])
        if dout > 4095:
            raise CaptureFormatError(f"line {number}: DOUT {dout} out of range")
        douts.append(dout)
        modes.append(int(fields[1]))

    close()
    if not levels:
        raise CaptureFormatError("no level in the capture")
    return levels


def read_capture(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaptureFormatError(f"cannot read capture {path}: {error}") from error
    return parse_capture(text)


def _delta(ratio):
    # For an ideal stage the mode difference over the mean distance from D VREF is exactly
    # Delta / (1 + Delta / 2), not Delta, so the ratio is converted back.
    return ratio / (1 - ratio / 2)


def _window(side):
    low, high = BAND[0] * FULL_SCALE_LSB, BAND[1] * FULL_SCALE_LSB
    return (low, high) if side > 0 else (-high, -low)


def _judge_level(level):
    side = 1 if level.nominal > 0 else -1
    count = level.dout.size
    if count < PERIOD:
        raise ShortLevelError(
            f"level {level.nominal:+.6f} V holds {count} conversions, not {PERIOD}"
        )

    mode_a = level.dout[level.test_out == 0]
    mode_b = level.dout[level.test_out == 1]
    if mode_a.size < 2 or mode_b.size < 2:
        raise ModeError(
            f"level {level.nominal:+.6f} V has {mode_a.size} conversions in mode A "
            f"and {mode_b.size} in mode B"
        )

    # X = (DOUT - 2048) / 4 in LSB' while DELTA_TRIM = 0
    mean_a = (mode_a.mean() - 2048) / 4
    mean_b = (mode_b.mean() - 2048) / 4
    centre = (mean_a + mean_b) / 2
    low, high = _window(side)
    if not low <= centre <= high:
        raise WindowError(
            f"level {level.nominal:+.6f} V has a mean code of {centre:+.2f} LSB', "
            f"outside its window {low:+.1f} to {high:+.1f} LSB'"
        )

    difference = float(mean_a - mean_b)
    distance = float(centre) - FULL_SCALE_LSB * side
    result = LevelResult(
        nominal=level.nominal,
        side=side,
        count_a=int(mode_a.size),
        count_b=int(mode_b.size),
        mean_a=float(mean_a),
        mean_b=float(mean_b),
        difference=difference,
        distance=distance,
        delta=_delta(difference / distance),
    )
    variance = (mode_a.var(ddof=1) / mode_a.size + mode_b.var(ddof=1) / mode_b.size) / 16
    spread = (mode_a.var() + mode_b.var()) / 32
    return result, variance, spread


def _check_plan(levels, plan):
    captured = sorted(level.nominal for level in levels)
    planned = sorted(plan)
    for side, name in ((1, "positive"), (-1, "negative")):
        have = sum(1 for v in captured if v * side > 0)
        need = sum(1 for v in planned if v * side > 0)
        if have < need:
            raise LevelPlanError(f"{have} {name} levels in the capture, the plan has {need}")
    matched = len(captured) == len(planned) and all(
        abs(a - b) <= PLAN_MATCH_V for a, b in zip(captured, planned)
    )
    if not matched:
        raise LevelPlanError("the captured levels are not the plan's levels")


def _quantization_allowance(spread):
    # Without noise a set of eight steps still leaves each mode's mean up to 1/16 LSB' off, which
    # the noise then shrinks like the sawtooth's eighth harmonic. The noise is taken as the code
    # spread less 1/12, which underestimates it, so the allowance errs on the large side.
    sigma_squared = max(spread - 1 / 12, 0.0)
    return 2 * (1 / 16) * math.exp(-2 * math.pi ** 2 * 64 * sigma_squared)


def estimate(levels, plan=None):
    """TrimResult of a parsed capture, or a TrimError that names the reason for refusal."""
    if plan is None:
        plan = level_plan()
    judged = [_judge_level(level) for level in levels]
    _check_plan(levels, plan)

    # set means of each side
    sets = {}
    for side in (1, -1):
        rows = [entry for entry in judged if entry[0].side == side]
        count = len(rows)
        difference = sum(r.difference for r, _, _ in rows) / count
        distance = sum(r.distance for r, _, _ in rows) / count
        variance = sum(v for _, v, _ in rows) / count ** 2
        spread = sum(s for _, _, s in rows) / count
        sets[side] = (difference, distance, variance, _quantization_allowance(spread))

    # An offset after the MDAC that both modes share (the SAR comparator's) adds to each side's
    # distance but not to its difference, so Delta is taken from the change between the sides,
    # where that offset drops out.
    (d_pos, u_pos, var_pos, q_pos), (d_neg, u_neg, var_neg, q_neg) = sets[1], sets[-1]
    delta = _delta((d_pos - d_neg) / (u_pos - u_neg))

    # The sides may differ by what such an offset within the over-range, the quantization left
    # over a set and five sigma of noise can give, and by an MDAC offset that differs between
    # the modes (their switches inject different charge). That one adds the same difference to
    # every level, so it moves the two sides' estimates in opposite senses and drops out of
    # Delta. MODE_OFFSET_V is residue-referred, about three times the largest seen in the
    # characterised mismatch samples (34 uV). More than all that refuses the whole capture.
    ratio = (d_pos - d_neg) / (u_pos - u_neg)
    ratio_pos, ratio_neg = d_pos / u_pos, d_neg / u_neg
    offset_lsb = OFFSET_BUDGET_V / LSB_PRIME
    mode_offset_lsb = MODE_OFFSET_V / (2 * LSB_PRIME)
    tolerance = (
        (abs(ratio) * offset_lsb + q_pos + mode_offset_lsb) / abs(u_pos)
        + (abs(ratio) * offset_lsb + q_neg + mode_offset_lsb) / abs(u_neg)
        + OUTLIER_SIGMAS * math.sqrt(var_pos / u_pos ** 2 + var_neg / u_neg ** 2)
    )
    if abs(ratio_pos - ratio_neg) > tolerance:
        raise OutlierError(
            f"positive side {100 * ratio_pos:+.4f} %, negative side {100 * ratio_neg:+.4f} %, "
            f"{100 * abs(ratio_pos - ratio_neg):.4f} % apart, {100 * tolerance:.4f} % allowed"
        )

    word = delta_word(delta)
    return TrimResult(
        delta=float(delta),
        word=word,
        word_bits=word & (2 ** WORD_BITS - 1),
        delta_positive=float(_delta(ratio_pos)),
        delta_negative=float(_delta(ratio_neg)),
        tolerance=float(tolerance),
        levels=tuple(r for r, _, _ in judged),
    )


def trim(path, plan=None):
    """TrimResult of a capture file."""
    return estimate(read_capture(path), plan)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m ikatrim.trim CAPTURE", file=sys.stderr)
        return 2
    try:
        result = trim(args[0])
    except TrimError as error:
        print(f"trim refused: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"delta_pct = {100 * result.delta:.5f}")
    print(f"delta_positive_pct = {100 * result.delta_positive:.5f}")
    print(f"delta_negative_pct = {100 * result.delta_negative:.5f}")
    print(f"delta_trim = {result.word}")
    print(f"delta_trim_bits = {result.word_bits:010b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
