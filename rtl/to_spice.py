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

With a SPEF of the routed netlist, each net gets its total extracted
capacitance as one capacitor to VSS. Kit cells without devices (fillers)
are left out.

usage: to_spice.py NETLIST.json KIT.spice TOP "PORT ..." OUT.spice [NETS.spef]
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
    """Pin order of every kit subcircuit, and the set of those with devices."""
    orders = {}
    with_devices = set()
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                current = fields[1]
                orders[current] = fields[2:]
            elif fields and fields[0].lower() == ".ends":
                current = None
            elif fields and current and fields[0][0].upper() in "XMRCD":
                with_devices.add(current)
    if not orders:
        fail("no .subckt found in %s" % path)
    return orders, with_devices


def read_spef(path):
    """Total capacitance in farad of each net of a SPEF, by its unescaped name."""
    names = {}
    scale = None
    totals = {}
    with open(path) as handle:
        text = handle.read()
    if not text.startswith("*SPEF"):
        fail("%s is not a SPEF file" % path)
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}
            if len(fields) != 3 or fields[2].upper() not in units:
                fail("%s:%d: bad *C_UNIT" % (path, number))
            scale = float(fields[1]) * units[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            section = "map"
        elif section == "map" and re.fullmatch(r"\*\d+", fields[0]):
            if len(fields) != 2:
                fail("%s:%d: bad name map line" % (path, number))
            names[fields[0]] = fields[1].replace("\\", "")
        elif fields[0] == "*D_NET":
            section = "nets"
            if scale is None:
                fail("%s: *D_NET before *C_UNIT" % path)
            if len(fields) != 3:
                fail("%s:%d: bad *D_NET line" % (path, number))
            net = names.get(fields[1], fields[1].replace("\\", ""))
            if net.startswith("*"):
                fail("%s:%d: net %s is not in the name map" % (path, number, net))
            try:
                totals[net] = float(fields[2]) * scale
            except ValueError:
                fail("%s:%d: capacitance '%s' is not a number" % (path, number, fields[2]))
        elif section == "map" and fields[0].startswith("*"):
            section = None
    if not totals:
        fail("no *D_NET in %s" % path)
    return totals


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
    if len(argv) not in (6, 7):
        fail("usage: to_spice.py NETLIST.json KIT.spice TOP \"PORT ...\" OUT.spice [NETS.spef]")
    json_path, kit_path, top, port_text, out_path = argv[1:6]
    spef_path = argv[6] if len(argv) == 7 else None

    with open(json_path) as handle:
        design = json.load(handle)
    if top not in design.get("modules", {}):
        fail("module %s not in %s" % (top, json_path))
    module = design["modules"][top]
    kit, with_devices = kit_pin_orders(kit_path)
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
        if kind not in with_devices:
            continue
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

    wires = []
    if spef_path:
        by_name = {}
        for name, net in module["netnames"].items():
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, str):
                    continue
                by_name[name if len(net["bits"]) == 1 else "%s[%d]" % (name, index)] = bit
        for net, farad in sorted(read_spef(spef_path).items()):
            if net in SUPPLIES:
                continue
            if net not in by_name:
                fail("SPEF net %s is not in %s" % (net, json_path))
            bit = by_name[net]
            node = names.get(bit, "n%d" % bit)
            wires.append("CW%d %s VSS %.4ef" % (len(wires), node, farad * 1e15))

    with open(out_path, "w") as handle:
        handle.write("* generated by rtl/to_spice.py from %s, do not edit\n" % json_path)
        if spef_path:
            handle.write("* wire capacitance from %s, one capacitor to VSS a net\n" % spef_path)
        handle.write("* kit cells from sg13g2_stdcell.spice, not included here\n\n")
        handle.write(".subckt %s %s %s\n" % (top, " ".join(ports), " ".join(SUPPLIES)))
        handle.write("\n".join(lines) + "\n")
        if wires:
            handle.write("\n* wires\n" + "\n".join(wires) + "\n")
        handle.write(".ends %s\n" % top)


if __name__ == "__main__":
    main(sys.argv)
