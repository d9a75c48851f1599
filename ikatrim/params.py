"""Parameter files of the real-number model: reading, checking and writing."""

import math
import re

SCALARS = (
    "temp_k",
    "c1p",
    "c2p",
    "c1n",
    "c2n",
    "cpp",
    "cpn",
    "settle_fraction",
    "sampling_slope",
    "mdac_offset_a",
    "mdac_offset_b",
    "sar_offset",
    "subadc_high",
    "subadc_low",
    "sar_chold_p",
    "sar_chold_n",
    "sar_ctop_p",
    "sar_ctop_n",
    "sar_dummy_n",
    "ota_noise",
    "comp_noise",
    "track_tau",
)
SAR_BITS = 9
MIN_TRANSFER_POINTS = 5

_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
_INDEXED = re.compile(r"^(ota_vod|ota_vid|sar_cp|sar_cn)_(\d+)$")

_POSITIVE = ("temp_k", "c1p", "c2p", "c1n", "c2n")
_NOT_NEGATIVE = (
    "cpp",
    "cpn",
    "sar_chold_p",
    "sar_chold_n",
    "sar_ctop_p",
    "sar_ctop_n",
    "sar_dummy_n",
    "ota_noise",
    "comp_noise",
    "track_tau",
)


class ParameterError(ValueError):
    """A parameter file that the model would refuse."""


def _known(name):
    if name in SCALARS:
        return True
    match = _INDEXED.match(name)
    if not match:
        return False
    if match.group(1).startswith("sar_"):
        return int(match.group(2)) < SAR_BITS and match.group(2) == str(int(match.group(2)))
    return match.group(2) == str(int(match.group(2)))


def parse(text, source="<parameters>"):
    """Name to value, in file order; every rule of the file format is enforced."""
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if len(fields) != 2:
            raise ParameterError(f"{where}: expected a name and one value, got {raw.strip()!r}")
        name, text_value = fields
        if not _known(name):
            raise ParameterError(f"{where}: unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{where}: {name} is given twice")
        if not _NUMBER.match(text_value):
            raise ParameterError(f"{where}: {name} has no number: {text_value!r}")
        values[name] = float(text_value)
    check(values, source)
    return values


def read(path):
    with open(path) as handle:
        return parse(handle.read(), str(path))


def transfer(values):
    """The ota's transfer as two lists, differential output and the input that holds it."""
    vod = []
    vid = []
    while f"ota_vod_{len(vod)}" in values:
        vod.append(values[f"ota_vod_{len(vod)}"])
        vid.append(values.get(f"ota_vid_{len(vid)}"))
    return vod, vid


def check(values, source="<parameters>"):
    for name in SCALARS:
        if name not in values:
            raise ParameterError(f"{source}: {name} is missing")
    for side in ("cp", "cn"):
        for bit in range(SAR_BITS):
            if f"sar_{side}_{bit}" not in values:
                raise ParameterError(f"{source}: sar_{side}_{bit} is missing")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ParameterError(f"{source}: {name} is not finite")

    vod, vid = transfer(values)
    points = len(vod)
    for name in values:
        match = _INDEXED.match(name)
        if match and match.group(1).startswith("ota_"):
            index = int(match.group(2))
            if index >= points:
                raise ParameterError(f"{source}: {name} is given but ota_vod_{points} is missing")
            other = ("ota_vid_" if match.group(1) == "ota_vod" else "ota_vod_") + str(index)
            if other not in values:
                raise ParameterError(f"{source}: {name} has no {other}")
    if points < MIN_TRANSFER_POINTS:
        raise ParameterError(
            f"{source}: the ota transfer needs at least {MIN_TRANSFER_POINTS} points, found {points}"
        )
    for k in range(1, points):
        if not vod[k] > vod[k - 1]:
            raise ParameterError(f"{source}: ota_vod_{k} is not above ota_vod_{k - 1}")

    for name in _POSITIVE:
        if not values[name] > 0:
            raise ParameterError(f"{source}: {name} must be positive")
    for name in _NOT_NEGATIVE:
        if values[name] < 0:
            raise ParameterError(f"{source}: {name} must not be negative")
    for side in ("cp", "cn"):
        for bit in range(SAR_BITS):
            if values[f"sar_{side}_{bit}"] < 0:
                raise ParameterError(f"{source}: sar_{side}_{bit} must not be negative")


def ordered_names(values):
    names = ["temp_k", "c1p", "c2p", "c1n", "c2n", "cpp", "cpn"]
    for k in range(len(transfer(values)[0])):
        names += [f"ota_vod_{k}", f"ota_vid_{k}"]
    names += [
        "settle_fraction",
        "sampling_slope",
        "mdac_offset_a",
        "mdac_offset_b",
        "sar_offset",
        "subadc_high",
        "subadc_low",
    ]
    for bit in reversed(range(SAR_BITS)):
        names += [f"sar_cp_{bit}", f"sar_cn_{bit}"]
    names += [
        "sar_chold_p",
        "sar_chold_n",
        "sar_ctop_p",
        "sar_ctop_n",
        "sar_dummy_n",
        "ota_noise",
        "comp_noise",
        "track_tau",
    ]
    return names


def format_parameters(values, comments=()):
    check(values)
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {values[name]:.10g}" for name in ordered_names(values)]
    return "\n".join(lines) + "\n"


def write(path, values, comments=()):
    text = format_parameters(values, comments)
    with open(path, "w") as handle:
        handle.write(text)


def delta(values):
    """Delta of the differential residue, the mean of both sides' C1/C2 less one."""
    return (values["c1p"] / values["c2p"] + values["c1n"] / values["c2n"]) / 2 - 1


def with_delta(values, target):
    """A copy with C1 of both sides scaled by one factor so that delta() is the target."""
    factor = (1 + target) / (1 + delta(values))
    forced = dict(values)
    forced["c1p"] = values["c1p"] * factor
    forced["c1n"] = values["c1n"] * factor
    return forced
