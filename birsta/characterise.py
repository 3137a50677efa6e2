"""Block parameters of the real-number model at one corner, simulated from the corner's own netlists."""

import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from birsta import tracking
from birsta.ngshared import FATAL

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.5
STAGES = 6

# output levels of the gain curve, differential
LEVELS = [round(-0.5 + 0.05 * index, 3) for index in range(21)]

# AC frequency of the gain readings: a decade below the dominant pole and far above the corners of the node
# shunts and the 1 MH holds, which at 10 kHz would take 0.1 % off the feedback capacitor
AC_HZ = 100e3
NGSPICE_SECONDS = 600

# bench clock phases with the clock generator's timing at tt, and the long amplify phase of the settling run
PERIOD = 50e-9
FIRST_EDGE = 5.45e-9
HIGH = 23.9e-9
EDGE = 0.1e-9
EARLY = 0.45e-9
LONG = 250e-9

# three warm-up periods left the stage-1 gain within 0.02 % and its settling within 10 ppm of ten at tt
SETTLING_WARMUP = 3

# the comparator bench with five bisection steps (64 mV down to 4 mV) in place of seven, which cost 40 % more
THRESHOLD_STEPS = 5

# trim codes read by AC: code 0 and each bit alone
TRIM_READINGS = [0, 1, 2, 4, 8]
THRESHOLDS = ["stage1_high", "stage1_low", "backend_high", "backend_low", "flash_high", "flash_mid", "flash_low"]

# one "name = number" line, as the decks echo them
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CharacterisationError(RuntimeError):
    pass


