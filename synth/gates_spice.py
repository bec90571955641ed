#!/usr/bin/env python3
# ============================================================================
# gates_spice.py  gate-level search view from the Yosys netlist
# ============================================================================

import json
import os
import pathlib
import sys

KIT_SPICE = (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")

# same ports as the co-simulated view in spice/search_cosim.spice
PORTS = "clk en bias_ok comp cal thr t4 t3 t2 t1 t0 ready det vdd vss"


def kit_pins():
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def port_net(key):
    return key.replace("trim[", "t").rstrip("]")


def bit_names(module):
    # Yosys may drive two outputs from one net (thr and ready), so a net keeps
    # the first port's name and each later port gets a buffer from it.
    names, shared = {}, []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            key = name if len(bits) == 1 else f"{name}[{index}]"
            label = port_net(key)
            if label not in PORTS.split():
                raise SystemExit(f"unexpected port bit {key}")
            if bit in names:
                if port["direction"] != "output":
                    raise SystemExit(f"input {key} shares a net")
                shared.append((label, bit))
            else:
                names[bit] = label
    return names, shared


def net(bit, names):
    if bit == "0":
        return "vss"
    if bit == "1":
        return "vdd"
    if bit in ("x", "z"):
        raise SystemExit("undriven or unknown bit in the netlist")
    return names.get(bit, f"n{bit}")


def main(source, target):
    design = json.loads(pathlib.Path(source).read_text())
    module = design["modules"]["offset_search"]
    pins = kit_pins()
    names, shared = bit_names(module)

    lines = [f".subckt search_logic {PORTS}", "", "* synthesised logic"]
    used = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"{kind} is not a kit cell")
        used.add(kind)
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0], names))
            else:
                raise SystemExit(f"pin {pin} of {kind} ({name}) is not connected")
        lines.append(f"xg{index} {' '.join(nodes)} {kind}")
    if shared:
        lines += ["", "* outputs that share a net"]
        used.add("sg13g2_buf_1")
    for label, bit in shared:
        lines.append(f"xs{label} {label} {net(bit, names)} vdd vss sg13g2_buf_1")
    lines += ["", ".ends search_logic", ""]

    header = ["* search_gates.spice  offset search as sg13g2 cells",
              "* written by synth/gates_spice.py from the Yosys netlist",
              "* cells: " + " ".join(sorted(used)), ""]
    pathlib.Path(target).write_text("\n".join(header + lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gates_spice.py search.json search_gates.spice")
    main(sys.argv[1], sys.argv[2])
