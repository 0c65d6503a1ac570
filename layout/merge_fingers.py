"""Residue stage extraction with merged fingers"""

import argparse
import sys
from collections import defaultdict

MOS_PREFIX = "sky130_fd_pr__"
MOS_KINDS = ("nfet", "pfet")


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.rstrip("\n")
            if text.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation before any line")
                lines[-1] += " " + text[1:].strip()
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
    return lines


def split_instance(fields):
    """Nets, model and parameters of an instance line."""
    nets = []
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
        else:
            nets.append(field)
    if not nets:
        raise NetlistError(f"instance {fields[0]} has no model")
    return nets[:-1], nets[-1], parameters


def is_mos(model):
    name = model.lower()
    return name.startswith(MOS_PREFIX) and any(f"__{kind}_" in name for kind in MOS_KINDS)


def number(parameters, key, where):
    try:
        return float(parameters[key])
    except (KeyError, ValueError):
        raise NetlistError(f"{where} has no numeric {key}")


def read_subcircuits(paths):
    """Ports and body lines of every subcircuit in the schematic files."""
    found = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                found[current] = (fields[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                found[current][1].append(fields)
    return found


def flatten(subcircuits, name, nets, prefix, devices):
    """Schematic MOSFETs of one subcircuit with flat names (x1/n becomes x1_n)."""
    ports, body = subcircuits[name]
    mapping = dict(zip(ports, nets))
    for fields in body:
        if not fields[0].lower().startswith("x"):
            continue
        terminals, model, parameters = split_instance(fields)
        local = [mapping.get(net, prefix + net) for net in terminals]
        if model in subcircuits:
            flatten(subcircuits, model, local, prefix + fields[0] + "_", devices)
        elif is_mos(model):
            if len(local) != 4:
                raise NetlistError(f"{prefix}{fields[0]} has {len(local)} terminals")
            devices.append({
                "name": prefix + fields[0],
                "model": model,
                "nets": local,
                "w": number(parameters, "w", prefix + fields[0]),
                "l": number(parameters, "l", prefix + fields[0]),
                "nf": int(number(parameters, "nf", prefix + fields[0])) if "nf" in parameters else 1,
            })
    return devices


def schematic_devices(paths, top):
    subcircuits = read_subcircuits(paths)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in {', '.join(paths)}")
    ports = subcircuits[top][0]
    return ports, flatten(subcircuits, top, ports, "", [])


def group_key(model, nets, length):
    drain, gate, source, bulk = nets
    return (model, round(length, 4), gate, bulk, frozenset((drain, source)))


def merge(extracted, schematic_paths, top):
    """Merged netlist text and a summary line."""
    ports, devices = schematic_devices(schematic_paths, top)

    # Index the schematic's devices
    wanted = defaultdict(list)
    for device in devices:
        wanted[group_key(device["model"], device["nets"], device["l"])].append(device)
    for key, matches in wanted.items():
        if len(matches) > 1:
            names = ", ".join(device["name"] for device in matches)
            raise NetlistError(f"schematic devices {names} share their nets, so their fingers can't be told apart")

    # Sort the extracted lines
    header = None
    fingers = defaultdict(list)
    others = []
    for line in logical_lines(extracted):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != top:
                raise NetlistError(f"{extracted} holds {fields[1]}, not {top}")
            if fields[2:] != ports:
                raise NetlistError(f"{extracted} has other ports than the schematic")
            header = line
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x"):
            terminals, model, parameters = split_instance(fields)
            if is_mos(model):
                if len(terminals) != 4:
                    raise NetlistError(f"{fields[0]} has {len(terminals)} terminals")
                length = number(parameters, "l", fields[0])
                fingers[group_key(model, terminals, length)].append((terminals, parameters, fields[0]))
            else:
                others.append(line)
        elif keyword.startswith("."):
            raise NetlistError(f"{extracted}: unexpected {fields[0]}")
        else:
            others.append(line)
    if header is None:
        raise NetlistError(f"{extracted} has no .subckt {top}")

    merged = []
    seen = set()
    dummies = 0
    for key in sorted(fingers, key=lambda key: (key[0], key[2], sorted(key[4]), key[1])):
        group = fingers[key]
        model, length, gate, bulk, ends = key
        matches = wanted.get(key, [])
        if matches:
            device = matches[0]
            name = device["name"]
            drain, _, source, _ = device["nets"]
        elif len(ends) == 1 and gate in ends and gate == bulk:
            # Drop dummies with every terminal on one net, which carry nothing
            continue
        elif len(ends) == 1 and gate in ends:
            # Keep other dummies as one device each, so that their junctions
            # still load their net
            dummies += 1
            name = f"xdummy{dummies}"
            drain = source = gate
        else:
            where = ", ".join(finger[2] for finger in group)
            raise NetlistError(f"extracted {where} ({model} on {gate}) has no schematic device")

        # Add the fingers' widths and the junctions on each end
        width = 0.0
        area = defaultdict(float)
        perimeter = defaultdict(float)
        for terminals, parameters, instance in group:
            width += number(parameters, "w", instance)
            for net, side in ((terminals[0], "d"), (terminals[2], "s")):
                area[net] += number(parameters, f"a{side}", instance)
                perimeter[net] += number(parameters, f"p{side}", instance)
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2

        if matches:
            seen.add(name)
            if abs(width - device["w"]) > 0.01 * device["w"]:
                raise NetlistError(f"{name}: fingers add up to w={width:g}, schematic w={device['w']:g}")
            if len(group) != device["nf"]:
                raise NetlistError(f"{name}: {len(group)} fingers, schematic nf={device['nf']}")
        merged.append(
            f"{name} {drain} {gate} {source} {bulk} {model} l={length:g} w={width:g} nf={len(group)}"
            f" ad={area[drain]:.6g} as={area[source]:.6g} pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}")

    missing = [device["name"] for device in devices if device["name"] not in seen]
    if missing:
        raise NetlistError(f"no extracted fingers for {', '.join(missing)}")

    count = sum(len(group) for group in fingers.values())
    summary = f"{count} extracted fingers merged into {len(merged)} devices ({dummies} of them dummies)"
    text = "\n".join([f"* {top}, extracted by Magic, fingers merged", header] + merged + others + [".ends " + top]) + "\n"
    return text, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's flat netlist")
    parser.add_argument("output")
    parser.add_argument("--schematic", nargs="+", required=True)
    parser.add_argument("--top", default="residue_stage")
    arguments = parser.parse_args()
    try:
        text, summary = merge(arguments.extracted, arguments.schematic, arguments.top)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {summary}, wrote {arguments.output}")


if __name__ == "__main__":
    main()
