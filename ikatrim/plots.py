"""Datasheet plots from the real-number model with one characterised parameter file."""

import argparse
import pathlib
import sys

import numpy as np

from ikatrim import density, model_run, params, spectrum, trim

FULL_SCALE = 0.5
DENSITY_AMPLITUDE = 0.51
DENSITY_CONVERSIONS = 2**17
TRANSFER_POINTS = 201
SEED = 11


def trimmed(parameter_file, work, tag):
    capture = model_run.trim_capture(parameter_file, work / f"capture_{tag}.txt",
                                     trim.level_plan(), seed=SEED)
    return trim.trim(capture)


def sine(parameter_file, work, tag, word, amplitude, conversions):
    records = model_run.sine_records(parameter_file, work / f"sine_{tag}.txt",
                                     amplitude=amplitude, delta_trim=word, seed=SEED + 1,
                                     conversions=conversions)
    return np.array([record.dout for record in records])


def spectra(values, work, pyplot, out):
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for axis, target in zip(axes, (0.004, -0.004)):
        tag = "plus" if target > 0 else "minus"
        forced = work / f"forced_{tag}.params"
        params.write(forced, params.with_delta(values, target))
        result = trimmed(forced, work, tag)
        record = spectrum.sndr(sine(forced, work, tag, result.word, FULL_SCALE, 2**14))
        print(f"spectrum at Delta {100 * target:+.1f} %: DELTA_TRIM {result.word}, "
              f"SNDR {record.sndr_db:.2f} dB")
        axis.plot(record.frequency * model_run.SAMPLE_RATE / 1e3, record.dbfs(), linewidth=0.6)
        axis.set_ylabel("dBFS")
        axis.set_ylim(-160, 5)
        axis.grid(alpha=0.3)
        axis.set_title(f"Delta = {100 * target:+.1f} %, trimmed (DELTA_TRIM = {result.word}): "
                       f"SNDR {record.sndr_db:.1f} dB", fontsize=9)
    axes[-1].set_xlabel("frequency (kHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def linearity(values, work, pyplot, out):
    own = work / "own.params"
    params.write(own, values)
    result = trimmed(own, work, "own")
    test = density.code_density(sine(own, work, "density", result.word, DENSITY_AMPLITUDE,
                                     DENSITY_CONVERSIONS))
    dnl, dnl_code = test.worst_dnl
    inl, inl_code = test.worst_inl
    print(f"code density: |DNL| {dnl:.3f} LSB at {dnl_code}, |INL| {inl:.3f} LSB at {inl_code}")
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(test.codes, test.dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(test.codes, test.inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code (DOUT[11:2])")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"code density, 2^17 samples, trimmed: |DNL| {dnl:.2f} LSB, "
                      f"|INL| {inl:.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def transfer(parameter_file, work, pyplot, out):
    inputs = list(np.linspace(-FULL_SCALE, FULL_SCALE, TRANSFER_POINTS))
    residues = {}
    for mode_b, label in ((False, "A"), (True, "B")):
        levels = model_run.dc_records(parameter_file, work / f"transfer_{label}.txt",
                                      inputs, mode_b=mode_b)
        residues[label] = np.array([level.records[-1].residue for level in levels])
    figure, axes = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for label in residues:
        axes[0].plot(inputs, residues[label], linewidth=1, label=f"mode {label}")
    axes[0].set_ylabel("residue (V)")
    axes[0].legend()
    axes[1].plot(inputs, 1e3 * (residues["A"] - residues["B"]), linewidth=1)
    axes[1].set_ylabel("mode A - mode B (mV)")
    axes[1].set_xlabel("VIN (V)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="a characterised parameter file")
    parser.add_argument("--work", default="build/plots")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    work = pathlib.Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = pathlib.Path(arguments.out)
    try:
        model_run.build()
        values = params.read(arguments.params)
        spectra(values, work, pyplot, out / "spectrum_trimmed.png")
        linearity(values, work, pyplot, out / "dnl_inl.png")
        transfer(arguments.params, work, pyplot, out / "residue_transfer.png")
    except (model_run.ModelRunError, params.ParameterError, trim.TrimError,
            spectrum.RecordError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
