"""Runs the whole-macro deck as parts side by side and prints the bench's figures."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ikatrim.characterise import parse_figures  # noqa: E402
from ikatrim.conversion import (  # noqa: E402
    PARTS,
    CaptureError,
    code_error,
    ideal_code,
    parse_parts,
    part_counts,
    worst_code_error,
)
from ikatrim.loads import parse_load_parts  # noqa: E402

DECK = ROOT / "benches" / "adc.sp"
TOP = ROOT / "spice" / "ikatrimadc.spice"
COSIM = ROOT / "build" / "cosim" / "ikatrimadc_cosim.vvp"
# the deck's own parameters that `signoff sim --at` may set
SETTABLE = ("input_set", "per_input")


class BenchError(RuntimeError):
    """A part that could not run or did not finish."""


def set_parameter(body, name, value):
    pattern = re.compile(rf"^\.param {name}=\S+$", re.MULTILINE)
    if len(pattern.findall(body)) != 1:
        raise BenchError(f"the deck has no single '.param {name}=' line")
    return pattern.sub(f".param {name}={value}", body)


def part_deck(header, netlist, part, values):
    """The part's deck: the corner's header, the cells, the macro's top and the bench's body."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not line.startswith(".include spice/")) + "\n"
    body = set_parameter(body, "parts", PARTS)
    body = set_parameter(body, "part", part)
    for name, value in values.items():
        body = set_parameter(body, name, value)
    body = body.replace("$ROOT/build/cosim/ikatrimadc_cosim.vvp", "./cosim.vvp")
    if "$ROOT" in body:
        raise BenchError("the deck names $ROOT other than for the logic")
    # the top's own includes would bring back the schematics of cells that the netlist holds
    top = "\n".join(line for line in TOP.read_text().splitlines() if not line.startswith(".include"))
    return (
        f"{lines[0]}, part {part} of {PARTS}\n"
        + header.rstrip("\n")
        + f"\n.include {netlist}\n"
        + top.strip("\n") + "\n\n"
        + body
    )


def stop_of(folder):
    """The simulator's or the deck's own line on why a part ended early."""
    for name in ("run.log", "run.err"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if "Timestep too small" in line or "transient stopped" in line:
                return line.strip()
    return "see its run.log and run.err"


def run_parts(header, netlist, folder, values):
    """Runs every part at once; returns the parts' logs."""
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing (make cosim)")
    folders, processes = [], []
    try:
        for part in range(PARTS):
            part_folder = folder / f"part{part}"
            part_folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(COSIM, part_folder / "cosim.vvp")
            deck = part_folder / "run.sp"
            deck.write_text(part_deck(header, netlist, part, values))
            with open(part_folder / "run.log", "w") as log, open(part_folder / "run.err", "w") as err:
                processes.append(subprocess.Popen(["ngspice", "-b", str(deck)], cwd=part_folder,
                                                  stdout=log, stderr=err))
            folders.append(part_folder)
        codes = [process.wait() for process in processes]
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
    failed = [f"part {k} exited with {code}: {stop_of(folders[k])}"
              for k, code in enumerate(codes) if code != 0]
    if failed:
        raise BenchError("; ".join(failed))
    return [(part_folder / "run.log").read_text(errors="replace") for part_folder in folders]


def report(texts, per_input):
    counts = [count * per_input for count in part_counts()]
    conversions, vref = parse_parts(texts, counts)
    worst, _ = worst_code_error(conversions, vref)
    loads = parse_load_parts(texts, counts)
    figures = [parse_figures(text) for text in texts]
    for name in ("cm_reset_v", "idd_ua"):
        missing = [k for k, found in enumerate(figures) if name not in found]
        if missing:
            raise CaptureError(f"no {name} in part {missing[0]}")

    # each part's mean spans its own conversions, so the means are weighted by their number
    for part, found in enumerate(figures):
        print(f"part {part}: cm_reset_v = {found['cm_reset_v']:.5f}")
    idd = sum(found["idd_ua"] * count for found, count in zip(figures, counts)) / sum(counts)
    print(f"idd_ua = {idd:.3f}")
    print(f"vref_v = {vref:.5f}")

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


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"adc_run: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    values = {}
    for name in SETTABLE:
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given:
            values[name] = given
    per_input = int(float(values.get("per_input", 1)))
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        texts = run_parts(header, netlist, folder, values)
        report(texts, per_input)
    except (OSError, BenchError, CaptureError) as error:
        print(f"adc_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
