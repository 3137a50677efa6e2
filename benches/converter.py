"""Whole-converter testbench on transistors, run by signoff as a command bench."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from birsta import characterise, decode, dnl, model, ngshared, spectrum, staircase, trim  # noqa: E402

PERIOD = 50e-9
FIRST_EDGE = 5e-9
LSB = 1.0 / 256
VREF = 0.5
FLUSH = decode.LATENCY

# PD falls this soon after the start, which clears the logic and leaves the bias nodes no time to move
CLEAR = 0.05e-9
TMAX = float(os.environ.get("BIRSTA_TMAX", "1e-9"))
SETTLE = 6
STAGES = range(1, 7)
BIAS_NODES = ("vbp", "vbpc", "vbnc", "vbn")

# force codes on F1 F0
NO_FORCE, FORCE_MINUS, FORCE_ZERO, FORCE_PLUS = 0, 1, 2, 3
DIGITAL = ["clk", "pd", "test", "f1", "f0", "d1h", "d1l", "d2h", "d2l", "d3h", "d3l", "d4h", "d4l", "d5h", "d5l",
           "d6h", "d6l", "fh", "fm", "fl"]
SUPPLIES = {"vdd": "vdd", "vrp": "vrefp", "vrn": "vrefn", "vcm": "vcm", "vci": "vcmi", "vib": "vdd"}


class Plan:
    """What every sample (one clock period each) sees at the pins."""

    def __init__(self):
        self.samples = []
        self.marks = {}
        self.sine = None

    def add(self, label, vin, test=0, force=NO_FORCE, pd=0, count=1):
        start = len(self.samples)
        for _ in range(count):
            # RAWOUT of a sample is read LATENCY edges later, and only while TEST is high. With no decision
            # forced DOUT is the same in both modes, so TEST simply stays high that long after a test section.
            held = any(sample["asked"] for sample in self.samples[-decode.LATENCY - 1:])
            self.samples.append({"vin": vin, "asked": test, "test": test or int(held and not pd), "force": force, "pd": pd})
        self.marks.setdefault(label, []).extend(range(start, len(self.samples)))

    def flush(self, label, vin=0.0, test=0):
        self.add(label, vin, test=test, count=FLUSH)

    def add_sine(self, label, amplitude, cycles, points):
        """A continuous sine through the input network, coherent with the clock, phase zero at the section's first edge."""
        self.sine = {"start": edge(len(self.samples)), "amplitude": amplitude, "frequency": cycles / (points * PERIOD)}
        self.add(label, 0.0, count=points)

    @property
    def stop(self):
        return edge(len(self.samples)) + 2e-9


def edge(sample):
    """Rising CLK edge that starts the sampling phase of sample."""
    return FIRST_EDGE + sample * PERIOD


def pwl(points):
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def pin_levels(sample):
    return {"pd": sample["pd"], "test": sample["test"], "f1": sample["force"] >> 1, "f0": sample["force"] & 1}


def stimulus(plan, vdd):
    """PWL sources: the input changes during the previous amplify phase, the control pins just after the sampling edge."""
    inputs = [(0.0, plan.samples[0]["vin"])]
    pins = {name: [(0.0, vdd * level)] for name, level in pin_levels(plan.samples[0]).items()}
    pins["pd"] = [(0.0, vdd), (CLEAR, vdd), (CLEAR + 0.1e-9, 0.0)]
    for index, sample in enumerate(plan.samples[1:], start=1):
        if sample["vin"] != plan.samples[index - 1]["vin"]:
            change = edge(index) - 0.4 * PERIOD
            inputs += [(change, plan.samples[index - 1]["vin"]), (change + 1e-9, sample["vin"])]
        for name, level in pin_levels(sample).items():
            if vdd * level != pins[name][-1][1]:
                at = edge(index) + 2e-9 if name != "pd" else edge(index) - 0.2 * PERIOD
                pins[name] += [(at, pins[name][-1][1]), (at + 0.2e-9, vdd * level)]
    return inputs, pins


