"""Merge the fingers of an extracted netlist into one MOS instance per device.

Magic writes every gate finger as a transistor of its own, which makes the
drawn core twelve times as many PSP instances as its schematic and every
transient four times as slow. Fingers that share their gate, drain, source,
bulk, model and length are parallel, so we write them as one instance with
ng fingers and the summed width, areas and perimeters. A finger written with
drain and source the other way round has its areas swapped to match. Shorted
dummies, whose terminals are all on one net, carry no current and are left
out. Every other line, the parasitic capacitors among them, is kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def parse_mos(line):
    """Name, nodes, model and parameters of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() not in MOS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unexpected field {field!r} in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    if parameters.get("ng", "1") not in ("1", "1.0"):
        raise NetlistError(f"already has fingers: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist lines with parallel fingers merged, in the order first met."""
    devices = OrderedDict()
    output = []
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        if drain == gate == source == bulk:
            continue
        values = {key: number(parameters.get(key, "0")) for key in SUMMED}
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        extra = {key: value for key, value in parameters.items() if key not in SUMMED and key != "l"}
        key = (drain, gate, source, bulk, model.lower(), number(parameters["l"]), tuple(sorted(extra.items())))
        if key not in devices:
            devices[key] = {"name": name, "fingers": 0, **{field: 0.0 for field in SUMMED}, "extra": extra}
            output.append(key)
        device = devices[key]
        device["fingers"] += 1
        for field in SUMMED:
            device[field] += values[field]

    written = []
    for item in output:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        drain, gate, source, bulk, model, length, _ = item
        device = devices[item]
        fields = [device["name"], drain, gate, source, bulk, model]
        fields.append(f"w={device['w']:.6g} l={length:.6g} ng={device['fingers']}")
        fields.append(" ".join(f"{field}={device[field]:.6g}" for field in SUMMED[1:]))
        fields += [f"{key}={value}" for key, value in device["extra"].items()]
        written.append(" ".join(fields))
    return written


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m layout.merge_fingers EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(parse_mos(line) for line in lines):
        sys.exit(f"{source}: no MOS instance to merge")
    merged = merge(lines)
    header = f"* written by layout/merge_fingers.py from {source.name}: parallel fingers merged"
    target.write_text("\n".join([header, *merged]) + "\n")


if __name__ == "__main__":
    main()
