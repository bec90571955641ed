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

PORTS = "clk en bias_ok comp cal calb thr t0 t1 t2 t3 t4 ready det vdd vss"

# ---------------------------------------------------------------- buffers
# Same cells as the co-simulation wrapper, so that either view can be included.
INPUTS = {"clk": "clk_i", "en": "en_i", "bias_ok": "bias_ok_i", "comp": "comp_i"}
OUTPUTS = {"cal": "cal_o", "thr": "thr_o", "ready": "ready_o", "det": "det_o",
           "trim[0]": "t0_o", "trim[1]": "t1_o", "trim[2]": "t2_o",
           "trim[3]": "t3_o", "trim[4]": "t4_o"}
INPUT_BUFFERS = """\
xbclk   clk_i     clk     vdd vss sg13g2_buf_1
xben    en_i      en      vdd vss sg13g2_buf_1
xbbias  bias_ok_i bias_ok vdd vss sg13g2_buf_1
xbcomp  comp_i    comp    vdd vss sg13g2_buf_1
"""
OUTPUT_BUFFERS = """\
xbcal   cal   {cal}   vdd vss sg13g2_buf_4
xicalb  calb  {cal}   vdd vss sg13g2_inv_4
xbthr   thr   {thr}   vdd vss sg13g2_buf_1
xbt4    t4    {t4}    vdd vss sg13g2_buf_1
xbt3    t3    {t3}    vdd vss sg13g2_buf_1
xbt2    t2    {t2}    vdd vss sg13g2_buf_1
xbt1    t1    {t1}    vdd vss sg13g2_buf_1
xbt0    t0    {t0}    vdd vss sg13g2_buf_1
xbready ready {ready} vdd vss sg13g2_buf_1
xbdet   det   {det}   vdd vss sg13g2_buf_1
"""
BUFFER_CELLS = {"sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_4"}


def kit_pins():
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def bit_names(module):
    # Yosys may drive two outputs from one net (thr and ready), so a net keeps
    # the first name and every output buffer reads its port's net.
    names = {}
    drivers = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            key = name if len(bits) == 1 else f"{name}[{index}]"
            label = INPUTS.get(key) or OUTPUTS.get(key)
            if label is None:
                raise SystemExit(f"unexpected port bit {key}")
            names.setdefault(bit, label)
            if key in OUTPUTS:
                drivers[key] = bit
    return names, drivers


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
    names, drivers = bit_names(module)
    outputs = {key.replace("trim[", "t").rstrip("]"): net(bit, names)
               for key, bit in drivers.items()}

    lines = [f".subckt search {PORTS}", "", "* input and output buffers",
             INPUT_BUFFERS + OUTPUT_BUFFERS.format(**outputs), "* synthesised logic"]
    used = set(BUFFER_CELLS)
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
    lines += ["", ".ends search", ""]

    header = ["* search_gates.spice  offset search as sg13g2 cells",
              "* cells: " + " ".join(sorted(used)), ""]
    pathlib.Path(target).write_text("\n".join(header + lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gates_spice.py search.json search_gates.spice")
    main(sys.argv[1], sys.argv[2])
