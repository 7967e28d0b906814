# Writes Magic's extracted core with each large group of parallel fingers as one multi-finger device:
# python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
# Capacitors, resistors and every other line pass through unchanged.
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Groups of up to four fingers, which hold every device of the ring stages, stay as Magic wrote
# them. The kit's model divides a device's outer fringe capacitance by ng, so merging the stages
# would move the ring's frequency (2.5% faster at tt on the core bench).
MOST_KEPT = 4


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"merge_fingers: cannot read the value {text!r}")
    suffix = match.group(2).lower()[:1]
    if suffix not in SCALE:
        raise ValueError(f"merge_fingers: unknown unit in {text!r}")
    return float(match.group(1)) * SCALE[suffix]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mos(fields):
    return len(fields) > 6 and fields[0][0] in "Xx" and "mos" in fields[5] and "=" not in fields[5]


def merge(text):
    devices = {}
    output = []
    for line in logical_lines(text):
        fields = line.split()
        if not is_mos(fields):
            output.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise ValueError(f"merge_fingers: {fields[0]} has no {key}")
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], params["w"])
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "fingers": 0, "lines": [],
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": {
                                k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            output.append(key)
        device = devices[key]
        device["lines"].append(line)
        # A finger drawn the other way round gives its source side to the device's drain.
        flipped = drain != device["drain"]
        device["fingers"] += 1
        device["ad"] += number(params["as" if flipped else "ad"])
        device["as"] += number(params["ad" if flipped else "as"])
        device["pd"] += number(params["ps" if flipped else "pd"])
        device["ps"] += number(params["pd" if flipped else "ps"])

    lines = []
    index = 0
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        _, gate, bulk, model, length, width = item
        device = devices[item]
        if device["fingers"] <= MOST_KEPT:
            lines.extend(device["lines"])
            index += len(device["lines"])
            continue
        total = number(width) * device["fingers"]
        extra = "".join(f" {k}={v}" for k, v in device["extra"].items())
        lines.append(
            f"XM{index} {device['drain']} {gate} {device['source']} {bulk} {model}"
            f" w={total:.6g} l={length} ng={device['fingers']}"
            f" ad={device['ad']:.6g} as={device['as']:.6g} pd={device['pd']:.6g} ps={device['ps']:.6g}{extra}")
        index += 1
    return "\n".join(lines) + "\n", index


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        text, count = merge(handle.read())
    if count == 0:
        raise RuntimeError(f"merge_fingers: no MOS found in {source}")
    with open(target, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {count} devices written to {target}")


if __name__ == "__main__":
    main()
