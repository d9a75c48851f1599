"""Command benches of the model: post-trim SNDR and DNL, trim accuracy, and agreement.

Each bench characterises the blocks for itself at the corner and mismatch sample that signoff
runs it at, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. A failed
simulation, a refused capture or an unreadable output ends it with a non-zero exit.
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from ikatrim import characterise, density, model_run, params, spectrum, trim

FULL_SCALE = 0.5
DENSITY_AMPLITUDE = 0.51
DENSITY_CONVERSIONS = 2**17
FORCED_DELTA = (0.004, -0.004)
AGREE_INPUTS = (-0.45, -0.30, -0.20, -0.05, 0.05, 0.20, 0.30, 0.45)
IDEAL = characterise.ROOT / "model" / "ideal.params"
SAR_STEP = next(step for step in characterise.STEPS if step.name == "sardac_caps")
_MISMATCH_LIBRARY = re.compile(r"^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", re.IGNORECASE | re.MULTILINE)
AGREE_STEP = characterise.Step(
    "agree",
    "benches/agree.sp",
    tuple(f"residue{k}" for k in range(2 * len(AGREE_INPUTS))),
    characterise.MDAC_CELLS + ("sardac",),
)


class BenchError(RuntimeError):
    """A bench that could not produce its figures."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist, folder = (os.environ[name] for name in names)
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder).resolve()


def binary():
    """The model binary must be built before signoff runs, never by benches side by side."""
    if not model_run.BINARY.exists():
        raise BenchError(f"{model_run.BINARY} is missing (make model-sim)")


def seed():
    """The sample's seed where signoff gives one, else a fixed one."""
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def mismatch_sample(header):
    """A run on the kit's mismatch libraries is a sample; the density row reads only the others."""
    return bool(_MISMATCH_LIBRARY.search(pathlib.Path(header).read_text()))


def error_pct(estimate, reference):
    """|estimate - reference| of two Deltas, in percent."""
    return 100 * abs(estimate - reference)


def write_params(folder, name, values):
    path = folder / name
    params.write(path, values)
    return path


def trimmed_word(parameter_file, folder, tag, noise_seed):
    capture = model_run.trim_capture(parameter_file, folder / f"capture_{tag}.txt",
                                     trim.level_plan(), seed=noise_seed)
    return trim.trim(capture)


def sine_dout(parameter_file, folder, tag, word, noise_seed, amplitude, conversions):
    records = model_run.sine_records(parameter_file, folder / f"sine_{tag}.txt",
                                     amplitude=amplitude, delta_trim=word, seed=noise_seed,
                                     conversions=conversions)
    return np.array([record.dout for record in records])


def model_bench(header, netlist, folder):
    binary()
    values = params.read(characterise.characterise(header, netlist, folder / "char"))
    noise_seed = seed()

    # trim and sine at Delta forced to each sign
    for target in FORCED_DELTA:
        tag = "plus" if target > 0 else "minus"
        forced = write_params(folder, f"forced_{tag}.params", params.with_delta(values, target))
        result = trimmed_word(forced, folder, tag, noise_seed)
        dout = sine_dout(forced, folder, tag, result.word, noise_seed + 1, FULL_SCALE, 2**14)
        print(f"sndr_db = {spectrum.sndr(dout).sndr_db:.3f}")
        print(f"trim_error_pct = {error_pct(result.delta, target):.5f}")

    # code density at the part's own Delta, which dnl_stretch reads only without mismatch
    own = folder / "model.params"
    params.write(own, values)
    if not mismatch_sample(header):
        result = trimmed_word(own, folder, "own", noise_seed)
        dout = sine_dout(own, folder, "density_own", result.word, noise_seed + 2,
                         DENSITY_AMPLITUDE, DENSITY_CONVERSIONS)
        print(f"dnl_lsb = {density.code_density(dout).worst_dnl[0]:.4f}")
    print(f"delta_pct = {100 * params.delta(values):.5f}")


def trim_bench(header, netlist, folder):
    binary()
    skip = characterise.SKIPPABLE
    values = params.read(characterise.characterise(header, netlist, folder / "char", skip))
    reference = trim.delta_from_caps(values["c1p"], values["c2p"], values["c1n"], values["c2n"])
    result = trimmed_word(folder / "char" / "model.params", folder, "own", seed())
    print(f"delta_capacitors_pct = {100 * reference:.5f}")
    print(f"delta_estimate_pct = {100 * result.delta:.5f}")
    print(f"delta_error_pct = {error_pct(result.delta, reference):.5f}")


def agree_bench(header, netlist, folder):
    binary()
    spice = characterise.spice_environment(folder)
    transistor = characterise.run_step(AGREE_STEP, header.read_text(), netlist.resolve(),
                                       folder, spice)
    # The inputs are dc, so the input network's tracking error plays no part, and the settling
    # remainder (about 2e-5 of the step, under 10 uV here) is far below the agreement sought.
    parameter_file = characterise.characterise(header, netlist, folder / "char",
                                               ("settling", "tracking"))

    model = {}
    for mode_b in (False, True):
        tag = "b" if mode_b else "a"
        levels = model_run.dc_records(parameter_file, folder / f"dc_{tag}.txt",
                                      list(AGREE_INPUTS), mode_b=mode_b)
        for index, level in enumerate(levels):
            model[(index, mode_b)] = level.records[-1].residue

    worst = residue_differences(transistor, model)
    print(f"residue_mv = {1e3 * worst:.4f}")


def residue_differences(transistor, model):
    """Largest |model - transistor| residue; conversion k of the deck is input k // 2 in mode
    k % 2 (0 = A)."""
    worst = None
    for k in range(2 * len(AGREE_INPUTS)):
        key = (k // 2, bool(k % 2))
        if f"residue{k}" not in transistor or key not in model:
            raise BenchError(f"no residue for conversion {k}")
        difference = abs(model[key] - transistor[f"residue{k}"])
        print(f"  input {AGREE_INPUTS[key[0]]:+.2f} V mode {'B' if key[1] else 'A'}: "
              f"transistor {1e3 * transistor[f'residue{k}']:9.4f} mV, "
              f"model {1e3 * model[key]:9.4f} mV")
        worst = difference if worst is None else max(worst, difference)
    return worst


def sar_bench(header, netlist, folder):
    """Code density of the model with the SAR DAC's characterised capacitances and every other
    parameter ideal, noise off: a short model row on the SAR backend alone."""
    binary()
    spice = characterise.spice_environment(folder)
    header_text = header.read_text()
    figures, _ = characterise.cached_step(SAR_STEP, header_text, netlist.resolve(), folder, spice)
    values = params.read(IDEAL)
    values["temp_k"] = characterise.temperature_k(header_text)
    values.update(characterise.sar_parameters(figures))
    parameter_file = folder / "sar.params"
    params.write(parameter_file, values, ["ideal except the sar dac, from the sardac_caps step"])
    records = model_run.sine_records(parameter_file, folder / "sine_sar.txt",
                                     amplitude=DENSITY_AMPLITUDE, delta_trim=0, seed=None,
                                     conversions=DENSITY_CONVERSIONS)
    dnl, code = density.code_density(np.array([record.dout for record in records])).worst_dnl
    print(f"sar_dnl_code = {code}")
    print(f"dnl_lsb = {dnl:.4f}")


BENCHES = {"model": model_bench, "trim": trim_bench, "agree": agree_bench, "sar": sar_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
        BENCHES[arguments.bench](header, netlist, folder)
    except (BenchError, characterise.CharacterisationError, params.ParameterError,
            model_run.ModelRunError, trim.TrimError, spectrum.RecordError,
            density.DensityError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