def parse_figures(text, names):
    """The figures names from ngspice's output; a missing, repeated or garbled one, or an error line, raises."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if FATAL.search(stripped):
            raise CharacterisationError(f"ngspice failed: {stripped}")
        key = stripped.split("=")[0].strip() if "=" in stripped else None
        if key not in names:
            continue
        match = FIGURE.match(stripped)
        if not match:
            raise CharacterisationError(f"unparsed figure line: {stripped!r}")
        if key in found:
            raise CharacterisationError(f"figure {key} printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise CharacterisationError(f"figure {key} is {value}")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"ngspice printed no {', '.join(missing[:4])}")
    return found


def loop_gain_from_gains(gain, reference_gain):
    """Loop gain T of a flip-around stage with equal sampling and feedback capacitors, from its signal gain and
    reference gain: they are (Cs + Cf)/Cf / (1 + 1/T) and Cs/Cf / (1 + 1/T), so their difference is T / (1 + T).
    """
    part = gain - reference_gain
    if not 0 < part < 1:
        raise CharacterisationError(f"gain {gain:.5f} and reference gain {reference_gain:.5f} give no loop gain")
    return part / (1 - part)


def chord_curve(levels, incremental):
    """Large-signal gain against output level, relative to level 0, from the incremental gains at each level.

    The model multiplies its input by this curve, so the chord vout / vin is taken: vin is the integral of
    dvout / G(vout) from 0.
    """
    levels = np.asarray(levels, dtype=float)
    incremental = np.asarray(incremental, dtype=float)
    if levels.shape != incremental.shape or len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise CharacterisationError("gain curve levels must rise and match the gains")
    if not np.any(levels == 0):
        raise CharacterisationError("gain curve needs the level 0")
    if np.any(~np.isfinite(incremental)) or np.any(incremental <= 0):
        raise CharacterisationError("gain curve holds a gain that is not positive")
    zero = int(np.flatnonzero(levels == 0)[0])
    relative = incremental / incremental[zero]
    inverse = 1 / relative
    steps = np.diff(levels) * (inverse[1:] + inverse[:-1]) / 2
    integral = np.concatenate(([0.0], np.cumsum(steps)))
    integral -= integral[zero]
    chord = np.ones_like(levels)
    nonzero = levels != 0
    chord[nonzero] = levels[nonzero] / integral[nonzero]
    return [[float(level), float(value)] for level, value in zip(levels, chord)]


def trim_gains(figures):
    """The stage-1 reference gain at each of the sixteen codes from code 0 and each bit alone.

    Every trim unit sits on VCM or on a reference through its own switches, whatever the other bits, so the
    small-signal charge of the array is the sum of its bits' charges.
    """
    base = complex_figure(figures, "code0")
    bits = [complex_figure(figures, f"code{1 << bit}") - base for bit in range(4)]
    return [abs(base + sum(bits[bit] for bit in range(4) if code >> bit & 1)) for code in range(16)]


def complex_figure(figures, name):
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


class Simulator:
    """Batch ngspice runs in the characterisation folder, each with its CPU seconds."""

    def __init__(self, environment, folder):
        self.environment = dict(environment)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"):
            if not self.environment.get(name):
                raise CharacterisationError(f"{name} is not set; the characterisation runs under a signoff bench")
        self.vdd = float(self.environment["SIGNOFF_VDD"])
        self.seconds = {}

    def preamble(self, title):
        return [f"* {title}", f".include {self.environment['SIGNOFF_HEADER']}",
                f".include {self.environment['SIGNOFF_NETLIST']}"]

    def run(self, name, text, names):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                    capture_output=True, text=True, timeout=NGSPICE_SECONDS)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CharacterisationError(f"{name}: ngspice did not run: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CharacterisationError(f"{name}: ngspice exited with {result.returncode}; see {log}")
        try:
            return parse_figures(result.stdout + result.stderr, names)
        except CharacterisationError as error:
            raise CharacterisationError(f"{name}: {error}; see {log}") from None


def bench_supplies(vdd, decoupled=True):
    """Supplies, references and bias from the bench, as the block benches have them."""
    lines = [
        f"vdd vdd 0 {vdd}",
        "vrp srp 0 dc 0.85 ac 0.5", "rrp srp vrefp 10",
        "vrn srn 0 dc 0.35 ac 0.5 180", "rrn srn vrefn 10",
        "vcm scm 0 0.6", "rcm scm vcm 10",
        "vci sci 0 0.35", "rci sci vcmi 10",
        f"vib sib 0 {vdd}", "iib sib ibias 20u",
        "vpd spd 0 0", "rpd spd pd 100",
        "xbias ibias pd vbp vbpc vbnc vbn vbf vdd 0 bias",
    ]
    if decoupled:
        lines += [f"xd{node} {node} 0 cap_cmim w=60u l=60u" for node in ("vrefp", "vrefn", "vcm", "vcmi")]
    return lines


def bias_nodes(netlist):
    """Nodes of the bias cell in the corner's netlist, as the bench's instance xbias names them."""
    ports = ["ibias", "pd", "vbp", "vbpc", "vbnc", "vbn", "vbf", "vdd", "0"]
    found, inside, names = [], False, {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == "bias":
            names = {port.lower(): node for port, node in zip(fields[2:], ports)}
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] in "xmr":
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            for node in nodes:
                node = node.lower()
                name = names.get(node, f"xbias.{node}")
                if name not in ("pd", "vdd", "0") and name not in found:
                    found.append(name)
    if not names:
        raise CharacterisationError(f"{netlist} holds no bias cell")
    return found


def bias_deck(simulator):
    """The bias levels at this corner from the bias cell alone, which later operating points start from, because
    Newton fails on the bias cell from a cold start at ss_cold and every one of them then ends in source stepping.
    """
    nodes = bias_nodes(simulator.environment["SIGNOFF_NETLIST"])
    lines = simulator.preamble("bias levels at the corner")
    lines += bench_supplies(simulator.vdd, decoupled=False)
    lines += [".control", "op"]
    names = {}
    for node in nodes:
        name = "bias_" + re.sub(r"\W", "_", node)
        names[name] = node
        lines += [f"let {name} = v({node})", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def nodeset(levels):
    return ".nodeset " + " ".join(f"v({node})={value:.5f}" for node, value in levels.items())


def amplify_deck(simulator, stage, bias):
    """A stage held in its amplify phase by DC paths, for its reference gains, gain curve and noise.

    The summing nodes and the CMFB control node have no DC path while amplifying, so each is held through 1 MH:
    the summing nodes 0.25 V +/- level/2 below their outputs, which puts them at VCMI and the outputs at the
    level, and the control node at the output common mode less VCM - VBP, as the refresh leaves it. The
    inductors are open at the AC frequency, where the real capacitors set every gain.
    """
    vdd = simulator.vdd
    first = stage == "stage1"
    ota = "stage1_ota" if first else "backend_ota"
    mdac = "stage1_mdac" if first else "backend_mdac"
    # each OTA brings its CMFB sense and control nodes out, joined here as at the stage level, and the
    # back-end OTA its booster output and cascode gate as well
    ports = "vcm cmc cmc" if first else "vcm cmc cmc gp gp"
    biases = "vbp vbpc vbnc vbn" if first else "vbp vbpc vbnc vbn vbf"
    lines = simulator.preamble(f"{stage} in its amplify phase, gains and noise from DC and AC analyses")
    lines += bench_supplies(vdd, decoupled=False)
    lines += [
        "",
        "* amplify phase held, reference selection from sources",
        "vps ps 0 0", f"vpsb psb 0 {vdd}", "vpse pse 0 0", f"vpa pa 0 {vdd}", "vpab pab 0 0",
        f"vup up 0 {vdd}", "vupb upb 0 0", "vmid mid 0 0", f"vmidb midb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "vin sin 0 0.6", "rinp sin vinp 100", "rinn sin vinn 100",
        f"xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi ps psb pse pa pab up upb mid midb dn dnb vdd 0 {mdac}",
        f"xota xn xp outp outn {ports} ps psb pa pab {biases} pd vdd 0 {ota}",
    ]
    if first:
        # the trim array's own selection and code, so that the MDAC's reference gain can be read alone
        lines += [
            f"vtup tup 0 {vdd}", "vtupb tupb 0 0", "vtmid tmid 0 0", f"vtmidb tmidb 0 {vdd}",
            "vt0 trim0 0 0", f"vt1 trim1 0 {vdd}", "vt2 trim2 0 0", "vt3 trim3 0 0",
            "xtrim xp xn vrefp vrefn vcm vcmi tup tupb tmid tmidb dn dnb ps psb pse trim0 trim1 trim2 trim3 vdd 0 stage1_trim",
            "lbp xtrim.bxp bxhold 1e6", "vbxp bxhold vcmi 0",
            "lbn xtrim.bxn bnhold 1e6", "vbxn bnhold vcmi 0",
        ]
    lines += [
        "",
        "* next stage held in its sampling phase, its OTA left out and its comparators in reset",
        f"vls ls 0 {vdd}", "vlsb lsb 0 0",
        "xload outp outn lxp lxn lop lon vrefp vrefn vcm vcmi ls lsb ls 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 backend_mdac",
        "rlop lop vcm 10k", "rlon lon vcm 10k",
        "vtap5 t5 0 0.6625", "vtap3 t3 0 0.5375",
        "xlh outp outn t5 t3 0 lh lhb vdd 0 comparator",
        "xll outp outn t3 t5 0 ll llb vdd 0 comparator",
        "",
        "* charge on Cs and Cf of both sides, as a voltage",
        "bheld held 0 v = (v(xmdac.bsp) + v(xmdac.bfp) - v(xmdac.bsn) - v(xmdac.bfn))/2 - v(xp) + v(xn)",
        "",
        "* summing nodes and cmfb held at DC",
        "vhp outp hp dc 0.25", "lhp hp xp 1e6",
        "vhn outn hn dc 0.25", "lhn hn xn 1e6",
        "bav ocm 0 v = (v(outp) + v(outn))/2",
        "lcm ocm hcm 1e6", "vhcm hcm cmc dc -0.14",
        nodeset(bias),
        f".nodeset v(cmc)={bias['vbp']:.5f} v(outp)=0.6 v(outn)=0.6 v(xp)=0.35 v(xn)=0.35",
        "",
        ".control",
        "op",
        "let hold = v(vcm) - v(vbp)",
        "alter vhcm dc = hold",
    ]
    ac = f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"

    def echo_complex(name, expression):
        return [f"let {name} = {expression}", f"let {name}_re = real({name})", f"let {name}_im = imag({name})",
                f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']

    differential = "(v(outp)-v(outn))/(v(vrefp)-v(vrefn))"

    # the MDAC's reference gain alone, the trim array on VCM
    if first:
        lines += ["alter vtup dc = 0", f"alter vtupb dc = {vdd}", f"alter vtmid dc = {vdd}", "alter vtmidb dc = 0"]
        lines += [ac] + echo_complex("mdac", differential)
        lines += [f"alter vtup dc = {vdd}", "alter vtupb dc = 0", "alter vtmid dc = 0", f"alter vtmidb dc = {vdd}"]

    # the stage's reference gain at every output level
    for index, level in enumerate(LEVELS):
        lines += [f"alter vhp dc = {0.25 + level / 2:.6g}", f"alter vhn dc = {0.25 - level / 2:.6g}"]
        lines += [ac] + echo_complex(f"level{index}", differential)
    lines += ["alter vhp dc = 0.25", "alter vhn dc = 0.25"]

    # trim code 0 and each bit alone, at level 0; the sum of the bits read all sixteen codes within 0.001 % at tt
    # and ss_cold
    if first:
        for code in TRIM_READINGS:
            lines += [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)]
            lines += [ac] + echo_complex(f"code{code}", differential)

    # output noise in the amplify phase, then the noise held across Cs and Cf at the end of the sampling
    # phase; the sparse solver serves both, because KLU breaks .noise
    lines += [
        "option sparse",
        "noise v(outp,outn) vrp dec 10 10k 10g",
        "let amplify = onoise_total",
        'echo "amplify_noise = $&amplify"',
        f"alter vps dc = {vdd}", "alter vpsb dc = 0", f"alter vpse dc = {vdd}", "alter vpa dc = 0",
        f"alter vpab dc = {vdd}", "alter vup dc = 0", f"alter vupb dc = {vdd}",
    ]
    if first:
        lines += ["alter vtup dc = 0", f"alter vtupb dc = {vdd}"]
    lines += [
        "noise v(held) vrp dec 10 10k 10g",
        "let sampled = onoise_total",
        'echo "sampled_noise = $&sampled"',
        ".endc",
        ".end",
    ]
    names = ["amplify_noise", "sampled_noise"]
    names += [f"level{index}_{part}" for index in range(len(LEVELS)) for part in ("re", "im")]
    if first:
        names += ["mdac_re", "mdac_im"]
        names += [f"code{code}_{part}" for code in TRIM_READINGS for part in ("re", "im")]
    return "\n".join(lines) + "\n", names


def phase_points(windows, vdd, early=False, inverted=False):
    """PWL points of a clock phase that is high in each (rise, fall) window; the early phase falls 0.45 ns ahead."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for rise, fall in windows:
        fall -= EARLY if early else 0.0
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return " ".join(f"{time:.5e} {level:.4g}" for time, level in points)


