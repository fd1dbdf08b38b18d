#!/usr/bin/env python3
# Device-by-device netlist comparison

import argparse
import re
import shlex
import sys
from pathlib import Path

CELLS = ["bias", "noise_amp", "chargepump", "comparator", "ring", "tspc_div2"]
UNIT = re.compile(r"^(.*)\[(\d+)\]$")
COPIES = ("m", "mult")


# Join continuation lines and keep the cell's own subcircuit
def read_cell(path, cell):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            name, device = parse_device(line)
            devices[name] = device
    if ports is None:
        sys.exit(f"{path} has no subcircuit {cell}")
    return ports, devices


# Split a device line into nets, model and parameters
def parse_device(line):
    lexer = shlex.shlex(line, posix=True)
    lexer.whitespace_split = True
    lexer.commenters = ""
    words = list(lexer)
    name = words[0]
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            positional.append(word)

    # Kit devices end in their model, plain capacitors in their value
    if name[0].upper() == "X":
        model = positional[-1]
        nets = positional[:-1]
    else:
        model = name[0].upper()
        params["value"] = positional[-1]
        nets = positional[:-1]
    return name, {"model": model, "nets": nets, "params": params}


def copies(device):
    return int(float(device["params"].get("m", "1")))


# Bring a vector unit's name back to the old scalar spelling
def net_name(net):
    match = UNIT.match(net)
    return f"{match.group(1)}{match.group(2)}" if match else net


def unit_base(name, old):
    match = UNIT.match(name)
    if not match:
        return name, None
    base, index = match.groups()
    for candidate in (f"{base}{index}", f"{base}_{index}"):
        if candidate in old:
            return candidate, None
    return base, index


# Model, nets and every parameter apart from the copy count
def differences(unit, device):
    fields = {}
    if unit["model"] != device["model"]:
        fields["model"] = (unit["model"], device["model"])
    if unit["nets"] != device["nets"]:
        fields["nets"] = (" ".join(unit["nets"]), " ".join(device["nets"]))
    keys = (set(unit["params"]) | set(device["params"])) - set(COPIES)
    for key in sorted(keys):
        now, before = unit["params"].get(key), device["params"].get(key)
        if now != before:
            fields[key] = (now, before)
    return fields


def compare_cell(cell, before, after):
    old_ports, old = read_cell(before, cell)
    new_ports, new = read_cell(after, cell)
    problems = []
    if old_ports != new_ports:
        problems.append(f"ports differ: {old_ports} against {new_ports}")

    # Group the new devices under the old names
    groups = {}
    for name, device in new.items():
        base, index = unit_base(name, old)
        device = dict(device, nets=[net_name(net) for net in device["nets"]])
        groups.setdefault(base, []).append((name, index, device))

    units, parallel = 0, []
    for name, device in old.items():
        members = groups.pop(name, None)
        if members is None:
            problems.append(f"{name} is missing from the new netlist")
            continue
        count = copies(device)
        units += count
        if count == 1:
            if len(members) != 1 or members[0][1] is not None:
                problems.append(f"{name} became {len(members)} devices")
                continue
        else:
            if len(members) != count:
                problems.append(f"{name} has m={count} but {len(members)} units")
                continue
            parallel.append(f"{name} m={count} against {count} units")

        # Check each unit in full, apart from its copy count
        for new_name, _, unit in members:
            if copies(unit) != 1:
                problems.append(f"{new_name} has m={copies(unit)}")
            for field, (now, before) in differences(unit, device).items():
                problems.append(f"{new_name} {field} is {now}, was {before} in {name}")

    for base, members in groups.items():
        problems.append(f"{', '.join(name for name, _, _ in members)} only in the new netlist")
    return len(old), units, parallel, problems


def main():
    parser = argparse.ArgumentParser(description="compare two netlist folders device by device")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args()

    failed = False
    for cell in args.cells:
        print(f"comparing {cell}")
        devices, units, parallel, problems = compare_cell(cell, Path(args.before) / f"{cell}.spice",
                                                          Path(args.after) / f"{cell}.spice")
        for note in parallel:
            print(f"  parallel units: {note}")
        for problem in problems:
            print(f"  {problem}")
        verdict = "MISMATCH" if problems else "match"
        print(f"  {cell}: {devices} devices ({units} units) compared, {verdict}")
        failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
