"""Reads the whole-macro bench's log and prints code_error_lsb."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ikatrim.conversion import (  # noqa: E402
    CaptureError,
    code_error,
    ideal_code,
    parse_log,
    worst_code_error,
)

CONVERSIONS = 8


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        conversions, vref = parse_log(log.read_text(errors="replace"), CONVERSIONS)
        worst, _ = worst_code_error(conversions, vref)
    except (OSError, CaptureError) as error:
        print(f"adc_post: {error}", file=sys.stderr)
        return 1

    print("conversion mode vin_mv ideal dout/4 error_lsb residue_mv")
    for conversion in conversions:
        print(
            f"  {conversion.index:2d} {conversion.mode} {1e3 * conversion.vin:8.2f}"
            f" {ideal_code(conversion.vin, vref):8.2f} {conversion.dout / 4:8.2f}"
            f" {code_error(conversion, vref):6.2f} {1e3 * conversion.residue:8.2f}"
        )
    print(f"code_error_lsb = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