def transient_deck(simulator, stage, warmup, vbp):
    """A stage driving its next stage: warmup periods at +0.25 V, one at +0.05 V and one at -0.05 V for the gain,
    then +0.25 V into one long amplify phase, which gives the settled residue of a 0.5 V step.

    The CMFB control node and refresh capacitors start at VBP of the bias deck and the outputs at VCM, near their
    steady state, because the control node has no DC path.
    """
    vdd = simulator.vdd
    first = stage == "stage1"
    inputs = [0.25] * warmup + [0.05, -0.05, 0.25]
    sampling = [(FIRST_EDGE + PERIOD * index, FIRST_EDGE + PERIOD * index + HIGH) for index in range(len(inputs))]
    amplify = [(rise + PERIOD / 2, fall + PERIOD / 2) for rise, fall in sampling]
    amplify[-1] = (amplify[-1][0], amplify[-1][0] + LONG)

    # the load's early phase starts to fall 23.45 ns into a normal amplify phase, when its top plates open
    def early(index):
        return amplify[index][0] + HIGH - EARLY - 0.05e-9

    # the input moves in the middle of each amplify phase
    points = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        change = amplify[index - 1][0] + PERIOD / 4
        points += [(change, inputs[index - 1]), (change + 1e-9, inputs[index])]
    positive = " ".join(f"{time:.5e} {0.6 + level / 2:.5g}" for time, level in points)
    negative = " ".join(f"{time:.5e} {0.6 - level / 2:.5g}" for time, level in points)

    lines = simulator.preamble(f"{stage} gain and settling into its next stage")
    lines += bench_supplies(vdd)
    lines += ["", "* phases from the bench with the clock generator's timing at tt, then a long amplify phase"]
    for name, windows in (("ps", sampling), ("pa", amplify)):
        lines += [f"v{name} s{name} 0 pwl({phase_points(windows, vdd)})",
                  f"v{name}b s{name}b 0 pwl({phase_points(windows, vdd, inverted=True)})",
                  f"v{name}e s{name}e 0 pwl({phase_points(windows, vdd, early=True)})"]
        lines += [f"r{name}{suffix} s{name}{suffix} {name}{suffix} 100" for suffix in ("", "b", "e")]
        lines += [f"xw{name}{suffix} {name}{suffix} 0 cparasitic c=30f" for suffix in ("", "b")]
    lines += [
        "",
        "* input through 100 ohm per side, middle reference while amplifying",
        f"vinp sinp 0 pwl({positive})", "rinp sinp vinp 100",
        f"vinn sinn 0 pwl({negative})", "rinn sinn vinn 100",
    ]
    if first:
        lines += [
            "xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi ps psb pse pa pab 0 vdd pa pab 0 vdd vdd 0 stage1_mdac",
            "xtrim xp xn vrefp vrefn vcm vcmi 0 vdd pa pab 0 vdd ps psb pse 0 vdd 0 0 vdd 0 stage1_trim",
            "xota xn xp outp outn vcm cmc cmc ps psb pa pab vbp vbpc vbnc vbn pd vdd 0 stage1_ota",
        ]
    else:
        lines += [
            "xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi ps psb pse pa pab 0 vdd pa pab 0 vdd vdd 0 backend_mdac",
            "xota xn xp outp outn vcm cmc cmc gp gp ps psb pa pab vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota",
            "xwxp xp 0 cparasitic c=3f", "xwxn xn 0 cparasitic c=3f",
            "xwop outp 0 cparasitic c=10f", "xwon outn 0 cparasitic c=10f",
        ]
    last = len(inputs) - 1
    lines += [
        "",
        "* next stage sampling on the amplify phase, its OTA left out and its comparators in reset",
        "xload outp outn lxp lxn lop lon vrefp vrefn vcm vcmi pa pab pae ps psb 0 vdd ps psb 0 vdd vdd 0 backend_mdac",
        "rlop lop vcm 10k", "rlon lon vcm 10k",
        "xwlp lxp 0 cparasitic c=3f", "xwln lxn 0 cparasitic c=3f",
        "vtap5 t5 0 0.6625", "vtap3 t3 0 0.5375",
        "xlh outp outn t5 t3 0 lh lhb vdd 0 comparator",
        "xll outp outn t3 t5 0 ll llb vdd 0 comparator",
        "",
        f".ic v(cmc)={vbp:.4f} v(xota.rcp)={vbp:.4f} v(xota.rcn)={vbp:.4f} v(xota.rop)=0.6 v(xota.ron)=0.6 "
        "v(outp)=0.6 v(outn)=0.6",
        ".save v(outp) v(outn)",
        f".tran 1n {amplify[-1][1]:.5e} 0 1n",
        ".control",
        "run",
        "let out = v(outp) - v(outn)",
        f"meas tran small_plus find out at={early(last - 2):.5e}",
        f"meas tran small_minus find out at={early(last - 1):.5e}",
        f"meas tran early find out at={early(last):.5e}",
        f"meas tran final find out at={amplify[-1][1] - 1e-9:.5e}",
        'echo "residue_plus = $&small_plus"',
        'echo "residue_minus = $&small_minus"',
        'echo "residue_early = $&early"',
        'echo "residue_final = $&final"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["residue_plus", "residue_minus", "residue_early", "residue_final"]


def bench_body(simulator, path, replace=None):
    """A project deck without its title line, preceded by the corner's models and cells."""
    lines = Path(path).read_text().splitlines()
    body = "\n".join(lines[1:]) + "\n"
    for old, new in (replace or {}).items():
        if body.count(old) != 1:
            raise CharacterisationError(f"{path} holds '{old}' {body.count(old)} times, not once")
        body = body.replace(old, new)
    return "\n".join(simulator.preamble(lines[0].lstrip("* "))) + "\n" + body


def stage_parameters(amplify, settling):
    # magnitudes, because the upper reference lowers the output; the back end has no trim array, so its
    # reference gain at level 0 is the MDAC's
    reference = abs(complex_figure(amplify, "mdac" if "mdac_re" in amplify else f"level{LEVELS.index(0)}"))
    final = settling["residue_final"]
    if not 0.4 < final < 0.6:
        raise CharacterisationError(f"settled residue of {final:.4f} V, where about 0.5 V is due")
    settled = (final - settling["residue_early"]) / final

    # gain from +-0.05 V, read where the next stage samples and so short of its settled value by settled
    gain = (settling["residue_plus"] - settling["residue_minus"]) / 0.1 / (1 - settled)
    incremental = [abs(complex_figure(amplify, f"level{index}")) for index in range(len(LEVELS))]
    sampled = amplify["sampled_noise"]
    amplified = amplify["amplify_noise"] / gain
    # the loop gain is only reported, and only where the capacitors are equal as the formula assumes
    try:
        loop_gain = loop_gain_from_gains(gain, reference)
    except CharacterisationError:
        loop_gain = None
    return {
        "gain": gain,
        "gain_curve": chord_curve(LEVELS, incremental),
        "step": 2 * reference / gain,
        "settling": settled,
        "noise_v": math.hypot(sampled, amplified),
        "loop_gain": loop_gain,
    }


def characterise(environment, folder):
    """The model's parameter set at the bench's corner, also written as params.json in folder."""
    return measure(environment, folder)[0]


def measure(environment, folder):
    """The parameter set, the figures behind it and the CPU seconds of each simulation."""
    simulator = Simulator(environment, folder)
    corner = environment.get("SIGNOFF_CORNER") or "unknown"

    text, names = bias_deck(simulator)
    levels = simulator.run("bias", text, list(names))
    bias = {node: levels[name] for name, node in names.items()}

    stages = {}
    for stage in ("stage1", "backend"):
        text, names = amplify_deck(simulator, stage, bias)
        amplify = simulator.run(f"{stage}_amplify", text, names)
        text, names = transient_deck(simulator, stage, SETTLING_WARMUP, bias["vbp"])
        settling = simulator.run(f"{stage}_settling", text, names)
        stages[stage] = (amplify, stage_parameters(amplify, settling))

    text = bench_body(simulator, ROOT / "benches/comparator.sp",
                      {".param steps=7\n": f".param steps={THRESHOLD_STEPS}\n"})
    levels = simulator.run("thresholds", text, [f"threshold_{name}_mv" for name in THRESHOLDS])
    threshold = {name: levels[f"threshold_{name}_mv"] / 1e3 for name in THRESHOLDS}

    samples = simulator.folder / tracking.SAMPLES_FILE
    samples.unlink(missing_ok=True)
    simulator.run("tracking", bench_body(simulator, ROOT / "benches/tracking.sp"), [])
    try:
        fit = tracking.fit(*tracking.read_samples(samples))
    except tracking.InputError as error:
        raise CharacterisationError(f"tracking: {error}") from None

    amplify, first = stages["stage1"]
    trim_steps = [2 * gain / first["gain"] for gain in trim_gains(amplify)]
    stage_list = []
    for index in range(STAGES):
        name = "stage1" if index == 0 else "backend"
        values = stages[name][1]
        entry = {key: values[key] for key in ("gain", "gain_curve", "step", "settling", "noise_v")}
        entry["threshold_high"] = threshold[f"{name}_high"]
        entry["threshold_low"] = threshold[f"{name}_low"]
        if index == 0:
            entry["step"] = trim_steps[2]
            entry["trim_steps"] = trim_steps
        stage_list.append(entry)

    parameters = {
        "corner": corner,
        "vref": VREF,
        "stages": stage_list,
        "flash_thresholds": [threshold["flash_high"], threshold["flash_mid"], threshold["flash_low"]],
        "tracking": {"tau_s": fit.tau_s, "hd3": fit.hd3},
    }
    (simulator.folder / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    details = {"stage1": stages["stage1"][1], "backend": stages["backend"][1], "tracking": fit}
    return parameters, details, simulator.seconds


def report(parameters, details, seconds):
    first, back = parameters["stages"][0], parameters["stages"][1]
    figures = {
        "stage1_gain_error_pct": 100 * (first["gain"] / 2 - 1),
        "backend_gain_error_pct": 100 * (back["gain"] / 2 - 1),
        "backend_curve_500mv_pct": 100 * (back["gain_curve"][-1][1] - 1),
        "stage1_curve_500mv_pct": 100 * (first["gain_curve"][-1][1] - 1),
        "backend_step_error_pct": 100 * (back["step"] - 1),
        "trim_code2_pct": 100 * (first["trim_steps"][2] - 1),
        "trim_code0_pct": 100 * (first["trim_steps"][0] - 1),
        "trim_code15_pct": 100 * (first["trim_steps"][15] - 1),
        "stage1_settling_ppm": 1e6 * first["settling"],
        "backend_settling_ppm": 1e6 * back["settling"],
        "stage1_noise_estimate_uv": 1e6 * first["noise_v"],
        "backend_noise_estimate_uv": 1e6 * back["noise_v"],
        "stage1_threshold_high_mv": 1e3 * first["threshold_high"],
        "stage1_threshold_low_mv": 1e3 * first["threshold_low"],
        "backend_threshold_high_mv": 1e3 * back["threshold_high"],
        "backend_threshold_low_mv": 1e3 * back["threshold_low"],
        "flash_high_mv": 1e3 * parameters["flash_thresholds"][0],
        "flash_mid_mv": 1e3 * parameters["flash_thresholds"][1],
        "flash_low_mv": 1e3 * parameters["flash_thresholds"][2],
        "tracking_tau_ns": 1e9 * parameters["tracking"]["tau_s"],
        "tracking_hd3": parameters["tracking"]["hd3"],
        "tracking_error_lsb": details["tracking"].error_v / tracking.LSB,
    }
    for stage in ("stage1", "backend"):
        if details[stage]["loop_gain"] is not None:
            figures[f"{stage}_loop_gain_db"] = 20 * math.log10(details[stage]["loop_gain"])
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append("note: the noise figures are estimates from .noise of each stage in its amplify phase and of "
                 "its sampling network, not from a transient")
    lines += [f"cpu_{name}_s = {value:.2f}" for name, value in seconds.items()]
    lines.append(f"cpu_total_s = {sum(seconds.values()):.2f}")
    return lines


def main():
    environment = dict(os.environ)
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; the characterisation runs under signoff")
    try:
        parameters, details, seconds = measure(environment, folder)
    except (CharacterisationError, tracking.InputError, OSError) as error:
        raise SystemExit(f"characterise: {error}")
    for line in report(parameters, details, seconds):
        print(line)


if __name__ == "__main__":
    main()
