"""Tabulates the whole-macro bench on the deck's further input sets at every corner."""

import datetime
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ikatrim.conversion import (  # noqa: E402
    PARTS,
    CaptureError,
    parse_parts,
    part_counts,
    part_logs,
    worst_code_error,
)

CORNERS = ("typical", "slow_cold", "fast_hot")
INPUT_SETS = (1, 2, 3)


def run_folder(runs, corner, input_set):
    return runs / f"{corner}_input_set_{float(input_set)}"


def minutes(folder):
    """Wall time from the first part's deck to the last part's final line."""
    parts = [folder / f"part{k}" for k in range(PARTS)]
    start = min((part / "run.sp").stat().st_mtime for part in parts)
    end = max((part / "run.log").stat().st_mtime for part in parts)
    return (end - start) / 60


def stop_of(folder):
    """The part that ended early and the simulator's own line on why, if it gave one."""
    for k in range(PARTS):
        for name in ("run.err", "run.log"):
            path = folder / f"part{k}" / name
            text = path.read_text(errors="replace") if path.exists() else ""
            for line in text.splitlines():
                if "Timestep too small" in line:
                    return f"part {k}: " + line.strip().removeprefix("doAnalyses: TRAN:").strip()
    return "no conversions in the log"


def main():
    if len(sys.argv) != 2:
        print("usage: adc_inputs.py OUT_FOLDER_OF_SIGNOFF_SIM", file=sys.stderr)
        return 2
    runs = pathlib.Path(sys.argv[1]) / "spec" / "adc"

    rows = []
    failed = 0
    for input_set in INPUT_SETS:
        for corner in CORNERS:
            folder = run_folder(runs, corner, input_set)
            try:
                texts = part_logs(folder)
                took = minutes(folder)
            except OSError as error:
                print(f"adc_inputs: {folder}: {error}", file=sys.stderr)
                return 1
            try:
                conversions, vref = parse_parts(texts, part_counts())
                worst, where = worst_code_error(conversions, vref)
                rows.append((input_set, corner, f"{worst:.3f}", f"{where.vin:+.4f}, {where.mode}",
                             f"{took:.1f}"))
            except CaptureError:
                failed += 1
                rows.append((input_set, corner, "stopped", stop_of(folder), f"{took:.1f}"))

    lines = [
        "Whole macro on further input sets",
        "=================================",
        "",
        f"Written by `make adc-inputs` (benches/adc_inputs.py) on {datetime.date.today()} from",
        "`signoff sim signoff/ikatrimadc.toml adc --corner typical,slow_cold,fast_hot --at",
        "input_set=1,2,3 -j 3`, three runs side by side of four parts each, with the drawn",
        "core's and SAR DAC's extractions and the other cells' schematics. Set 1 holds four inputs",
        "within 3.5 mV of the sub-ADC thresholds, set 2 inputs beside the thresholds and on the",
        "SAR's major carries, and set 3 inputs within 0.3 mV of the SAR's further carries (S = 64,",
        "192, 288, 320 and 448) under every sub-ADC decision. Errors are in LSB' (1.042 mV at",
        "VIN), and the time is the wall time of a run. A run that stopped reads 'stopped', with",
        "the part that stopped and the simulator's message.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - set",
        "     - corner",
        "     - largest code error (LSB')",
        "     - at VIN (V), mode",
        "     - time (min)",
    ]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    pathlib.Path("doc/adc_inputs.rst").write_text("\n".join(lines) + "\n")

    for input_set, corner, error, where, took in rows:
        if error == "stopped":
            print(f"set {input_set} {corner}: stopped ({where}) after {took} min")
        else:
            print(f"set {input_set} {corner}: largest error {error} LSB' at {where}, {took} min")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
