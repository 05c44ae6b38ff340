"""Tests of the drawn blocks' benches (benches/pistep.py, benches/xorskew.py) without a simulator: the
xorskew deck writes its vectors by name (it reads them with measure.read_wrdata), the pistep deck's code bits
(c3..c0 as the pi's ports take them), the xorskew deck's three inputs a third of a period apart, both decks' phases
loaded with the spacing detector as at the top, and that a bench run outside signoff
(no SIGNOFF_HEADER) stops with a non-zero exit and writes no figure.
"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))

import pistep  # noqa: E402
import xorskew  # noqa: E402


def test_xorskew_deck_names_its_vectors():
    # the bench reads its waveforms with measure.read_wrdata by name: the deck must write the names
    text = xorskew.deck('hdr.spice', 'xor3.spice', 1.8)
    assert 'set wr_vecnames' in text and 'set wr_singlescale' in text
    assert re.search(r'^wrdata xorskew\.dat v\(a\) v\(b\) v\(c\) v\(y\) v\(out\)$', text, re.M)


def test_pistep_code_bits():
    text = pistep.deck('hdr.spice', 'pi.spice', 1.8)
    pis = {int(m.group(1)): m.group(2).split() for m in re.finditer(r'^xpi(\d+) a\d+ b\d+ (.*) y\d+ vdd vss pi$',
                                                                     text, re.M)}
    assert sorted(pis) == list(range(16))
    for k, bits in pis.items():
        code = sum(1 << (3 - i) for i, b in enumerate(bits) if b == 'hi')
        assert code == k
    # every pi drives one xor3 input, and each tap has its own driver
    assert len(re.findall(r'^xx\d+ y\d+ lo lo x\d+ vdd vss xor3$', text, re.M)) == 16
    assert len(re.findall(r'^x[ab]\d+ s[ab] [ab]\d+ vdd vss tapdrv$', text, re.M)) == 32
    # and, as each phase at the top, a resting spacing detector's two averager inputs (its p0 on the pi)
    assert len(re.findall(r'^xsd(\d+) y\1 lo lo lo lo lo lo vdd cmp\1 vdd vss spdet$', text, re.M)) == 16
    assert '/spice/spdet.spice' in text


def test_xorskew_inputs_a_third_apart():
    text = xorskew.deck('hdr.spice', 'xor3.spice', 1.8)
    delays = [float(re.search(rf'^V{n} s{n}s 0 pulse\(0 {{vdd}} (\S+) ', text, re.M).group(1)) for n in 'abc']
    assert delays[1] - delays[0] == pytest.approx(xorskew.T / 3, rel=1e-4)
    assert delays[2] - delays[1] == pytest.approx(xorskew.T / 3, rel=1e-4)
    assert re.search(r'^xdut a b c y vdd vss xor3$', text, re.M)
    # the three inputs carry a resting spacing detector as p0, p4 and p8 do at the top, and the pi's last stage
    assert re.search(r'^xsd a b c vss vss vss vss vdd cmp vdd vss spdet$', text, re.M)
    assert 'w=1.68 ' in text and 'w=4.0 ' in text


@pytest.mark.parametrize('bench', ['pistep.py', 'xorskew.py'])
def test_bench_outside_signoff_fails(bench, tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', bench)], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert 'SIGNOFF_HEADER' in r.stderr
    assert ' = ' not in r.stdout
