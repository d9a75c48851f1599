"""Runs of the real-number model with the logic in Verilator, and their output files."""

from dataclasses import dataclass
import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "ikatrimadc_run"

SAMPLE_RATE = 250e3
LFSR_PERIOD = 16383
TEST_FREQUENCY = SAMPLE_RATE / math.sqrt(101)


class ModelRunError(RuntimeError):
    """A model run that failed or left output that cannot be read."""


@dataclass(frozen=True)
class Record:
    dout: int
    test_out: int
    d: int
    s: int
    residue: float


@dataclass
class Level:
    vin: float
    records: list


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LEVEL = re.compile(rf"^level\s+({_NUMBER})$")
_RECORD = re.compile(rf"^(\d+)\s+([01])\s+(-1|0|1)\s+(\d+)\s+({_NUMBER})$")


def build():
    """Builds the Verilator binary if its sources changed."""
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "model-sim"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    if result.returncode != 0 or not BINARY.exists():
        raise ModelRunError(f"make model-sim failed:\n{result.stdout}{result.stderr}")
    return BINARY


def write_levels(path, levels):
    if not levels:
        raise ModelRunError("no input levels")
    with open(path, "w") as handle:
        for level in levels:
            if not math.isfinite(level):
                raise ModelRunError(f"input level {level} is not finite")
            handle.write(f"{level:.12g}\n")
    return pathlib.Path(path)


def run(
    params,
    out,
    *,
    levels=None,
    sine=None,
    hold=LFSR_PERIOD,
    skip=2,
    delta_trim=0,
    trim_mode=False,
    mode_b=False,
    seed=None,
    trim_format=False,
    binary=None,
):
    """One run of the binary; seed None turns every noise off.

    levels is a list of DC inputs (VIN in volts), each held for skip + hold conversions of which
    hold are written; sine is (amplitude, frequency, conversions), amplitude being the
    differential peak in volts.
    """
    binary = pathlib.Path(binary) if binary else BINARY
    if not binary.exists():
        raise ModelRunError(f"{binary} is missing (make model-sim)")
    out = pathlib.Path(out).resolve()
    if (levels is None) == (sine is None):
        raise ModelRunError("give either levels or a sine")
    if not -512 <= delta_trim <= 511:
        raise ModelRunError(f"delta_trim {delta_trim} is outside -512..511")

    arguments = [
        str(binary),
        f"+model_params={pathlib.Path(params).resolve()}",
        f"+out={out}",
        f"+format={'trim' if trim_format else 'records'}",
        f"+delta_trim={int(delta_trim)}",
        f"+trim_mode={int(bool(trim_mode))}",
        f"+mode_b={int(bool(mode_b))}",
        f"+skip={int(skip)}",
    ]
    arguments.append("+model_nonoise" if seed is None else f"+model_seed={int(seed)}")
    if levels is not None:
        levels_path = out.with_name(out.name + ".levels")
        write_levels(levels_path, levels)
        arguments += [f"+levels={levels_path}", f"+hold={int(hold)}"]
    else:
        amplitude, frequency, conversions = sine
        arguments += [
            "+sine",
            f"+amplitude={amplitude:.12g}",
            f"+frequency={frequency:.12g}",
            f"+conversions={int(conversions)}",
        ]

    if out.exists():
        out.unlink()
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=out.parent)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "%Error" in log or "%Fatal" in log:
        raise ModelRunError(f"model run failed ({result.returncode}):\n{log}")
    if not out.exists():
        raise ModelRunError(f"model run wrote no {out}")
    return out


def parse_records(text):
    """Levels with their records; a sine run gives one level whose vin is None."""
    levels = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = _LEVEL.match(line)
        if match:
            levels.append(Level(float(match.group(1)), []))
            continue
        match = _RECORD.match(line)
        if not match:
            raise ModelRunError(f"line {number}: unreadable record {line!r}")
        dout, test_out, d, s, residue = match.groups()
        record = Record(int(dout), int(test_out), int(d), int(s), float(residue))
        if record.dout > 4095 or record.s > 511 or not math.isfinite(record.residue):
            raise ModelRunError(f"line {number}: value out of range {line!r}")
        if not levels:
            levels.append(Level(None, []))
        levels[-1].records.append(record)
    if not levels:
        raise ModelRunError("no records")
    return levels


def read_records(path, expected_per_level=None):
    levels = parse_records(pathlib.Path(path).read_text())
    if expected_per_level is not None:
        for level in levels:
            if len(level.records) != expected_per_level:
                raise ModelRunError(
                    f"level {level.vin}: {len(level.records)} records, expected {expected_per_level}"
                )
    return levels


def trim_capture(params, out, levels, *, seed, hold=LFSR_PERIOD):
    """The tester's trim capture: TRIM_MODE = 1, DELTA_TRIM = 0, one LFSR period a level."""
    return run(
        params, out, levels=levels, hold=hold, trim_mode=True, seed=seed, trim_format=True
    )


def sine_records(params, out, *, amplitude, delta_trim, seed, conversions=2**14,
                 frequency=TEST_FREQUENCY, mode_b=False):
    """Records of a sine conversion in a fixed CFCS mode."""
    run(
        params,
        out,
        sine=(amplitude, frequency, conversions),
        delta_trim=delta_trim,
        mode_b=mode_b,
        seed=seed,
    )
    levels = read_records(out)
    if len(levels) != 1 or len(levels[0].records) != conversions:
        raise ModelRunError(f"{out}: expected {conversions} records")
    return levels[0].records


def dc_records(params, out, levels, *, mode_b, conversions=2, seed=None):
    """Records of DC inputs in one CFCS mode, noise off unless a seed is given."""
    run(params, out, levels=levels, hold=conversions, mode_b=mode_b, seed=seed)
    result = read_records(out, expected_per_level=conversions)
    if len(result) != len(levels) or any(
        abs(level.vin - applied) > 1e-9 for level, applied in zip(result, levels)
    ):
        raise ModelRunError(f"{out}: levels differ from those applied")
    return result
