#!/usr/bin/env python3
# ==========================================================================
# to_spice.py  Yosys JSON netlist to a kit-cell SPICE subcircuit
# ==========================================================================
"""Write a gate netlist from Yosys (write_json) as one SPICE subcircuit.

Yosys's own write_spice orders cell pins as the Liberty lists them and adds
no supply pins, so the kit's SPICE subcircuits would be wired wrongly.
Here every instance takes the pin order of the kit's standard-cell SPICE,
and the subcircuit ports follow the order given on the command line, with
the supplies VDD and VSS last.

usage: to_spice.py NETLIST.json KIT.spice TOP "PORT ..." OUT.spice
       (a bus is given as NAME[MSB:LSB])
"""

import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def fail(message):
    sys.stderr.write("to_spice.py: %s\n" % message)
    sys.exit(1)


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    if not orders:
        fail("no .subckt found in %s" % path)
    return orders


def expand_ports(text):
    names = []
    for item in text.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if match:
            base, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if msb >= lsb else 1
            names += ["%s[%d]" % (base, i) for i in range(msb, lsb + step, step)]
        elif re.fullmatch(r"\w+", item):
            names.append(item)
        else:
            fail("bad port '%s'" % item)
    return names


# --------------------------------------------------------------------------
# Net names
# --------------------------------------------------------------------------

def bit_names(module):
    names = {}

    def put(bits, base, width):
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            names.setdefault(bit, base if width == 1 else "%s[%d]" % (base, index))

    # ports first, then public nets, then generated ones
    for name, port in module["ports"].items():
        put(port["bits"], name, len(port["bits"]))
    for name, net in sorted(module["netnames"].items()):
        if not net["hide_name"] and re.fullmatch(r"\w+", name):
            put(net["bits"], name, len(net["bits"]))
    return names


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")


# --------------------------------------------------------------------------
# Writer
# --------------------------------------------------------------------------

def main(argv):
    if len(argv) != 6:
        fail("usage: to_spice.py NETLIST.json KIT.spice TOP \"PORT ...\" OUT.spice")
    json_path, kit_path, top, port_text, out_path = argv[1:]

    with open(json_path) as handle:
        design = json.load(handle)
    if top not in design.get("modules", {}):
        fail("module %s not in %s" % (top, json_path))
    module = design["modules"][top]
    kit = kit_pin_orders(kit_path)
    names = bit_names(module)

    ports = expand_ports(port_text)
    module_ports = set(names[bit] for port in module["ports"].values()
                       for bit in port["bits"] if not isinstance(bit, str))
    if set(ports) != module_ports or len(ports) != len(module_ports):
        fail("ports given %s differ from the netlist's %s"
             % (sorted(set(ports) ^ module_ports), sorted(module_ports)))

    lines = []
    used = set()
    unconnected = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            fail("cell %s of type %s is not a kit cell" % (cell_name, kind))
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                unconnected += 1
                nodes.append("nc_%d" % unconnected)
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                fail("pin %s of %s is tied to a constant or is a bus" % (pin, cell_name))
            nodes.append(names.get(bits[0], "n%d" % bits[0]))
        extra = set(cell["connections"]) - set(kit[kind])
        if extra:
            fail("pins %s of %s are not in the kit's %s" % (sorted(extra), cell_name, kind))

        instance = "X" + (spice_name(cell_name) if not cell_name.startswith("$")
                          else "cell%d" % len(lines))
        while instance in used:
            instance += "_"
        used.add(instance)
        lines.append("%s %s %s" % (instance, " ".join(nodes), kind))

    with open(out_path, "w") as handle:
        handle.write("* generated by rtl/to_spice.py from %s, do not edit\n" % json_path)
        handle.write("* kit cells from sg13g2_stdcell.spice, not included here\n\n")
        handle.write(".subckt %s %s %s\n" % (top, " ".join(ports), " ".join(SUPPLIES)))
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends %s\n" % top)


if __name__ == "__main__":
    main(sys.argv)
