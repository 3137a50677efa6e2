from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 50e-9
FIRST_RISE = 10e-9
EDGE = 0.1e-9
PERIODS = 14
PD_RELEASE = 100e-9
TEST_LOW = (400e-9, 500e-9)

# Each decision bit carries its complement more than WINDOW from its own capture edge,
# so a capture on the wrong edge or in the wrong period reads a wrong code.
WINDOW = 10e-9

NAMES = ("clk", "pd", "test", "force1", "force0",
         "d1h", "d1l", "d2h", "d2l", "d3h", "d3l",
         "d4h", "d4l", "d5h", "d5l", "d6h", "d6l",
         "fh", "fm", "fl")

PAIR = {-1: (0, 0), 0: (0, 1), 1: (1, 1), "error": (1, 0)}
FILL = ((0, 0, 0, 0, 0, 0), (0, 1, 1))

# decisions D1..D6 and flash (fh, fm, fl) of samples 1 to 8
SAMPLES = {
    1: ((0, 0, 0, 0, 0, 0), (0, 0, 1)),
    2: ((0, 0, 0, 0, 0, 0), (0, 1, 1)),
    3: ((-1, -1, -1, -1, -1, -1), (0, 0, 0)),
    4: ((1, 1, 1, 1, 1, 1), (1, 1, 1)),
    5: ((1, -1, "error", 1, 0, -1), (0, 1, 1)),
    6: ((-1, 1, 1, 0, -1, 1), (0, 0, 1)),
    7: ((0, 0, 0, 0, 0, 1), (1, 0, 1)),
    8: ((1, 0, 0, 0, 0, 0), (0, 0, 0)),
}


def rise(period):
    return FIRST_RISE + period * PERIOD


def fall(period):
    return rise(period) + PERIOD / 2


def capture_edge(signal, sample):
    if signal.startswith("f"):
        return rise(sample + 4)
    stage = int(signal[1])
    if stage % 2:
        return rise(sample + (stage + 1) // 2)
    return fall(sample + stage // 2)


def level(signal, sample):
    decisions, flash = SAMPLES.get(sample, FILL)
    if signal.startswith("f"):
        return flash["hml".index(signal[1])]
    pair = PAIR[decisions[int(signal[1]) - 1]]
    return pair[0] if signal[2] == "h" else pair[1]


# level changes as (time, fraction of vdd)
def events(signal, midrail=None, pd_low=False):
    if signal == "clk":
        changes = []
        for period in range(PERIODS):
            changes += [(rise(period), 1.0), (fall(period), 0.0)]
        return 0.0, changes
    if signal == "pd":
        return (0.0, []) if pd_low else (1.0, [(PD_RELEASE, 0.0)])
    if signal == "test":
        return 1.0, [(TEST_LOW[0], 0.0), (TEST_LOW[1], 1.0)]
    if signal.startswith("force"):
        return 0.0, []

    changes = []
    for sample in range(PERIODS):
        edge = capture_edge(signal, sample)
        value = level(signal, sample)
        inside = 0.5 if midrail == (signal, sample) else value
        changes += [(edge - WINDOW, inside), (edge + WINDOW, 1.0 - value)]
    return 1.0 - level(signal, 0), changes


def waveform(times, start, changes):
    values = np.full(len(times), start, dtype=float)
    previous = start
    for moment, target in changes:
        ramp = np.clip((times - moment) / EDGE, 0.0, 1.0)
        values = np.where(times >= moment, previous + (target - previous) * ramp, values)
        previous = target
    return values * VDD


def write_case(path, **options):
    table = {name: events(name, **options) for name in NAMES}
    corners = {0.0, rise(PERIODS)}
    for _, changes in table.values():
        for moment, _ in changes:
            corners.update((moment, moment + EDGE))
    times = np.array(sorted(corners))

    columns = []
    for name in NAMES:
        start, changes = table[name]
        columns += [times, waveform(times, start, changes)]
    np.savetxt(path, np.column_stack(columns), fmt="%.6g")


def expected_codes():
    codes = {}
    for sample in range(1, 9):
        decisions, flash = SAMPLES[sample]
        pairs = [PAIR[decision] for decision in decisions]
        values = [sum(pair) - 1 for pair in pairs]
        count = sum(flash)
        dout = 126 + sum(value << (6 - stage) for stage, value in enumerate(values)) + count
        bits = "".join(f"{high}{low}" for high, low in pairs) + f"{count:02b}"
        codes[sample] = (dout, int(bits, 2))
    return codes


if __name__ == "__main__":
    here = Path(__file__).parent
    write_case(here / "decode_sequence.txt")
    write_case(here / "decode_midrail.txt", midrail=("d3h", 4))
    write_case(here / "decode_no_reset.txt", pd_low=True)
