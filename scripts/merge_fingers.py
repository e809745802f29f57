# ==============================================================================
# merge_fingers.py  parallel MOS fingers of an extracted netlist merged
# ==============================================================================

"""Writes each group of parallel MOS fingers as one device.

Magic lists every finger as a device. A group of fingers with the same model,
gate, bulk, width, length and the same two channel nodes becomes one device at
the finger's width with m and mult both set to the finger count, as the kit's
schematic symbols write a multi-finger device. The kit scales a device's
threshold shift with its width and its random part by 1/sqrt(l w mult), so the
merged device keeps both. Magic puts a net's whole junction area on one
finger, so the areas and perimeters are summed by node and shared out evenly.
Every other line is copied unchanged.
"""

import argparse
import pathlib
import sys

MOS_PREFIX = "sky130_fd_pr__"
MOS_KINDS  = ("nfet", "pfet")
JUNCTION   = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def is_mos(fields):
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return False
    model = fields[5]
    return model.startswith(MOS_PREFIX) and model[len(MOS_PREFIX):].split("_")[0] in MOS_KINDS


def parameters(fields, line_number):
    values = {}
    for item in fields[6:]:
        name, equals, value = item.partition("=")
        if not equals or not value:
            raise NetlistError(f"line {line_number}: {item!r} is not a name=value parameter")
        values[name.lower()] = value
    for name in ("w", "l", *JUNCTION):
        if name not in values:
            raise NetlistError(f"line {line_number}: the device has no {name}")
    for name in ("m", "mult", "nf"):
        if name in values and float(values[name]) != 1:
            raise NetlistError(f"line {line_number}: the device already has {name}={values[name]}")
    return values


# ------------------------------------------------------------------------------
# grouping
# ------------------------------------------------------------------------------

def merge(lines):
    groups = {}
    order = []
    out = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected in Magic's netlist")
        fields = line.split()
        if not is_mos(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        values = parameters(fields, number)
        key = (model, frozenset((drain, source)), gate, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0, "area": {}, "perimeter": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + float(values[area])
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + float(values[perimeter])

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, _, gate, bulk, width, length = item
        group = groups[item]
        count = group["fingers"]
        drain, source = group["drain"], group["source"]

        # A finger whose drain and source are one node keeps both areas there.
        share = 2 if drain == source else 1
        ad = group["area"].get(drain, 0.0) / count / share
        pd = group["perimeter"].get(drain, 0.0) / count / share
        as_ = group["area"].get(source, 0.0) / count / share
        ps = group["perimeter"].get(source, 0.0) / count / share
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                    f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={width} l={length} "
                    f"mult={count} m={count}\n")
    return text, len(order), sum(groups[key]["fingers"] for key in order)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    if not arguments.netlist.is_file():
        raise NetlistError(f"{arguments.netlist}: no such netlist")
    lines = arguments.netlist.read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{arguments.netlist}: no .subckt")
    text, devices, fingers = merge(lines)
    if fingers == 0:
        raise NetlistError(f"{arguments.netlist}: no MOS device")

    header = f"* generated by scripts/merge_fingers.py from {arguments.netlist.name}: {fingers} fingers as {devices} devices\n"
    arguments.output.write_text(header + "".join(text))
    print(f"{arguments.output}: {fingers} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"error: {error}")
