import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from caps import Channel, Drawing, UnitArray, body_taps, device_row, read_subckt

ports, devices = read_subckt("cells/stage1_mdac.sp", "stage1_mdac")
transistors = [device for device in devices if device[2].startswith("sg13_lv")]
capacitors = [device for device in devices if device[2] == "cap_cmim" and device[1] != ["VSS", "VSS"]]

# units keyed by bottom plate, with the top plate of each
units = {}
for name, (top, bottom), model, params in capacitors:
    assert params["w"] == params["l"] == capacitors[0][3]["w"], name
    units.setdefault(bottom, []).append((top, bottom))
size = float(capacitors[0][3]["w"].rstrip("u"))

# cs and cf of each side common centroid over its two rows
grid = [
    ["bfp", "bsp", "bsp", "bfp"],
    ["bsp", "bfp", "bfp", "bsp"],
    ["bfn", "bsn", "bsn", "bfn"],
    ["bsn", "bfn", "bfn", "bsn"],
]
row_nets = ["XP", "XP", "XN", "XN"]

# summing nodes on the tracks nearest the switches, between fixed nets
sensitive = ["VCM", "XP", "VCMI", "XN", "VDD"]
nets = ["VSS"]
for net in ports + [node for device in transistors for node in device[1][:3]] + list(units):
    if net not in nets + sensitive:
        nets.append(net)
nets += sensitive

drawing = Drawing("stage1_mdac")
channel_top = 4.0 + (len(nets) - 1) * 0.6
channel = Channel(drawing, nets, channel_top)
regions, right = device_row(drawing, transistors, channel, 0.0, 0.0)
body_taps(drawing, regions, channel, -1.0, 3.0)

pitch = size + 1.85
array = UnitArray(drawing, size, pitch, pitch, grid, 6.0, channel_top + 3.0)
array.draw(units, channel)
array.sheets(row_nets)
spines = {"XP": (2, -1, 3.0), "XN": (3, 1, array.origin(0, array.cols - 1)[0] + size + 3.0)}
for net, (row, side, spine) in spines.items():
    y = array.hop(row, side, spine)
    drawing.stack(spine, y, "m4", "tm2")
    channel.drop(net, spine, y)
tie_x, tie_y = array.tie
drawing.square("via4", tie_x, tie_y, 0.19)
drawing.square("m4", tie_x, tie_y, 0.4)
channel.drop("VSS", tie_x, tie_y)

channel.finish(ports)
drawing.write("build/layout/stage1_mdac.gds")
