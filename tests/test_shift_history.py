# ==============================================================================
# test_shift_history.py   Known answers and bad input for geoar.shift_history
# ==============================================================================

import pytest

from geoar import shift, shift_history

from test_shift import STEP, exits_non_zero

# shift code of each transfer of tb/shift_history.sp
CODES = {16: 3, 17: -3, 18: -1, 19: 1, 21: -3, 22: 3, 23: 1, 24: -1}


def sequence(offset=0.0, memory=0.0, gain=None):
    """v2 at instants 13 to 27.

    memory gives back that share of the last transfer's shift in each
    transfer, the fault of a rail that keeps charge from the code before.
    """
    gain = gain or {}
    v2 = {13: 0.004}
    for n in range(14, 28):
        p, last = CODES.get(n, 0), CODES.get(n - 1, 0)
        v2[n] = (v2[n - 1] - 2 * STEP * p * gain.get(n, 1.0)
                 + memory * 2 * STEP * last + offset)
    return v2


def text(v2, step=STEP):
    lines = ["v2_%d = %.10e" % (n, v2[n]) for n in sorted(v2)]
    return "\n".join(lines + ["step = %.10e" % step]) + "\n"


def test_offset_is_removed():
    found = shift_history.figures(sequence(offset=0.3e-3), STEP)
    assert found["error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["error_other_pct"] == pytest.approx(0, abs=1e-9)
    assert found["drift_mv"] == pytest.approx(0.3)
    assert found["drift_after_mv"] == pytest.approx(0.3)


def test_memory_of_the_last_code_is_caught():
    # 1% of the last shift given back: after three positions of the same sign
    # a one-position step comes out 3% short, after one of the other sign 1%
    # large
    found = shift_history.figures(sequence(memory=0.01), STEP)
    assert found["ratio_down1_after_down3"] == pytest.approx(0.97)
    assert found["ratio_up1_after_up3"] == pytest.approx(0.97)
    assert found["ratio_up1_after_down1"] == pytest.approx(1.01)
    assert found["ratio_down1_after_up1"] == pytest.approx(1.01)
    assert found["error_pct"] == pytest.approx(3.0)
    assert found["error_other_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("instant, name", [(18, "down1_after_down3"), (23, "up1_after_up3")])
def test_each_judged_step(instant, name):
    found = shift_history.figures(sequence(gain={instant: 1.025}), STEP)
    assert found["ratio_" + name] == pytest.approx(1.025)
    assert found["error_pct"] == pytest.approx(2.5)
    assert found["error_other_pct"] == pytest.approx(0, abs=1e-9)


def test_steps_of_three_are_not_judged():
    found = shift_history.figures(sequence(gain={16: 0.9, 22: 1.1}), STEP)
    assert found["error_pct"] == pytest.approx(0, abs=1e-9)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / shift_history.SAMPLES).write_text(text(sequence(gain={23: 0.99})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shift_history.main(["shift_history"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split(" = ")[0] == "error_pct"
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1.0)


def test_samples_of_the_other_bench_fail():
    with pytest.raises(shift.ShiftError, match="lacks"):
        shift.parse(text(sequence()), instants=range(7, 25))


def test_command_exits_non_zero(tmp_path):
    (tmp_path / shift_history.SAMPLES).write_text("v2_13 = 0.01\n")
    exits_non_zero("shift_history", tmp_path)
