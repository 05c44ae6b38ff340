"""model/step.py follows the reference period it is given (the loop bench runs it at 160, 200 and 250 MHz)."""
import inspect

from model import step as mstep


def _params():
    return {'vdd': 1.8, 'vlo': 0.35, 'vhi': 1.33, 'a': [1e-3] * 8, 'g': [2e-3] * 8, 'c': [0.0] * 8,
            'cap': 1.3e-12, 'q0': 1e-16, 'q1': 0.0}


def test_step_takes_the_period_with_a_5ns_default():
    sig = inspect.signature(mstep.step)
    assert sig.parameters['tper'].default == 5e-9


def test_loop_text_strobes_scale_with_the_period():
    for tper in (4e-9, 5e-9, 6.25e-9):
        s = mstep.loop_text(_params(), tper)
        assert f"{tper:.6e}" in s                                  # @T@
        assert f"{mstep.TSMP * tper:.6e}" in s                     # the error's sample strobe
        assert f"{tper * 1e12 / 12:.6f}" in s                      # a stage's delay at lock, T/12
        assert '@T@' not in s and '@TSMP@' not in s
