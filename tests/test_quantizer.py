import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BITS = " ".join(f"q{k}" for k in range(15, -1, -1))


def codes(tmp_path, levels, clock=0.0):
    """Codes the bench quantizer gives for held values about a 2.5 V vcm."""
    lines = ["quantizer test", ".param vdd=5", "vvcm vcm 0 2.5", f"vclk clk 0 {clock}", "vin held 0 2.5",
             f"xquantize held vcm clk {BITS} quantizer", f".include {ROOT}/benches/quantizer.spice",
             ".control", "set num_threads=1"]
    for index, level in enumerate(levels):
        lines += [f"alter vin dc = {2.5 + level!r}", "op",
                  "let code = " + " + ".join(f"v(q{k}) * {2 ** k}" for k in range(15)) + " - v(q15) * 32768",
                  f'echo "code{index} = $&code"']
    lines += [".endc", ".end"]
    deck = tmp_path / "quantizer.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(r"^code(\d+) = (\S+)", result.stdout, re.M))
    assert len(found) == len(levels), result.stdout + result.stderr
    return [round(float(found[str(index)])) for index in range(len(levels))]


def test_known_codes_and_sign(tmp_path):
    assert codes(tmp_path, [0.0, 0.1, -0.1, 1.6 / 32768, -1.6 / 32768, 0.8]) == [0, 2048, -2048, 1, -1, 16384]


def test_full_scale_clips(tmp_path):
    assert codes(tmp_path, [1.7, -1.7, 1.6, -1.6]) == [32767, -32768, 32767, -32768]


def test_half_code_rounds_to_nearest(tmp_path):
    lsb = 1.6 / 32768
    assert codes(tmp_path, [0.4 * lsb, 0.6 * lsb, 2047.6 * lsb]) == [0, 1, 2048]


def test_bits_read_zero_while_the_stand_in_tracks(tmp_path):
    assert codes(tmp_path, [0.1, -0.7], clock=5.0) == [0, 0]
