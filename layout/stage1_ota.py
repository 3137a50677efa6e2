import math
import sys

from drawing import TRUNK_PITCH, Cap, Drawing, Spacer, Tap, dummy, mirrored, mos, parts, quad, read_devices, with_taps

devices = read_devices("cells/stage1_ota.sp")
drawing = Drawing("stage1_ota")


def rows_for(device, width=120.0):
    span = device["ng"] * (device["l"] + 0.38)
    return max(1, math.ceil(span / width)) * 2


def matched(first, second, tap, edge, well=None, rows=None, order=()):
    rows = rows or rows_for(devices[first])
    for index, units in enumerate(quad(devices[first], devices[second], rows)):
        units = [Tap(tap, edge), dummy(devices[first], edge)] + with_taps(units, tap, edge) + [dummy(devices[first], edge), Tap(tap, edge)]
        drawing.band(units, well=well, order=order[index % 2] if order else ())


def pairs(*names):
    """track order with a free track beside every net of a differential pair"""
    return [name for pair in names for name in (pair[0], "", pair[1], "")]


def switches(left, right, tap, net, well=None):
    units = [mos(devices[name]) for name in left] + [mirrored(mos(devices[name])) for name in right]
    middle = len(units) // 2
    drawing.band([Tap(tap, net)] + units[:middle] + [Tap(tap, net)] + units[middle:] + [Tap(tap, net)], well=well,
                 order=pairs(("OUTP", "OUTN"), ("rop", "ron"), ("rcp", "rcn")) + ["CMS", "", "VCM", "VBP", "VSS", "VDD", "", ""])


# nmos sinks and cascodes
matched("xsinkp", "xsinkn", "ptap1", "VSS", order=(pairs(("foldp", "foldn")), pairs(("foldn", "foldp"))))
cascodes = parts(devices["xcasnp"], 2), parts(devices["xcasnn"], 2)
drawing.band([Tap("ptap1", "VSS"), dummy(devices["xcasnp"], "VSS")]
             + with_taps([cascodes[0][0], cascodes[1][0], mirrored(cascodes[0][1]), mirrored(cascodes[1][1])], "ptap1", "VSS")
             + [dummy(devices["xcasnp"], "VSS"), Tap("ptap1", "VSS")],
             order=pairs(("foldp", "foldn"), ("OUTP", "OUTN")))

# input pair in its own well on the tail
matched("xinn", "xinp", "ntap1", "tail", well=True, rows=2,
        order=(pairs(("foldp", "foldn"), ("INN", "INP")), pairs(("foldn", "foldp"), ("INP", "INN"))))

# tail, in quarters about the axis of the input pair
tail = parts(devices["xtail"], 4)
drawing.band([Tap("ntap1", "VDD"), dummy(devices["xtail"], "VDD")]
             + with_taps([tail[0], tail[1], mirrored(tail[2]), mirrored(tail[3])], "ntap1", "VDD")
             + [dummy(devices["xtail"], "VDD"), Tap("ntap1", "VDD")], well=True)

# pmos sources and cascodes
matched("xsrcp", "xsrcn", "ntap1", "VDD", well=True, rows=2, order=(pairs(("topp", "topn")), pairs(("topn", "topp"))))
matched("xcaspp", "xcaspn", "ntap1", "VDD", well=True, rows=2,
        order=(pairs(("topp", "topn"), ("OUTP", "OUTN")), pairs(("topn", "topp"), ("OUTN", "OUTP"))))

# cmfb switches and capacitors, the capacitors clear of the trunks over the middle
# the clock tracks are kept three tracks from CMS, because a net 0.5 fF more to PHS than to PHSB moved the output common mode by 30 mV
switches(["xs1pp", "xs2pp", "xs3pp", "xs4pp"], ["xs4np", "xs3np", "xs2np", "xs1np"], "ntap1", "VDD", well=True)
common = ["VSS", "VDD", "tail", "VBN", "VBNC", "VBP", "CMC", "VBPC", "CMS", "VCM", "PHS", "PHSB", "PHA", "PHAB", "PD"]
centre = ["rop", "rcp", "topp", "OUTP", "foldp", "INN"] + common + ["INP", "foldn", "OUTN", "topn", "rcn", "ron"]
capacitors = [devices[name] for name in ("xcrp", "xccp", "xccn", "xcrn")]
units = [Cap(device["w"], device["l"], *device["nets"][:2]) for device in capacitors]
drawing.band(units[:2] + [Spacer(TRUNK_PITCH * len(centre) + 2.0)] + units[2:],
             order=pairs(("OUTP", "OUTN"), ("rop", "ron"), ("rcp", "rcn")))
switches(["xs1pn", "xs2pn", "xs3pn", "xs4pn", "xpdp"], ["xpdn", "xs4nn", "xs3nn", "xs2nn", "xs1nn"], "ptap1", "VSS")

drawing.build(["INP", "INN", "OUTP", "OUTN", "VCM", "CMS", "CMC", "PHS", "PHSB", "PHA", "PHAB", "VBP", "VBPC", "VBNC", "VBN", "PD", "VDD", "VSS"],
              trunks={"centre": centre})
drawing.write(*sys.argv[1:3])
