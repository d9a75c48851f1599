"""Tabulates the whole-macro bench at its mismatch samples, each sample's offset removed."""

import datetime
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ikatrim.conversion import (  # noqa: E402
    CaptureError,
    offset_removed_errors,
    parse_parts,
    part_counts,
    part_logs,
    worst_code_error,
)

RUNS = pathlib.Path("build/signoff/ikatrimadc.sim.adc/spec/adc")
LSB_MV = 500 / 480


def main():
    samples = sorted(RUNS.glob("typical_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not samples:
        print(f"adc_mismatch: no sample runs under {RUNS}", file=sys.stderr)
        return 1

    rows = []
    for folder in samples:
        try:
            conversions, vref = parse_parts(part_logs(folder), part_counts())
        except (OSError, CaptureError) as error:
            print(f"adc_mismatch: {folder.name}: {error}", file=sys.stderr)
            return 1
        worst, _ = worst_code_error(conversions, vref)
        offset, residual, where = offset_removed_errors(conversions, vref)
        rows.append((folder.name.split("_")[-1], offset, worst, residual, where))

    lines = [
        "Whole macro at mismatch samples",
        "==============================",
        "",
        f"Written by `make adc-mismatch` (benches/adc_mismatch.py) on {datetime.date.today()} from",
        "`signoff sim signoff/ikatrimadc.toml adc --corner typical --samples 3` at the typical",
        "corner, with the drawn core's and SAR DAC's extractions and the other cells' schematics.",
        "Each sample's offset is the mean of its eight code errors, and the last column is the",
        f"largest error left once that offset is removed. Codes are in LSB' ({LSB_MV:.3f} mV at VIN).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - sample",
        "     - offset (LSB')",
        "     - offset (mV at VIN)",
        "     - largest error (LSB')",
        "     - largest error less offset (LSB')",
        "     - at VIN (V), mode",
    ]
    for sample, offset, worst, residual, where in rows:
        lines += [
            f"   * - {sample}",
            f"     - {offset:+.2f}",
            f"     - {offset * LSB_MV:+.2f}",
            f"     - {worst:.2f}",
            f"     - {residual:.2f}",
            f"     - {where.vin:+.4f}, {where.mode}",
        ]
    pathlib.Path("doc/adc_mismatch.rst").write_text("\n".join(lines) + "\n")
    for sample, offset, worst, residual, _ in rows:
        print(f"sample {sample}: offset {offset:+.2f} LSB', error {worst:.2f}, less offset {residual:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
