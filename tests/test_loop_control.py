"""Tests of the loop bench's top control lines (benches/loop.py top_control) and of its reading of the top's log
with the trtol switch (top_switch, on tests/cases/loop_switch_log.txt: a log in ngspice's form with the two rusage
blocks). Control lines are compared line by line; the parts' counts exactly."""

import os

import pytest

from benches import loop

HERE = os.path.dirname(os.path.abspath(__file__))
T = 4e-9
VEC = ['v(en)', 'v(vctrl)']


def test_one_trtol_run_keeps_its_tran_line():
    lines = loop.top_control(VEC, 'lock.dat', T, 279e-9, 3).splitlines()
    assert lines == ['save v(en) v(vctrl)', 'set xtrtol=3', 'tran 8.0000e-12 2.7900e-07 0 2.6667e-11',
                     'wrdata lock.dat v(en) v(vctrl)', 'rusage all']


def test_switch_order():
    lines = loop.top_control(VEC, 'lock.dat', T, 279e-9, 1, 7, 181e-9).splitlines()
    # the stop is the first debug entry, so delete 1 removes it and not a save
    assert lines[0] == 'stop when time > 1.81000e-07'
    assert lines.index('delete 1') > lines.index('rusage all')
    i_tran = next(i for i, x in enumerate(lines) if x.startswith('tran '))
    assert lines.index('set xtrtol=7') < i_tran < lines.index('set xtrtol=1') < lines.index('resume')
    # the first part without the step limit, the largest step back before resume (tran's step, no tmax)
    assert lines.index('set nostepsizelimit') < i_tran < lines.index('unset nostepsizelimit') < lines.index('resume')
    assert lines[i_tran] == 'tran 2.6667e-11 2.7900e-07'
    assert lines.index('resume') < lines.index('wrdata lock.dat v(en) v(vctrl)')
    assert lines[-1] == 'rusage all'


def test_switch_keeping_the_step_limit():
    lines = loop.top_control(VEC, 'lock.dat', T, 279e-9, 3, 7, 181e-9, loose_tmax=False).splitlines()
    assert 'set nostepsizelimit' not in lines
    assert 'tran 8.0000e-12 2.7900e-07 0 2.6667e-11' in lines


def read_case():
    with open(os.path.join(HERE, 'cases', 'loop_switch_log.txt')) as fh:
        return fh.read()


def test_top_switch_parts(capsys):
    t = loop.top_switch(read_case(), 181e-9, T)
    assert t == pytest.approx(1.81021e-7, rel=1e-12)
    out = capsys.readouterr().out.splitlines()
    assert out == ['# top, first part: 7754 time points (5751 accepted, 2003 rejected), 580 s',
                   '# top, second part: 7014 time points (5239 accepted, 1775 rejected), 454 s']


def test_top_switch_without_the_stop_fails():
    log = "\n".join(x for x in read_case().splitlines() if not x.startswith('SWITCH'))
    with pytest.raises(SystemExit):
        loop.top_switch(log, 181e-9, T)


def test_top_switch_late_stop_fails():
    with pytest.raises(SystemExit):
        loop.top_switch(read_case(), 170e-9, T)


def test_top_switch_one_rusage_fails():
    log = read_case()
    log = log[:log.index('Override trtol to 3')]
    with pytest.raises(SystemExit):
        loop.top_switch(log, 181e-9, T)
