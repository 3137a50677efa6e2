import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from caps import Channel, Drawing, UnitArray, body_taps, bridge, db, device_row, read_subckt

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

# each side common centroid over its two rows, the lsb and one dummy the only odd pair
grid = [
    ["a3p", "a2p", "a3p", "rbn", "a1p", "a3p", "a2p", "a3p", "a0p"],
    ["dummy", "a3p", "a2p", "a3p", "a1p", "rbn", "a3p", "a2p", "a3p"],
    ["a3n", "a2n", "a3n", "rbp", "a1n", "a3n", "a2n", "a3n", "a0n"],
    ["dummy", "a3n", "a2n", "a3n", "a1n", "rbp", "a3n", "a2n", "a3n"],
]
row_nets = ["bxp", "bxp", "bxn", "bxn"]

# bridge nodes and summing nodes on the tracks nearest the switches, between fixed nets
sensitive = ["VCM", "bxp", "VREFP", "XP", "VCMI", "XN", "VREFN", "bxn", "VDD"]
nets = ["VSS"]
for net in ports + [node for device in transistors + inverters for node in device[1][:3]] + list(units):
    if net not in nets + sensitive:
        nets.append(net)
nets += sensitive

drawing = Drawing("stage1_trim")
channel_top = 5.5 + (len(nets) - 1) * 0.6
channel = Channel(drawing, nets, channel_top)

# the bridge resets first, under the bridges, so the bridge nodes' tracks stay short
nmos = [device for device in transistors if device[2] == "sg13_lv_nmos"]
resets = sorted((device for device in nmos if device[1][0] in ("bxp", "bxn")), key=lambda device: device[1][0] != "bxn")
order = resets + [device for device in transistors if device not in resets]
regions, right = device_row(drawing, order, channel, 0.0, 0.0)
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

# unit array right of the bridges, both hung on the left
pitch_x, pitch_y = 3.54, 4.1
spine = channel.span["bxp"][0] - 1.1
array_x = spine + 3.5
array = UnitArray(drawing, size, pitch_x, pitch_y, grid, array_x, channel_top + 11.0)
array.draw(units, channel)
array.sheets(row_nets)
spines = {"bxp": (1, spine, "XP", 1), "bxn": (4, spine - 6.0, "XN", -1)}
for net, (row, x, top, side) in spines.items():
    y = array.hop(row, -1, x)
    name, nodes, model, params = bridges[top]
    cell = drawing.pcell("cmim", {"w": params["w"], "l": params["l"]})
    bridge(drawing, cell, channel, x, y, top, net, side)
tie_x, tie_y = array.tie
drawing.square("via4", tie_x, tie_y, 0.19)
drawing.square("m4", tie_x, tie_y, 0.4)
channel.drop("VSS", tie_x, tie_y)

channel.finish(ports)
drawing.write("build/layout/stage1_trim.gds")
