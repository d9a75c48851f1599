"""Reads the whole-macro bench's log and prints code_error_lsb and the macro's loads."""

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
from ikatrim.loads import parse_loads  # noqa: E402

CONVERSIONS = 8


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        conversions, vref = parse_log(log.read_text(errors="replace"), CONVERSIONS)
        worst, _ = worst_code_error(conversions, vref)
        loads = parse_loads(log.read_text(errors="replace"), CONVERSIONS)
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

    print("conversion net_p_fc net_n_fc moved_p_fc moved_n_fc")
    for charge in loads.charges:
        print(
            f"  {charge.index:2d} {1e15 * charge.net_p:8.2f} {1e15 * charge.net_n:8.2f}"
            f" {1e15 * charge.moved_p:8.2f} {1e15 * charge.moved_n:8.2f}"
        )
    for pin in ("vrefp", "vrefn", "vcm"):
        print(f"{pin}_ua = {1e6 * loads.currents[pin]:.3f}")
    print(f"input_charge_fc = {1e15 * loads.worst_net()[0]:.2f}")
    print(f"input_charge_moved_fc = {1e15 * loads.worst_moved()[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
