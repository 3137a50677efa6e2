import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from caps import finish, Channel, Drawing, UnitArray, body_taps, bridge, db, device_row, read_subckt

ports, devices = read_subckt("cells/stage1_trim.sp", "stage1_trim")
transistors = [device for device in devices if device[2].startswith("sg13_lv")]
inverters = [device for device in devices if device[2] == "sg13g2_inv_1"]
capacitors = [device for device in devices if device[2] == "cap_cmim" and device[1] != ["VSS", "VSS"]]
bridges = {device[1][0]: device for device in capacitors if device[1][0] in ("XP", "XN")}

# units keyed by bottom plate, with the top plate of each
units = {}
for name, (top, bottom), model, params in capacitors:
    if top in bridges:
        continue
    assert params["w"] == params["l"] == capacitors[-1][3]["w"], name
    units.setdefault(bottom, []).append((top, bottom))

size = float(capacitors[-1][3]["w"].rstrip("u"))

# both sides common centroid, the lsb and one dummy the only odd pair of each
grid = [
    ["a3p", "a2p", "a3p", "rbn", "a1p", "a3p", "a2p", "a3p", "a0p"],
    ["dummy", "a3n", "a2n", "a3n", "a1n", "rbp", "a3n", "a2n", "a3n"],
    ["a3n", "a2n", "a3n", "rbp", "a1n", "a3n", "a2n", "a3n", "a0n"],
    ["dummy", "a3p", "a2p", "a3p", "a1p", "rbn", "a3p", "a2p", "a3p"],
]

# bridge nodes and summing nodes on the tracks nearest the switches, between fixed nets
sensitive = ["VCM", "XP", "VREFP", "bxp", "VCMI", "bxn", "VREFN", "XN", "VDD"]
nets = ["VSS"]
for net in ports + [node for device in transistors + inverters for node in device[1][:3]] + list(units):
    if net not in nets + sensitive:
        nets.append(net)
nets += sensitive

# bridges beside the array, each bottom-plate drop (1.6 from its spine) on its reset's drain feed
drawing = Drawing("stage1_trim")
pitch_x, pitch_y = 3.54, 4.1
width = (len(grid[0]) + 1) * pitch_x + size
resets = {device[1][0]: device for device in transistors if device[1][0] in ("bxp", "bxn")}
params = resets["bxp"][3]
drain = drawing.bounds(drawing.pcell("nmos", {"w": params["w"], "l": params["l"], "ng": "1"}), "m1")[1].center().x
first = 0.6
spines = {"bxp": ([1, 4], -1, first + drain + 1.6, "XP")}
spines["bxn"] = ([2, 3], 1, spines["bxp"][2] + 3.5 + width + 3.5, "XN")
pinned = {resets["bxp"][0]: first, resets["bxn"][0]: spines["bxn"][2] + 1.6 - drain}
keepout = [(spine - 0.6, spine + 0.6) for rows, side, spine, top in spines.values()]

# wide track pitch, because the bus and bottom-plate tracks run the length of the row
channel_top = 5.5 + (len(nets) - 1) * 0.9
channel = Channel(drawing, nets, channel_top, 0.9)
regions, right = device_row(drawing, transistors, channel, 0.0, 0.0, pinned, keepout)
body_taps(drawing, regions, channel, -1.0, 2.0)

# code complements from the kit's own inverter layout
library = db.Layout()
library.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
inverter = drawing.layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(library.cell("sg13g2_inv_1"))
for index in drawing.layout.layer_indexes():
    for shape in list(inverter.shapes(index).each()):
        if shape.is_text():
            inverter.shapes(index).erase(shape)
x = right + 1.0
for name, (output, data, supply, ground), model, params in inverters:
    drawing.place(inverter, x, 0.0)
    drawing.square("via1", x + 0.47, 1.685, 0.19)
    channel.rise(data, x + 0.47, 1.54)
    drawing.square("via1", x + 0.97, 2.9, 0.19)
    channel.rise(output, x + 0.97, 2.755)
    x += 1.44
drawing.box("m1", right + 1.0, -0.22, x + 1.6, 0.22)
drawing.box("m1", right + 1.0, 3.56, x + 1.6, 4.0)
drawing.square("via1", x + 0.6, 0.0, 0.19)
channel.rise("VSS", x + 0.6, -0.145)
drawing.square("via1", x + 1.2, 3.78, 0.19)
channel.rise("VDD", x + 1.2, 3.635)

array = UnitArray(drawing, size, pitch_x, pitch_y, grid, spines["bxp"][2] + 3.5, channel_top + 6.0)
array.draw(units, channel)
array.sheets()
for net, (rows, side, spine, top) in spines.items():
    y = array.spine(rows, side, spine)
    name, nodes, model, params = bridges[top]
    cell = drawing.pcell("cmim", {"w": params["w"], "l": params["l"]})
    bridge(drawing, cell, channel, spine, y, top, net, side)
finish(drawing, array, channel, ports, "build/gds/stage1_trim.gds")