def deck(plan, environment, trim_code, start=None):
    vdd = float(environment["SIGNOFF_VDD"])
    inputs, pins = stimulus(plan, vdd)
    positive = [(t, 0.6 + v / 2) for t, v in inputs]
    negative = [(t, 0.6 - v / 2) for t, v in inputs]
    bits = [(trim_code >> bit) & 1 for bit in range(4)]
    lines = [
        "* birsta converter testbench",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {ROOT}/levels/birsta.sp",
        "xdut vinp vinn vrefp vrefn vcm vcmi ibias clk pd test f1 f0 trim0 trim1 trim2 trim3 "
        + " ".join(DIGITAL[5:]) + " vdd 0 birsta",
        f"vdd vdd 0 {vdd}",
        "",
        "* references and bias from the bench",
        "vrp srp 0 0.85", "rrp srp vrefp 10",
        "vrn srn 0 0.35", "rrn srn vrefn 10",
        "vcm scm 0 0.6", "rcm scm vcm 10",
        "vci sci 0 0.35", "rci sci vcmi 10",
        f"vib sib 0 {vdd}", "iib sib ibias 20u",
        "",
        "* input through 100 ohm per side",
        f"vinp sinp 0 pwl({pwl(positive)})", "voffp oinp winp 0", "rinp oinp vinp 100",
        f"vinn sinn 0 pwl({pwl(negative)})", "voffn oinn winn 0", "rinn oinn vinn 100",
    ]
    if plan.sine:
        wave = plan.sine
        lines += [f"vwavep winp sinp sin(0 {wave['amplitude'] / 2:.6g} {wave['frequency']:.8g} {wave['start']:.5e})",
                  f"vwaven winn sinn sin(0 {-wave['amplitude'] / 2:.6g} {wave['frequency']:.8g} {wave['start']:.5e})"]
    else:
        lines += ["vwavep winp sinp 0", "vwaven winn sinn 0"]
    lines += [
        "",
        "* clock and control pins",
        f"vclk sclk 0 pulse(0 {vdd} {FIRST_EDGE} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})", "rclk sclk clk 50",
        # 0.5 pF of pad on every pin that the bench drives; without it the dnl run at ss stopped at a clock edge
        # with a time step too small in the clock generator's input inverter
        "xpadclk clk 0 cparasitic c=0.5p",
    ]
    for name, points in pins.items():
        lines += [f"v{name} s{name} 0 pwl({pwl(points)})", f"r{name} s{name} {name} 100", f"xpad{name} {name} 0 cparasitic c=0.5p"]
    for bit, level in enumerate(bits):
        lines += [f"vtrim{bit} strim{bit} 0 {vdd * level}", f"rtrim{bit} strim{bit} trim{bit} 100",
                  f"xpadtrim{bit} trim{bit} 0 cparasitic c=0.5p"]
    if start is None:
        # the 1 Gohm node shunt lets this operating point converge at ff, where the outputs of every OTA sit
        # at a rail with their CMFB nodes floating; only the bias levels of this deck are used
        lines = [line.replace(f"pwl({pwl(pins['pd'])})", "0") if line.startswith("vpd ") else line for line in lines]
        lines += [".option rshunt=1e9", ".end"]
    else:
        nodes = [f"v({node})={value:.5f}" for node, value in start.items()]
        lines += [".ic " + " ".join(nodes), f".tran 1n {plan.stop:.5e} 0 {TMAX:.3e}", ".end"]
    return "\n".join(lines) + "\n"


def steady_start(bias):
    """Bias nodes at their running levels, CMFB control nodes at VBP and outputs at VCM.

    Each OTA's sources run at the current density of the bias reference, so VBP is the control node's steady
    state within about 30 mV, which the refresh takes to a few millivolts in six periods.
    """
    start = dict(bias)
    for stage in STAGES:
        start[f"xdut.xs{stage}.cmc"] = bias["xdut.vbp"]
        start[f"xdut.r{stage}p"] = start[f"xdut.r{stage}n"] = 0.6
    return start


