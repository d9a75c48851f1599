"""Write doc/crossed_corners.rst from the logs of crossed/run.sh."""

import pathlib
import re
import sys
import time
import tomllib

CORNERS = {
    "ss_hot_low": ("ss", "85", "1.08", "bcs"),
    "ff_cold_high": ("ff", "-40", "1.32", "wcs"),
    "ff_hot_low": ("ff", "85", "1.08", "wcs"),
    "sf_cold": ("sf", "-40", "1.08", "typical"),
    "sf_hot": ("sf", "85", "1.08", "typical"),
    "fs_cold": ("fs", "-40", "1.08", "typical"),
    "fs_hot": ("fs", "85", "1.08", "typical"),
}
LOCKED = ["typical", "slow_cold", "fast_hot"]

FIGURES = re.compile(r"^(\S+) ([^\s:]+)[^:]*: (.*)$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")
LIMIT = re.compile(r"\(((?:at least|at most)[^)]*)\)")


def row_figures():
    rows = {}
    for path in ("crossed/crossed.toml", "signoff/ikatrimadc.limits.toml"):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec["figure"].split(".", 1)[1]
    return rows


def read(log, rows):
    """Figures in printed order, verdicts by figure, and the failure text of one run."""
    figures, verdicts, failure = {}, {}, None
    if not log.exists():
        return figures, verdicts, "no log"
    for line in log.read_text().splitlines():
        row = ROW.match(line)
        if row:
            limit = LIMIT.search(row.group(3))
            verdicts[rows.get(row.group(1), row.group(1))] = (
                row.group(2), limit.group(1) if limit else "")
            continue
        match = FIGURES.match(line)
        if not match or line.startswith("Not a sign-off"):
            continue
        pairs = [item.split("=", 1) for item in match.group(3).split(", ")]
        if all(len(pair) == 2 for pair in pairs):
            figures.update(pairs)
        else:
            failure = match.group(3)
    if not figures and failure is None:
        failure = "no figure printed"
    return figures, verdicts, failure


def simple_table(header, body):
    widths = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def text(line):
        return "  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip()
    return [rule, text(header), rule] + [text(line) for line in body] + [rule]


def figure_table(folder, labels, corners, rows):
    """The table lines, and one line for each run that gave no figure."""
    runs = {(label, corner): read(folder / f"{label}.{corner}.log", rows)
            for label in labels for corner in corners}
    body, failures = [], []
    for label in labels:
        names, limits = [], {}
        for corner in corners:
            figures, verdicts, failure = runs[(label, corner)]
            names += [name for name in figures if name not in names]
            limits.update({name: verdict[1] for name, verdict in verdicts.items()})
            if not figures:
                failures.append(f"* {label} at {corner}: {failure}")
        for name in names or ["(none)"]:
            line = [label, name, limits.get(name, "")]
            for corner in corners:
                figures, verdicts, _ = runs[(label, corner)]
                value = figures.get(name, "failed")
                status = verdicts.get(name, ("met", ""))[0]
                line.append(value if status == "met" or name not in figures else f"{value} {status}")
            body.append(line)
    return simple_table(["bench", "figure", "limit"] + corners, body), failures


def main():
    folder = pathlib.Path(sys.argv[1])
    jobs = [line.split() for line in (folder / "jobs").read_text().splitlines()]
    labels = list(dict.fromkeys(job[2] for job in jobs if job[1] in CORNERS))
    rows = row_figures()
    logs = sorted(folder.glob("*.log"))
    if not logs:
        sys.exit("crossed: no logs in " + str(folder))
    when = time.strftime("%Y-%m-%d", time.gmtime(max(log.stat().st_mtime for log in logs)))

    crossed, crossed_failures = figure_table(folder, labels, list(CORNERS), rows)
    ramp, ramp_failures = figure_table(folder, ["startup_ramp_1ms"], LOCKED, rows)
    failures = crossed_failures + ramp_failures

    out = ["Crossed corners", "===============", "",
           "Beside the three locked corners, the short benches of every block run once at the",
           "crossings of process, supply and temperature that the ranges allow. The corners,",
           "the benches and the rows of the project's own are defined in crossed/crossed.toml,",
           "which includes the locked limits, so that each locked row is judged at every",
           "crossing. The mismatch benches run without samples here.", "",
           f"The figures below were printed by ``make crossed`` on {when}, which runs",
           "``signoff sim crossed/crossed.toml BENCH --corner CORNER --schematic --samples 0``",
           "for each bench and corner. Every figure is from the schematic. A figure that misses",
           "its row is marked missed, and a run that gave no figure is marked failed and listed",
           "below the table with its error.", "",
           "Corners", "-------", "",
           "Resistors and capacitors are taken to the opposite extreme of the transistors. Under",
           "the mixed sf and fs processes, which have no opposite, they stay typical.", ""]
    out += simple_table(["corner", "process", "temperature (C)", "supply (V)", "resistors, capacitors"],
                        [[name, *values] for name, values in CORNERS.items()])
    out += ["", "Figures", "-------", "",
            "startup_ramp_1ms starts the bias from a 1 ms supply ramp in place of the bench's",
            "1 us. comp_noise runs at 85 C at every corner, as its locked row does, so the",
            "sf and fs columns repeat at both temperatures.", ""]
    out += crossed
    out += ["", "The bias from a 1 ms ramp was also run at the locked corners.", ""]
    out += ramp
    out += ["", "Failed runs", "-----------", ""]
    out += failures or ["None."]
    print("\n".join(out))


if __name__ == "__main__":
    main()
