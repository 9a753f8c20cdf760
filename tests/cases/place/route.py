# Both furl macros routed in a small top level, with facts.txt written for furl::place to judge
# openroad -python -exit route.py TECH_LEF CELLS_LEF HPF_LEF OSC_LEF TOP_V FOLDER
import sys

import odb
from openroad import Design, Tech

tech_lef, cells_lef, hpf_lef, osc_lef, verilog, folder = sys.argv[1:7]

tech = Tech()
for lef in (tech_lef, cells_lef, hpf_lef, osc_lef):
    tech.readLef(lef)
design = Design(tech)
design.readVerilog(verilog)
design.link("furl_place_top")


# evalTclString hands back a failed command's message as its result and raises nothing, so each command
# runs under catch and a failure ends the run.
def tcl(command):
    if design.evalTclString(f"catch {{{command}}} message") != "0":
        raise SystemExit(f"{command}: {design.evalTclString('set message')}")


# die and tracks
tcl("initialize_floorplan -die_area {0 0 580 300} -core_area {10.12 10.88 569.94 288.32} -site unithd")
tcl("make_tracks")

# OpenROAD's own check of each macro abstract, after the tracks so that it checks pins against them too
tcl("check_ip -master furl_hpf")
tcl("check_ip -master furl_relax_osc")

# Macro pins sit on the tracks relative to the macro's origin, so each origin is on a multiple of the
# vertical layers' common pitch (0.92 um) in x and of the horizontal layers' (3.4 um) in y.
tcl("place_inst -name hpf -origin {27.6 27.2} -orientation R0 -status FIRM")
tcl("place_inst -name osc -origin {349.6 27.2} -orientation R0 -status FIRM")
tcl("cut_rows")

# Supplies go on special nets and are left to a PDN, so neither router touches them.
tcl("add_global_connection -net VDD -pin_pattern {^(VPWR|VPB|vdd)$} -power")
tcl("add_global_connection -net VSS -pin_pattern {^(VGND|VNB|vss)$} -ground")
tcl("global_connect")

# Die pins across the die from their macro, so that a straight route would cross a macro.
die_pins = [
    ("osc_ibias", 0, 40),
    ("clk", 0, 60),
    ("hpf_in", 580, 150),
    ("hpf_out", 580, 160),
    ("hpf_ref", 580, 170),
    ("hpf_vcm", 580, 180),
    ("hpf_ibias", 580, 190),
]
for name, x, y in die_pins:
    tcl(f"place_pin -pin_name {name} -layer met3 -location {{{x} {y}}} -pin_size {{0.8 0.3}} -force_to_die_boundary")

# clock buffer above the oscillator, clear of both macros
tcl("place_inst -name clk_buffer -location {497 100} -status PLACED")
tcl("detailed_placement")

# routing
tcl("set_routing_layers -signal met1-met5")
tcl("pin_access")
tcl("global_route")
tcl(f"detailed_route -droute_end_iter 64 -or_seed 7 -output_drc {folder}/drc.rpt")

block = design.getBlock()
rows = []
rows.append(f"dbu_per_micron {block.getDbUnitsPerMicron()}")


def rect(box):
    return f"{box.xMin()} {box.yMin()} {box.xMax()} {box.yMax()}"


# macros and their pins
macros = [inst for inst in block.getInsts() if inst.getMaster().isBlock()]
for inst in macros:
    rows.append(f"macro {inst.getName()} {inst.getMaster().getName()} {rect(inst.getBBox())}")
for inst in macros:
    for iterm in inst.getITerms():
        term = iterm.getMTerm()
        net = iterm.getNet().getName() if iterm.getNet() else "-"
        for layer, shape in iterm.getGeometries():
            rows.append(f"pin {inst.getName()} {term.getName()} {net} {term.getSigType()} {layer.getName()} {rect(shape)}")

# Access points are counted by master pin, since the Python wrapper of dbITerm.getAccessPoints gives no map.
# That count is the instance's own only while each macro master is placed once.
access = {}
for point in block.getAccessPoints():
    mpin = point.getMPin()
    if mpin:
        key = (mpin.getMTerm().getMaster().getName(), mpin.getMTerm().getName())
        access[key] = access.get(key, 0) + 1
masters = [inst.getMaster().getName() for inst in macros]
for inst in macros:
    master = inst.getMaster().getName()
    if masters.count(master) != 1:
        raise SystemExit(f"{master} is placed {masters.count(master)} times")
    for iterm in inst.getITerms():
        term = iterm.getMTerm()
        if term.getSigType() not in ("POWER", "GROUND"):
            rows.append(f"access {inst.getName()} {term.getName()} {access.get((master, term.getName()), 0)}")

# The path iterator leaves out RECT patches, and the decoder's getRect takes output arguments that the Python
# wrapper can't pass, so each patch is read from the wire's opcodes: a RECT opcode (14) and three operands
# (11) hold its offsets from the last point, which the decoder gives.
RECT_OPCODE = 14
OPERAND_OPCODE = 11


def patches(wire):
    starts = [i for i in range(wire.length()) if wire.getOpcode(i) & 0x1F == RECT_OPCODE]
    if any(i + 3 >= wire.length() or any(wire.getOpcode(i + k) & 0x1F != OPERAND_OPCODE for k in (1, 2, 3)) for i in starts):
        raise SystemExit("a RECT opcode without its three operands")
    offsets = [[wire.getData(i + k) for k in range(4)] for i in starts]
    decoder = odb.dbWireDecoder()
    decoder.begin(wire)
    anchors = []
    point = None
    while True:
        opcode = decoder.next()
        if opcode == odb.dbWireDecoder.END_DECODE:
            break
        if opcode == odb.dbWireDecoder.POINT:
            point = decoder.getPoint()
        elif opcode == odb.dbWireDecoder.POINT_EXT:
            point = decoder.getPoint_ext()[:2]
        elif opcode == odb.dbWireDecoder.RECT:
            anchors.append((decoder.getLayer().getName(), point))
    if len(anchors) != len(offsets):
        raise SystemExit(f"{len(anchors)} RECT patches decoded but {len(offsets)} RECT opcodes")
    for (layer, (x, y)), (x0, y0, x1, y1) in zip(anchors, offsets):
        yield layer, f"{x + x0} {y + y0} {x + x1} {y + y1}"


# routed shapes, each layer of a via on its own row
for net in block.getNets():
    wire = net.getWire()
    if net.isSpecial() or wire is None:
        continue
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    while paths.getNextPath(path):
        piece = odb.dbWirePathShape()
        while paths.getNextShape(piece):
            shape = piece.shape
            if shape.isVia():
                via = shape.getTechVia() or shape.getVia()
                x, y = piece.point.getX(), piece.point.getY()
                for box in via.getBoxes():
                    rows.append(f"wire {net.getName()} {box.getTechLayer().getName()} {box.xMin() + x} {box.yMin() + y} {box.xMax() + x} {box.yMax() + y}")
            else:
                rows.append(f"wire {net.getName()} {piece.layer.getName()} {rect(shape)}")
    for layer, patch in patches(wire):
        rows.append(f"wire {net.getName()} {layer} {patch}")

# detailed routing
category = block.findMarkerCategory("DRC")
if category is None:
    raise SystemExit("the detailed router left no DRC markers")
rows.append(f"violations {category.getMarkerCount()}")
rows.append("end")

with open(f"{folder}/facts.txt", "w") as out:
    out.write("# written by openroad -python tests/cases/place/route.py\n")
    out.write("\n".join(rows) + "\n")
