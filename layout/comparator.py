import sys

from drawing import Drawing, Res, StdRow, Tap, dummy, mirrored, mos, parts, read_devices

devices = read_devices("cells/comparator.sp")
drawing = Drawing("comparator")
pair = devices["xinp"]

# input and reference pairs, cross-coupled over two rows with one centroid
inp, inn, refn, refp = (parts(devices[name], 2) for name in ("xinp", "xinn", "xrefn", "xrefp"))
# the track order alternates between the rows to even out the riser lengths
orders = (["left", "right", "", "INP", "INN", "", "REFN", "REFP", "", "sinp", "sinn", "srefn", "srefp", "VSS"],
          ["right", "left", "", "INN", "INP", "", "REFP", "REFN", "", "sinn", "sinp", "srefp", "srefn", "VSS"])
for units, order in zip(((refn[0], inp[0], inn[0], refp[0]), (refp[1], inn[1], inp[1], refn[1])), orders):
    drawing.band([Tap("ptap1", "VSS"), dummy(pair, "VSS"), units[0], units[1], mirrored(units[2]), mirrored(units[3]),
                  dummy(pair, "VSS"), Tap("ptap1", "VSS")], order=order)

# source degeneration in one row, mirror-symmetric, each pair's two resistors about the same centre
drawing.band([Tap("ptap1", "VSS")] + [Res(devices[name]) for name in ("xdinp", "xdrefn", "xdrefp", "xdinn")] + [Tap("ptap1", "VSS")],
             order=["sinp", "srefn", "srefp", "sinn", "", "tail", "VSS"])

# clocked tail and latch nmos
# both latch bands put outl and outr lowest and each pair of tracks in the opposite order to the other band,
# which balances the wiring of the two sides: 0.5 fF more on left or outl alone moves the threshold by 15 mV,
# and the earlier stacking left an offset of 10 mV
tail = parts(devices["xtail"], 2)
drawing.band([Tap("ptap1", "VSS"), mos(devices["xnl"]), tail[0], mirrored(tail[1]), mirrored(mos(devices["xnr"])), Tap("ptap1", "VSS")],
             order=["outr", "outl", "", "left", "right", "", "tail", "CK", "VSS"])

# latch pmos and resets
drawing.band([Tap("ntap1", "VDD")]
             + [mos(devices[name]) for name in ("xrdl", "xrsl", "xpl")]
             + [mirrored(mos(devices[name])) for name in ("xpr", "xrsr", "xrdr")]
             + [Tap("ntap1", "VDD")],
             well=True, order=["outl", "outr", "", "right", "left", "", "VDD", "CK"])

# output latch
drawing.band([StdRow([
    ("sg13g2_buf_1", {"X": "setb", "A": "outl"}, False),
    ("sg13g2_nand2_1", {"Y": "Q", "A": "setb", "B": "QB"}, False),
    ("sg13g2_nand2_2", {"Y": "QB", "A": "resetb", "B": "Q"}, True),
    ("sg13g2_buf_1", {"X": "resetb", "A": "outr"}, True),
])], order=["outl", "outr", "", "setb", "resetb", "", "Q", "QB", "VSS", "VDD"])

drawing.build(["INP", "INN", "REFP", "REFN", "CK", "Q", "QB", "VDD", "VSS"],
              trunks={"left": ["left", "outl", "INP", "REFN", "sinp", "srefn"], "right": ["right", "outr", "INN", "REFP", "sinn", "srefp"],
                      "centre": ["VSS", "tail", "CK", "VDD"]})
drawing.write(*sys.argv[1:3])
