import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from caps import finish, Channel, Drawing, UnitArray, body_taps, device_row, read_subckt

ports, devices = read_subckt("cells/stage1_mdac.sp", "stage1_mdac")
transistors = [device for device in devices if device[2].startswith("sg13_lv")]
capacitors = [device for device in devices if device[2] == "cap_cmim" and device[1] != ["VSS", "VSS"]]

# units keyed by bottom plate, with the top plate of each
units = {}
for name, (top, bottom), model, params in capacitors:
    assert params["w"] == params["l"] == capacitors[0][3]["w"], name
    units.setdefault(bottom, []).append((top, bottom))
size = float(capacitors[0][3]["w"].rstrip("u"))

# cs and cf of both sides common centroid, each side's rows joined beside the array
grid = [
    ["bfp", "bsp", "bsp", "bfp"],
    ["bfn", "bsn", "bsn", "bfn"],
    ["bsn", "bfn", "bfn", "bsn"],
    ["bsp", "bfp", "bfp", "bsp"],
]

# summing nodes on the tracks nearest the switches, between fixed nets
sensitive = ["VCM", "XP", "VCMI", "XN", "VDD"]
nets = ["VSS"]
for net in ports + [node for device in transistors for node in device[1][:3]] + list(units):
    if net not in nets + sensitive:
        nets.append(net)
nets += sensitive

# summing-node drops beside the array, each just left of its top-plate switch and over no other feed
pitch = size + 1.85
spines = {"XP": ([1, 4], -1, 0.0), "XN": ([2, 3], 1, 3.0 + (len(grid[0]) + 1) * pitch + size + 3.0)}
keepout = [(spine - 0.6, spine + 0.6) for rows, side, spine in spines.values()]
switches = {device[0]: spines[device[1][0]][2] + 0.6 for device in transistors if device[1][0] in spines}

drawing = Drawing("stage1_mdac")
channel_top = 4.0 + (len(nets) - 1) * 0.6
channel = Channel(drawing, nets, channel_top)
regions, right = device_row(drawing, transistors, channel, 0.0, 0.0, switches, keepout)
body_taps(drawing, regions, channel, -1.0, 3.0)

array = UnitArray(drawing, size, pitch, pitch, grid, 3.0, channel_top + 3.0)
array.draw(units, channel)
array.sheets()
for net, (rows, side, spine) in spines.items():
    y = array.spine(rows, side, spine, [1, 4])
    drawing.stack(spine, y, "m4", "tm2")
    channel.drop(net, spine, y)
finish(drawing, array, channel, ports, "build/gds/stage1_mdac.gds")
