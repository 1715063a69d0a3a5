# =====================================================================
#  spice_to_verilog.py -- kit-cell subcircuit as structural Verilog
# =====================================================================
# Pin order comes from the kit's transistor-level SPICE and pin direction
# from its blackbox Verilog. The cells' functions are left to the reader
# of the output, which takes them from the kit's Liberty.

import argparse
import os
import re
import sys
from pathlib import Path

KIT         = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE   = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_VERILOG = KIT / "verilog" / "sky130_fd_sc_hd__blackbox.v"
PREFIX      = "sky130_fd_sc_hd__"
GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")
IDENTIFIER  = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


# {name: (ports, body lines)}, names in lower case
def read_subckts(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def kit_pins(cells, kit_spice=KIT_SPICE):
    wanted = {c.lower() for c in cells}
    pins = {}
    with open(kit_spice) as handle:
        for line in handle:
            if line[:7].lower() == ".subckt":
                words = line.split()
                if words[1].lower() in wanted:
                    pins[words[1].lower()] = words[2:]
    missing = wanted - set(pins)
    if missing:
        raise NetlistError(f"cells not in the kit's SPICE: {', '.join(sorted(missing))}")
    return pins


def kit_outputs(cells, kit_verilog=KIT_VERILOG):
    text = Path(kit_verilog).read_text()
    outputs = {}
    for cell in cells:
        found = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\((.*?)\bendmodule\b", text, re.S | re.I)
        if not found:
            raise NetlistError(f"cell {cell} not in the kit's Verilog")
        outputs[cell.lower()] = set(re.findall(r"\boutput\s+(\w+)", found.group(1)))
    return outputs


def escape(net):
    return net if IDENTIFIER.match(net) else "\\" + net + " "


def convert(text, subckt, power="vdd", ground="vss", kit_spice=KIT_SPICE, kit_verilog=KIT_VERILOG):
    subckts = read_subckts(text)
    if subckt.lower() not in subckts:
        raise NetlistError(f"no .subckt {subckt}")
    ports, body = subckts[subckt.lower()]

    # instances
    for rail in (power, ground):
        if rail not in ports:
            raise NetlistError(f"{subckt} has no port {rail}")
    instances = []
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            raise NetlistError(f"control line inside {subckt}: {line}")
        if words[0][0].lower() != "x":
            raise NetlistError(f"{words[0]} is not a cell instance (only X instances of kit cells)")
        if any("=" in w for w in words[1:]):
            raise NetlistError(f"{words[0]} has parameters")
        cell = words[-1]
        if not cell.lower().startswith(PREFIX):
            raise NetlistError(f"{words[0]} is a {cell}, not a {PREFIX} cell")
        instances.append((words[0], cell.lower(), words[1:-1]))
    if not instances:
        raise NetlistError(f"{subckt} holds no cell instances")

    cells = sorted({cell for _, cell, _ in instances})
    order = kit_pins(cells, kit_spice)
    outputs = kit_outputs(cells, kit_verilog)

    # connections by pin name
    driven = {}
    read = set()
    lines = []
    for name, cell, nets in instances:
        pins = order[cell]
        if len(nets) != len(pins):
            raise NetlistError(f"{name}: {len(nets)} nets for the {len(pins)} pins of {cell}")
        connections = []
        for pin, net in zip(pins, nets):
            if pin in GROUND_PINS or pin in SUPPLY_PINS:
                rail = ground if pin in GROUND_PINS else power
                if net != rail:
                    raise NetlistError(f"{name}: power pin {pin} on {net}, not {rail}")
                continue
            if net in (power, ground):
                raise NetlistError(f"{name}: signal pin {pin} tied to the rail {net}")
            if pin in outputs[cell]:
                if net in driven:
                    raise NetlistError(f"net {net} driven by {driven[net]} and {name}")
                driven[net] = name
            else:
                read.add(net)
            connections.append(f".{pin}({escape(net)})")
        lines.append(f"  {cell} {escape(name)} ({', '.join(connections)});")

    # ports and inner nets
    signal_ports = [p for p in ports if p not in (power, ground)]
    for port in signal_ports:
        if port not in driven and port not in read:
            raise NetlistError(f"port {port} is connected to nothing")
    undriven = sorted(net for net in read if net not in driven and net not in signal_ports)
    if undriven:
        raise NetlistError(f"inner nets with no driver: {', '.join(undriven)}")
    wires = sorted((set(driven) | read) - set(signal_ports))

    out = [f"// structural netlist of {subckt}, typed out by benches/logic/spice_to_verilog.py",
           f"module {subckt} ({', '.join(escape(p) for p in signal_ports)});"]
    for port in signal_ports:
        out.append(f"  {'output' if port in driven else 'input'} {escape(port)};")
    for wire in wires:
        out.append(f"  wire {escape(wire)};")
    out += lines
    out.append("endmodule")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="structural Verilog of a subcircuit of sky130_fd_sc_hd cells")
    parser.add_argument("spice")
    parser.add_argument("subckt")
    parser.add_argument("-o", "--output", default="-")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--kit-spice", default=str(KIT_SPICE))
    parser.add_argument("--kit-verilog", default=str(KIT_VERILOG))
    args = parser.parse_args(argv)
    try:
        verilog = convert(Path(args.spice).read_text(), args.subckt, args.power, args.ground,
                          args.kit_spice, args.kit_verilog)
    except (NetlistError, OSError) as error:
        print(f"spice_to_verilog: {error}", file=sys.stderr)
        return 1
    if args.output == "-":
        sys.stdout.write(verilog)
    else:
        Path(args.output).write_text(verilog)
    return 0


if __name__ == "__main__":
    sys.exit(main())