class Run:
    def __init__(self, plan, environment, folder):
        self.plan, self.environment, self.folder = plan, environment, Path(folder)
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.trim_code = 2
        self.spice = ngshared.Session(self.folder / "ngspice.log")
        self.spice.start_up(Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit")

        # The CMFB control nodes have no DC path, so the operating point of the transient can't find them. A first
        # operating point with PD low gives the bias levels, and the transient starts from them with PD high for
        # its first 0.1 ns, which clears the logic.
        (self.folder / "operating.sp").write_text(deck(plan, environment, self.trim_code))
        self.spice.command(f"source {self.folder / 'operating.sp'}")
        self.spice.command("op")
        start = steady_start({f"xdut.{node}": self.spice.vector(f"xdut.{node}")[0] for node in BIAS_NODES})
        for name, value in start.items():
            if not 0.05 < value < self.vdd - 0.05:
                raise ngshared.SimulationError(f"{name} is {value:.3f} V at the operating point")
        self.spice.command("remcirc")

        (self.folder / "converter.sp").write_text(deck(plan, environment, self.trim_code, start))
        self.spice.command(f"source {self.folder / 'converter.sp'}")
        saved = " ".join(DIGITAL + [f"{source}#branch" for source in SUPPLIES])
        self.spice.command(f"save {saved}")
        self.seconds = 0.0

    def until(self, sample):
        began = time.process_time()
        self.spice.run_until(edge(sample))
        self.seconds += time.process_time() - began

    def finish(self):
        began = time.process_time()
        self.spice.finish()
        self.seconds += time.process_time() - began
        self.counters = self.spice.counters()

    def report_cost(self):
        """CPU seconds and ngspice's own counters per period; the counters don't move with the machine's load."""
        periods = len(self.plan.samples)
        print(f"sec_per_period = {self.seconds / periods:.3f}")
        print(f"newton_per_period = {self.counters['Transient iterations'] / periods:.1f}")
        print(f"points_per_period = {self.counters['Accepted timepoints'] / periods:.1f}")
        print(f"rejected_per_period = {self.counters['Rejected timepoints'] / periods:.1f}")

    def set_trim(self, code):
        self.trim_code = code
        for bit in range(4):
            self.spice.command(f"alter vtrim{bit} dc={self.vdd * ((code >> bit) & 1)}")

    def set_offset(self, volts):
        self.spice.command(f"alter voffp dc={volts / 2}")
        self.spice.command(f"alter voffn dc={-volts / 2}")

    def codes(self, name):
        """DOUT and RAWOUT of every sample so far, from birsta_logic run on the decision waveforms."""
        path = self.folder / f"{name}.data"
        self.spice.command(f"wrdata {path} " + " ".join(f"v({node})" for node in DIGITAL))
        found = decode.decode(path, self.vdd, self.folder / f"{name}.icarus")
        by_edge = {round((at - FIRST_EDGE) / PERIOD): (int(dout), int(raw))
                   for at, dout, raw in zip(found.time, found.dout, found.rawout)}
        return {sample: by_edge[sample + decode.LATENCY] for sample in range(len(self.plan.samples))
                if sample + decode.LATENCY in by_edge}

    def energy(self, first, last):
        """Average power from every bench supply over samples first..last, in W."""
        times = np.array(self.spice.vector("time"))
        window = (times >= edge(first)) & (times <= edge(last + 1))
        total = 0.0
        for source, node in SUPPLIES.items():
            current = -np.array(self.spice.vector(f"{source}#branch"))
            volts = self.vdd if node == "vdd" else {"vrefp": 0.85, "vrefn": 0.35, "vcm": 0.6, "vcmi": 0.35}[node]
            total += abs(np.trapezoid(current[window] * volts, times[window]))
        return total / (edge(last + 1) - edge(first))


def add_trim(plan, label, flush):
    """Eight inputs below +Vref/4, each with D1 forced to 0 and then to +1."""
    for vin in trim.trim_inputs():
        plan.add(label, vin, test=1, force=FORCE_ZERO)
        plan.add(label, vin, test=1, force=FORCE_PLUS)
    if flush:
        plan.flush(label + "_flush", test=1)


def code_changes(codes, samples):
    changes = []
    for first, second in zip(samples[0::2], samples[1::2]):
        changes.append(trim.backend_part(codes[first][1]) - trim.backend_part(codes[second][1]))
    return changes


def power_up(plan, wake_input=None):
    """Let every CMFB settle from its start value, and optionally cycle PD for the wake row.

    The transient starts with every CMFB control node at VBP, within about 30 mV of its steady state, and the
    six settling samples bring each output common mode within a few millivolts of its own.
    """
    plan.add("settle", 0.0, count=SETTLE)
    if wake_input is not None:
        plan.add("off", wake_input, pd=1, count=3)
        plan.add("wake", wake_input, count=20)


def trim_in_run(run):
    """Measure at code 2, then pick and apply the code in the same run, once the last measured word is out.

    The LATENCY samples after the trim section are either a flush or samples that don't depend on the trim code.
    """
    ready = run.plan.marks["trim"][-1] + FLUSH + 1
    run.until(ready)
    codes = run.codes("trim")
    measured = code_changes(codes, run.plan.marks["trim"])
    picked = trim.pick(measured, run.trim_code)
    run.set_trim(picked)
    return picked, measured


def confirm(run, codes):
    return trim.confirm(code_changes(codes, run.plan.marks["confirm"]))


def wake_time(run, codes):
    """ns from PD release until every DOUT of the wake is within 1.5 LSB of the settled one."""
    samples = run.plan.marks["wake"]
    settled = codes[samples[-1]][0]
    late = [sample for sample in samples if abs(codes[sample][0] - settled) > 1.5]
    first_good = (late[-1] + 1) if late else samples[0]
    if first_good >= samples[-3]:
        raise RuntimeError("the converter did not settle inside the wake window")
    release = edge(run.plan.marks["off"][-1] + 1) - 0.2 * PERIOD
    return (edge(first_good + decode.LATENCY) - release) * 1e9


STAIRCASE_LEVELS = [(4 + 8 * index - 127.5) * LSB for index in range(32)]


def staircase_plan():
    plan = Plan()
    power_up(plan, wake_input=0.45)
    # the trim code is picked as a tester picks it; its confirmation is the dnl bench's
    add_trim(plan, "trim", flush=True)
    for level in STAIRCASE_LEVELS:
        plan.add("levels", level)
    plan.flush("levels_flush")
    return plan


# the model's pipeline fills before the levels, and its noise is left out, because ngspice's transient devices are silent
MODEL_LEAD = 8
MODEL_SEED = 1


def model_codes(environment, folder, levels, trim_code):
    """DOUT of the real-number model for each level, with its parameters simulated at the bench's corner."""
    parameters = characterise.characterise(environment, Path(folder) / "characterise")
    for stage in parameters["stages"]:
        stage["noise_v"] = 0.0
    samples = [model.Sample(0.0)] * MODEL_LEAD + [model.Sample(level) for level in levels]
    codes = model.Model(Path(folder) / "model").run(parameters, samples, trim_code, MODEL_SEED, name="staircase")
    return [int(code) for code in codes.dout[MODEL_LEAD:]]


def staircase_bench(environment, folder):
    plan = staircase_plan()
    levels = STAIRCASE_LEVELS
    run = Run(plan, environment, folder)
    picked, measured = trim_in_run(run)
    run.finish()
    codes = run.codes("all")
    outputs = [codes[sample][0] for sample in plan.marks["levels"]]
    (Path(folder) / "staircase_codes.txt").write_text("\n".join(f"{v:.6f} {c}" for v, c in zip(levels, outputs)) + "\n")
    print(f"trim_code = {picked}")
    print(f"trim_measured_pct = {100 * (np.mean(measured) / 64 - 1):.4f}")
    print(f"error_lsb = {staircase.staircase_error(outputs).worst_lsb:.4f}")
    run.report_cost()
    wake = [codes[sample][0] for sample in plan.marks["wake"]]
    print("wake codes: " + " ".join(map(str, wake)))
    modelled = model_codes(environment, folder, levels, picked)
    (Path(folder) / "model_codes.txt").write_text("\n".join(f"{v:.6f} {c}" for v, c in zip(levels, modelled)) + "\n")
    difference, worst = staircase.worst_difference(outputs, modelled)
    print(f"model_error_lsb = {difference:.0f}")
    print(f"model_worst_level_mv = {1e3 * levels[worst]:.2f}")
    try:
        print(f"wake_ns = {wake_time(run, codes):.1f}")
    except RuntimeError as error:
        print(f"no wake figure: {error}")


SINE_CYCLES, SINE_POINTS = 7, 64

# Code centres inside D1 = 0, each forced the other way. A force that leaks into normal mode then takes
# the residue 0.2 V past the back end's range, about 25 codes, while a force toward the nearer threshold
# is mostly corrected by the overlap and moves the code by one at most.
NORMAL_MODE_INPUTS = ((25.5 * LSB, FORCE_MINUS), (-25.5 * LSB, FORCE_PLUS))


def function_plan():
    plan = Plan()
    power_up(plan)
    # TEST low with FORCE set; the trim section that follows pushes these codes out
    for index, (vin, force) in enumerate(NORMAL_MODE_INPUTS):
        plan.add(f"unforced_{index}", vin)
        plan.add(f"forced_{index}", vin, force=force)
    add_trim(plan, "trim", flush=True)
    plan.add_sine("sine", VREF * 10 ** (-1 / 20), SINE_CYCLES, SINE_POINTS)
    plan.flush("sine_flush")
    return plan


def function_bench(environment, folder):
    plan = function_plan()
    cycles, points = SINE_CYCLES, SINE_POINTS
    run = Run(plan, environment, folder)
    picked, measured = trim_in_run(run)
    run.finish()
    codes = run.codes("all")
    outputs = np.array([codes[sample][0] for sample in plan.marks["sine"]], dtype=float)
    fit = spectrum.sine_fit(outputs, frequency=cycles / points)
    print(f"trim_code = {picked}")
    print(f"trim_measured_pct = {100 * (np.mean(measured) / 64 - 1):.4f}")
    print(f"error_lsb = {spectrum.fit_error(outputs, fit):.4f}")
    print(f"sndr_db = {spectrum.spectrum(outputs, cycles).sndr_db:.2f}")
    leaks = 0
    for index, (vin, force) in enumerate(NORMAL_MODE_INPUTS):
        unforced = [codes[sample][0] for sample in plan.marks[f"unforced_{index}"]]
        forced = [codes[sample][0] for sample in plan.marks[f"forced_{index}"]]
        print(f"normal mode at {1e3 * vin:.2f} mV: unforced {unforced}, force code {force} {forced}")
        leaks += trim.normal_mode_differences(unforced, forced)
    print(f"force_leak_codes = {leaks}")
    sine = plan.marks["sine"]
    print(f"power_mw = {1e3 * run.energy(sine[0], sine[-1]):.4f}")
    run.report_cost()


def dnl_plan(threshold):
    """The DNL bench's samples, with the coarse levels and the sweep levels before the offset is added."""
    plan = Plan()
    power_up(plan)
    # the coarse search reads D1 alone, which no trim code moves, so it runs while the trim words come out;
    # the confirmation then runs while the coarse words come out, and the sweep starts at the picked offset
    add_trim(plan, "trim", flush=False)
    coarse = [threshold + step * 8e-3 for step in range(-8, 8)]
    for level in coarse:
        plan.add("coarse", level, test=1)
    add_trim(plan, "confirm", flush=False)
    sweep = [threshold + (index - 23.5) * LSB / 8 for index in range(48)]
    for level in sweep:
        plan.add("sweep", level, test=1)
    plan.flush("sweep_flush", test=1)
    if len(coarse) < FLUSH or plan.marks["sweep"][0] - plan.marks["coarse"][-1] <= FLUSH:
        raise RuntimeError("the coarse search or the confirmation is shorter than the latency")
    return plan, coarse, sweep


def dnl_bench(environment, folder):
    side = int(float(environment.get("SIGNOFF_TRANSITION", "1")))
    if side not in (-1, 1):
        raise SystemExit(f"transition must be -1 or 1, not {side}")
    threshold = side * VREF / 4
    plan, coarse, sweep = dnl_plan(threshold)
    run = Run(plan, environment, folder)
    picked, measured = trim_in_run(run)
    run.until(plan.marks["sweep"][0])
    codes = run.codes("coarse")
    d1 = [trim.decision(codes[sample][1], 1) for sample in plan.marks["coarse"]]
    low, high = dnl.transition_interval(coarse, d1, min(side, 0), max(side, 0))
    offset = (low + high) / 2 - threshold
    run.set_offset(offset)
    run.finish()
    codes = run.codes("all")
    inputs = [level + offset for level in sweep]
    outputs = [codes[sample][0] for sample in plan.marks["sweep"]]
    decisions = [trim.decision(codes[sample][1], 1) for sample in plan.marks["sweep"]]
    result = dnl.dnl(inputs, outputs, decisions)
    rows = "".join(f"{vin:.7f} {code} {d1}\n" for vin, code, d1 in zip(inputs, outputs, decisions))
    (Path(folder) / "dnl_sweep.txt").write_text("# input_v code d1\n" + rows)
    print(f"trim_code = {picked}")
    print(f"trim_residual_pct = {abs(confirm(run, codes)):.4f}")
    print(f"transition_mv = {1e3 * (low + high) / 2:.2f}")
    print(f"dnl_lsb = {result.worst_lsb:.4f}")
    run.report_cost()


def main():
    benches = {"staircase": staircase_bench, "function": function_bench, "dnl": dnl_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit(f"usage: converter.py {'|'.join(benches)}")
    environment = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"):
        if name not in environment:
            raise SystemExit(f"{name} is not set; this bench runs under signoff")
    try:
        benches[sys.argv[1]](environment, environment["SIGNOFF_DIR"])
    except (ngshared.SimulationError, decode.SimulationError, model.SimulationError, characterise.CharacterisationError,
            RuntimeError, KeyError, ValueError) as error:
        raise SystemExit(f"converter {sys.argv[1]}: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main()
