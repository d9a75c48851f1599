"""Model parameters of one corner and mismatch sample, from simulations of the blocks."""

import argparse
from dataclasses import dataclass
import fcntl
import hashlib
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from ikatrim import params

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELSIUS_ZERO = 273.15
TRANSFER_POINTS = 11


class CharacterisationError(RuntimeError):
    """A simulation that failed or printed less than the parameters need."""


@dataclass(frozen=True)
class Step:
    name: str
    deck: str
    figures: tuple
    cells: tuple


MDAC_CELLS = ("bias", "ota", "cmfb", "steer", "mdac")

STEPS = (
    Step("caps", "benches/caps.sp", ("c1p_ff", "c2p_ff", "c1n_ff", "c2n_ff"), MDAC_CELLS),
    Step("summing_node", "benches/char/summing_node.sp", ("cpp_f", "cpn_f"), MDAC_CELLS),
    Step(
        "ota_gain",
        "benches/ota_gain.sp",
        tuple(f"transfer_vod{k}" for k in range(TRANSFER_POINTS))
        + tuple(f"transfer_vid_uv{k}" for k in range(TRANSFER_POINTS)),
        ("bias", "ota"),
    ),
    Step(
        "settling",
        "benches/char/settling.sp",
        ("rsample1", "rfinal1", "rsample2", "rfinal2"),
        MDAC_CELLS + ("sardac",),
    ),
    Step("sampling", "benches/char/sampling.sp", ("sampling_slope",), MDAC_CELLS),
    Step("mdac_offset", "benches/mdac_offset.sp", ("offset_a_mv", "offset_b_mv"), MDAC_CELLS),
    Step("sarcomp_offset", "benches/sarcomp_offset.sp", ("trip_mv",), ("sarcomp",)),
    Step(
        "subadc_thresholds",
        "benches/subadc_thresholds.sp",
        ("threshold_high_mv", "threshold_low_mv"),
        ("subcomp", "subadc"),
    ),
    Step(
        "sardac_caps",
        "benches/char/sardac_caps.sp",
        tuple(f"sar_{side}_{bit}" for side in ("cp", "cn") for bit in range(params.SAR_BITS))
        + ("sar_ctop_p", "sar_ctop_n", "sar_chold_p", "sar_chold_n", "dummy_n_f"),
        ("sardac", "sarcomp"),
    ),
    Step("ota_noise", "benches/char/ota_noise.sp", ("residue_noise_v",), MDAC_CELLS),
    Step("comp_noise", "benches/comp_noise.sp", ("vn_mv",), ("sarcomp",)),
    Step("tracking", "benches/char/tracking.sp", ("track_tau",), MDAC_CELLS),
)

# equal in both cfcs modes at dc, so the trim needs none of them
SKIPPABLE = ("settling", "tracking", "sampling")

# Steps run on the corner's circuit without mismatch at every sample, whose spread over the
# samples moves no figure by 0.01 LSB: the settling remainder (under 6e-6 of the step), the
# sampling slope (5 % of 2e-4), the summing nodes' parasitics (2 % of 66 fF, which meet the
# ota's gain only), the tracking time constant (0.1 %) and the two noise estimates (5 %).
CORNER_STEPS = ("settling", "sampling", "summing_node", "tracking", "ota_noise", "comp_noise")

