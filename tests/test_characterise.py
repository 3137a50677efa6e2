import math

import pytest

from birsta import characterise
from birsta.characterise import CharacterisationError, chord_curve, loop_gain_from_gains, parse_figures

NGSPICE_OUTPUT = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
loop_re = 131.265
loop_im = -9.27285
mdac_re = -0.992501
amplify_noise = 1.17899E-03
held_v              =  4.548258e-01
"""


def test_figures_of_a_known_log():
    found = parse_figures(NGSPICE_OUTPUT, ["loop_re", "loop_im", "amplify_noise"])
    assert found == {"loop_re": 131.265, "loop_im": -9.27285, "amplify_noise": 1.17899e-3}


def test_missing_repeated_or_garbled_figures_fail():
    with pytest.raises(CharacterisationError, match="no sampled_noise"):
        parse_figures(NGSPICE_OUTPUT, ["loop_re", "sampled_noise"])
    with pytest.raises(CharacterisationError, match="unparsed"):
        parse_figures("loop_re = \n", ["loop_re"])
    with pytest.raises(CharacterisationError, match="unparsed"):
        parse_figures("loop_re = 1.2.3\n", ["loop_re"])
    with pytest.raises(CharacterisationError, match="twice"):
        parse_figures("loop_re = 1\nloop_re = 2\n", ["loop_re"])
    with pytest.raises(CharacterisationError, match="failed"):
        parse_figures("Error: &loop_re: no such variable.\nloop_re = 1\n", ["loop_re"])
    with pytest.raises(CharacterisationError, match="failed"):
        parse_figures("doAnalyses: TRAN:  Timestep too small\nloop_re = 1\n", ["loop_re"])
    with pytest.raises(CharacterisationError):
        parse_figures("", ["loop_re"])


def test_loop_gain_from_gains():
    # equal Cs and Cf: reference gain 1/(1 + 1/T), sampled input twice that
    for loop in (4.0, 80.0, 1000.0):
        reference = 1 / (1 + 1 / loop)
        assert loop_gain_from_gains(2 * reference, reference) == pytest.approx(loop, rel=1e-9)
    assert loop_gain_from_gains(1.98, 0.99) == pytest.approx(99)

    # swapped arguments, or a gain that is not near twice the reference gain, give no loop gain
    with pytest.raises(CharacterisationError):
        loop_gain_from_gains(0.99, 1.98)
    with pytest.raises(CharacterisationError):
        loop_gain_from_gains(2.2, 0.99)


def test_chord_curve_of_a_known_compression():
    # incremental gain 1 - k v^2 gives vin = integral dv / (1 - k v^2) and a chord v / vin
    strength = 0.4
    levels = [round(-0.5 + 0.01 * index, 3) for index in range(101)]
    incremental = [1 - strength * level ** 2 for level in levels]
    curve = dict((level, value) for level, value in chord_curve(levels, incremental))
    root = math.sqrt(strength)
    for level in (-0.5, -0.2, 0.3, 0.5):
        exact = level / (math.atanh(root * level) / root)
        assert curve[level] == pytest.approx(exact, abs=2e-5)
    assert curve[0.0] == 1.0
    # the chord falls by a third of the incremental gain's fall, not by all of it
    assert 1 - curve[0.5] == pytest.approx(strength * 0.25 / 3, rel=0.05)


def test_chord_curve_is_relative_to_level_zero_and_rejects_bad_input():
    levels = [-0.5, 0.0, 0.5]
    curve = chord_curve(levels, [3.8, 4.0, 3.9])
    assert curve[1] == [0.0, 1.0]
    assert curve[0][1] < curve[2][1] < 1
    with pytest.raises(CharacterisationError):
        chord_curve([0.5, 0.0, -0.5], [1, 1, 1])
    with pytest.raises(CharacterisationError):
        chord_curve([-0.5, -0.1, 0.5], [1, 1, 1])
    with pytest.raises(CharacterisationError):
        chord_curve(levels, [1, -1, 1])
    with pytest.raises(CharacterisationError):
        chord_curve(levels, [1, 1])


def test_bias_nodes_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt other A B\nxq A B VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
        ".subckt bias IBIAS PD VBP VBPC VBNC VBN VBF VDD VSS\n"
        "xpdp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
        "xrn IBIAS VBN VSS rppd w=0.5u l=22u b=0\n"
        "xn0c VBN IBIAS VBF VSS sg13_lv_nmos w=7.5u l=1u ng=2\n"
        "xn1 nsnk VBN VSS VSS sg13_lv_nmos w=25u l=4u ng=5\n"
        ".ends bias\n")
    assert characterise.bias_nodes(netlist) == ["xbias.pdb", "ibias", "vbn", "vbf", "xbias.nsnk"]
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(CharacterisationError):
        characterise.bias_nodes(netlist)


def test_environment_must_come_from_a_bench(tmp_path):
    with pytest.raises(CharacterisationError, match="SIGNOFF_HEADER"):
        characterise.Simulator({"SIGNOFF_VDD": "1.2"}, tmp_path)


def fake_ngspice(tmp_path, output, status=0):
    """A stand-in for ngspice on PATH that prints output and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {status}\n")
    script.chmod(0o755)
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
                   "SPICE_USERINIT_DIR": str(tmp_path), "PATH": f"{folder}:/usr/bin:/bin"}
    return characterise.Simulator(environment, tmp_path / "run")


def test_simulator_reads_figures_and_fails_on_a_bad_run(tmp_path):
    simulator = fake_ngspice(tmp_path, "residue_final = 0.4959\nresidue_early = 0.4958")
    assert simulator.run("settling", "* deck\n.end\n", ["residue_final"]) == {"residue_final": 0.4959}
    assert (tmp_path / "run" / "settling.sp").is_file()
    assert "settling" in simulator.seconds

    with pytest.raises(CharacterisationError, match="exited with 1"):
        fake_ngspice(tmp_path, "residue_final = 0.4959", status=1).run("settling", "", ["residue_final"])
    with pytest.raises(CharacterisationError, match="no residue_final"):
        fake_ngspice(tmp_path, "residue_early = 0.4958").run("settling", "", ["residue_final"])