# Every run of a step is kept under the hash of what it simulates, so that the benches of one
# corner and sample (model, trim, agree, sar) run each step once between them.
CACHE = ROOT / "build" / "charcache"
CACHE_FORMAT = 1

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
_CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*spice/\w+\.spice\s*$", re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_ERROR = re.compile(r"^\s*error(?:\s*:|\s+on line)|simulation interrupted|simulation\(s\) aborted", re.IGNORECASE)
_MISMATCH_LIBRARY = re.compile(r"^(\s*\.lib\s+\S+\s+\w+)_mismatch(\s*)$", re.IGNORECASE | re.MULTILINE)
_SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\d+\s*\n?", re.IGNORECASE | re.MULTILINE)
_TEMPERATURE = re.compile(r"^\s*\.temp\s+([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


def deck_body(path):
    """A bench deck without its title line and without the includes of cells."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise CharacterisationError(f"{path} is empty")
    return "\n".join(line for line in lines[1:] if not _CELL_INCLUDE.match(line)) + "\n"


def run_deck(step, header, netlist):
    """The corner's header, the cells (extracted where drawn) and the bench's own body."""
    return (
        f"{step.name}: model characterisation\n"
        + header.rstrip("\n")
        + f"\n.include {netlist}\n"
        + deck_body(ROOT / step.deck)
    )


def parse_figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def spice_environment(out_dir):
    """signoff points ngspice at its own init file; by hand the kit's models are loaded here."""
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment
    osdi = pathlib.Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    libraries = sorted(osdi.glob("*.osdi"))
    if not libraries:
        raise CharacterisationError(f"no OSDI models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {library}" for library in libraries]
    init_dir = pathlib.Path(out_dir) / "spice"
    init_dir.mkdir(parents=True, exist_ok=True)
    (init_dir / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment["SPICE_USERINIT_DIR"] = str(init_dir)
    return environment


def run_step(step, header, netlist, out_dir, environment):
    folder = pathlib.Path(out_dir) / step.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(run_deck(step, header, netlist))
    log = folder / "run.log"
    errors = folder / "run.err"
    # ngspice's notes on stderr can land inside a line of stdout when both share a file, so
    # the figures are read from stdout alone and both streams are searched for errors
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            env=environment,
            stdout=handle,
            stderr=error_handle,
        )
    text = log.read_text(errors="replace")
    error_text = errors.read_text(errors="replace")
    if result.returncode != 0:
        raise CharacterisationError(f"{step.name}: ngspice exited with {result.returncode}, see {log}")
    for line in (text + "\n" + error_text).splitlines():
        if _ERROR.search(line):
            raise CharacterisationError(f"{step.name}: {line.strip()} (see {log} and {errors})")
    figures = parse_figures(text)
    missing = [name for name in step.figures if name not in figures]
    if missing:
        raise CharacterisationError(f"{step.name}: no {', '.join(missing)} in {log}")
    for name in step.figures:
        if not math.isfinite(figures[name]):
            raise CharacterisationError(f"{step.name}: {name} is not finite in {log}")
    return figures


def nominal_header(header):
    """The corner's header without its mismatch libraries and seed (the corner's steps draw
    nothing at random)."""
    return _SEED.sub("", _MISMATCH_LIBRARY.sub(r"\1\2", header))


def step_key(step, header, netlist_text):
    """Hash of the simulated deck, its comment lines left out."""
    digest = hashlib.sha256(f"{CACHE_FORMAT} {step.name}\n".encode())
    for text in (header, netlist_text, deck_body(ROOT / step.deck)):
        lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
        digest.update(("\n".join(lines) + "\n\f\n").encode())
    return digest.hexdigest()


def _read_cached(path, step):
    figures = parse_figures(path.read_text())
    missing = [name for name in step.figures if name not in figures]
    if missing:
        raise CharacterisationError(f"{step.name}: the cached run {path} lacks {', '.join(missing)}")
    return figures


def cached_step(step, header, netlist, out_dir, environment, wait=True):
    """The step's figures, from the cache or from a run kept there; None when another process
    is running the same step and wait is False. Returns (figures, source folder)."""
    netlist = pathlib.Path(netlist)
    key = step_key(step, header, netlist.read_text())
    CACHE.mkdir(parents=True, exist_ok=True)
    result = CACHE / f"{key}.figures"
    with open(CACHE / f"{key}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        if result.exists():
            lines = result.read_text().splitlines()
            source = lines[0].removeprefix("* run in ").strip() if lines else "?"
            return _read_cached(result, step), source
        figures = run_step(step, header, netlist, out_dir, environment)
        folder = pathlib.Path(out_dir).resolve() / step.name
        text = f"* run in {folder}\n" + "".join(f"{name} = {value!r}\n" for name, value in figures.items())
        partial = CACHE / f"{key}.partial"
        partial.write_text(text)
        partial.replace(result)
        return figures, str(folder)


def settle_fraction(figures):
    """The larger remainder of the two full-scale steps, signed, as a fraction of its step.

    Each step starts from the shorted outputs, so its size is the final residue.
    """
    fractions = []
    for k in (1, 2):
        final = figures[f"rfinal{k}"]
        if abs(final) < 0.1:
            raise CharacterisationError(f"settling: step {k} ends at {final} V, not a full-scale residue")
        fractions.append((final - figures[f"rsample{k}"]) / final)
    return max(fractions, key=abs)


def transfer(figures):
    vod = [figures[f"transfer_vod{k}"] for k in range(TRANSFER_POINTS)]
    vid = [figures[f"transfer_vid_uv{k}"] * 1e-6 for k in range(TRANSFER_POINTS)]
    for k in range(1, TRANSFER_POINTS):
        if not vod[k] > vod[k - 1]:
            raise CharacterisationError(f"ota_gain: output {k} is not above output {k - 1}")
    return vod, vid


def temperature_k(header):
    match = _TEMPERATURE.search(header)
    if not match:
        raise CharacterisationError("the header sets no .temp")
    return float(match.group(1)) + CELSIUS_ZERO


def sar_parameters(sar):
    """The SAR DAC's entries of the parameter set from the figures of the sardac_caps step."""
    values = {}
    for side in ("cp", "cn"):
        for bit in range(params.SAR_BITS):
            values[f"sar_{side}_{bit}"] = sar[f"sar_{side}_{bit}"]
    # the negative bank of bit 0 only shows the difference of two whole-side readings
    if abs(values["sar_cn_0"]) < 1e-3 * sar["sar_cp_0"]:
        values["sar_cn_0"] = 0.0
    for name in ("sar_chold_p", "sar_chold_n", "sar_ctop_p", "sar_ctop_n"):
        values[name] = sar[name]
    values["sar_dummy_n"] = sar["dummy_n_f"]
    return values


def parameters(results, temp_k):
    """The model's parameter set from the figures of every step, in SI units."""
    caps = results["caps"]
    values = {
        "temp_k": temp_k,
        "c1p": caps["c1p_ff"] * 1e-15,
        "c2p": caps["c2p_ff"] * 1e-15,
        "c1n": caps["c1n_ff"] * 1e-15,
        "c2n": caps["c2n_ff"] * 1e-15,
        "cpp": results["summing_node"]["cpp_f"],
        "cpn": results["summing_node"]["cpn_f"],
    }
    vod, vid = transfer(results["ota_gain"])
    for k in range(TRANSFER_POINTS):
        values[f"ota_vod_{k}"] = vod[k]
        values[f"ota_vid_{k}"] = vid[k]

    values["settle_fraction"] = settle_fraction(results["settling"]) if "settling" in results else 0.0
    values["sampling_slope"] = results["sampling"]["sampling_slope"] if "sampling" in results else 0.0
    values["mdac_offset_a"] = 2 * results["mdac_offset"]["offset_a_mv"] * 1e-3
    values["mdac_offset_b"] = 2 * results["mdac_offset"]["offset_b_mv"] * 1e-3
    values["sar_offset"] = results["sarcomp_offset"]["trip_mv"] * 1e-3
    values["subadc_high"] = results["subadc_thresholds"]["threshold_high_mv"] * 1e-3
    values["subadc_low"] = results["subadc_thresholds"]["threshold_low_mv"] * 1e-3

    values.update(sar_parameters(results["sardac_caps"]))

    values["ota_noise"] = results["ota_noise"]["residue_noise_v"]
    values["comp_noise"] = results["comp_noise"]["vn_mv"] * 1e-3
    values["track_tau"] = results["tracking"]["track_tau"] if "tracking" in results else 0.0
    return values


def notes(results, skipped, seconds, sources=None, out_dir=None):
    sar = results["sardac_caps"]
    units_p = sum(sar[f"sar_cp_{bit}"] for bit in range(params.SAR_BITS))
    attenuation = units_p / (units_p + sar["sar_ctop_p"])
    lines = [
        "model parameters from simulations of the blocks, one step a deck",
        f"top-plate attenuation k = {attenuation:.5f} on the positive side",
        "ota_noise and comp_noise are estimates from .noise",
    ]
    for name in skipped:
        lines.append(f"{name} was not run, so its parameter is 0")
    for name in CORNER_STEPS:
        if name in results:
            lines.append(f"{name} ran on the corner's circuit without mismatch")
    for name in seconds:
        own = out_dir is not None and str(pathlib.Path(out_dir).resolve() / name)
        if sources and sources.get(name) != own:
            lines.append(f"{name} was read from the run in {sources[name]}")
        else:
            lines.append(f"{name} took {seconds[name]:.1f} s")
    return lines


def characterise(header, netlist, out_dir, skip=()):
    """Runs every step not skipped and writes out_dir/model.params; returns its path."""
    skip = tuple(skip)
    for name in skip:
        if name not in SKIPPABLE:
            raise CharacterisationError(f"{name} cannot be skipped (only {', '.join(SKIPPABLE)})")
    out_dir = pathlib.Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    header_text = pathlib.Path(header).read_text()
    netlist = pathlib.Path(netlist).resolve()
    cells = set(_SUBCKT.findall(netlist.read_text()))
    environment = spice_environment(out_dir)

    steps = [step for step in STEPS if step.name not in skip]
    for step in steps:
        missing = [cell for cell in step.cells if cell not in cells]
        if missing:
            raise CharacterisationError(f"{step.name}: the netlist has no {', '.join(missing)}")

    # the corner's own steps first, so that the samples of one corner share them at once; a step
    # that another run holds is taken up again after the rest
    steps.sort(key=lambda step: step.name not in CORNER_STEPS)
    results, seconds, sources = {}, {}, {}
    for wait in (False, True):
        for step in steps:
            if step.name in results:
                continue
            start = time.monotonic()
            header_step = nominal_header(header_text) if step.name in CORNER_STEPS else header_text
            found = cached_step(step, header_step, netlist, out_dir, environment, wait)
            if found is not None:
                results[step.name], sources[step.name] = found
                seconds[step.name] = time.monotonic() - start

    values = parameters(results, temperature_k(header_text))
    path = out_dir / "model.params"
    params.write(path, values, notes(results, skip, seconds, sources, out_dir))
    params.read(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--skip", default="", help="comma-separated: settling, tracking, sampling")
    arguments = parser.parse_args(argv)
    if not (arguments.header and arguments.netlist and arguments.out):
        parser.error("needs --header, --netlist and --out, or the SIGNOFF_ variables")
    skip = [name for name in arguments.skip.split(",") if name]
    start = time.monotonic()
    try:
        path = characterise(arguments.header, arguments.netlist, arguments.out, skip)
    except (CharacterisationError, params.ParameterError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
