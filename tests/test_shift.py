# ==============================================================================
# test_shift.py   Known answers and bad input for geoar.shift
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

from geoar import shift

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 0.06
CODES = {10: 1, 11: -1, 15: 2, 16: -2, 20: 3, 21: -3}
RESETS = {12: 0.4e-3, 17: -0.3e-3}


def sequence(offset=0.0, gain=None, residue=None, start=0.011):
    """v2 at instants 7 to 24 from the transfer of each cycle.

    gain maps an instant to the ratio of its step, residue an instant to an
    extra change of v2 in that transfer. At the reset instants v2 holds what
    the reset left.
    """
    gain = gain or {}
    residue = residue or {}
    v2 = {7: start}
    for n in range(8, 25):
        if n in RESETS:
            v2[n] = RESETS[n]
            continue
        p = CODES.get(n, 0)
        v2[n] = v2[n - 1] - 2 * STEP * p * gain.get(n, 1.0) + offset + residue.get(n, 0.0)
    return v2


def text(v2, step=STEP):
    lines = ["v2_%d = %.10e" % (n, v2[n]) for n in sorted(v2)]
    return "\n".join(lines + ["step = %.10e" % step]) + "\n"


def ratios(found):
    return [found["ratio_" + name] for name, _, _ in shift.STEPS]


def test_constant_offset_is_removed():
    found = shift.figures(sequence(offset=-0.4e-3), STEP)
    assert found["error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["ratio_mean"] == pytest.approx(1)
    assert found["drift_mv"] == pytest.approx(-0.4)
    assert found["drift_after_mv"] == pytest.approx(-0.4)
    # unremoved, 0.4 mV against the 120 mV of one position
    assert found["error_raw_pct"] == pytest.approx(100 * 0.4 / 120)


def test_ratio_error_of_one_percent():
    gain = {n: 1.01 for n in CODES}
    found = shift.figures(sequence(offset=22e-3, gain=gain), STEP)
    assert found["error_pct"] == pytest.approx(1.0)
    assert found["ratio_mean"] == pytest.approx(1.01)
    assert ratios(found) == pytest.approx([1.01] * 6)


def test_residue_that_grows_with_the_step_stays():
    # residue of p squared x 1 mV after each step and one cycle later
    residue = {}
    for n, p in CODES.items():
        residue[n] = residue.get(n, 0.0) + 1e-3 * p * p
        residue[n + 1] = residue.get(n + 1, 0.0) + 1e-3 * p * p
    found = shift.figures(sequence(offset=0.3e-3, residue=residue), STEP)
    assert found["drift_mv"] == pytest.approx(0.3)
    assert found["drift_after_mv"] == pytest.approx(0.3)
    # the step down carries its own residue and that of the step up
    expected = [1 - 1e-3 / 0.12, 1 + 2e-3 / 0.12, 1 - 4e-3 / 0.24,
                1 + 8e-3 / 0.24, 1 - 9e-3 / 0.36, 1 + 18e-3 / 0.36]
    assert ratios(found) == pytest.approx(expected)
    assert found["error_pct"] == pytest.approx(100 * 18e-3 / 0.36)


def test_drift_after_the_steps_is_only_printed():
    residue = {23: 2e-3, 24: 2e-3}
    found = shift.figures(sequence(offset=0.5e-3, residue=residue), STEP)
    assert found["drift_mv"] == pytest.approx(0.5)
    assert found["drift_after_mv"] == pytest.approx(2.5)
    assert found["error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(10, 21), (21, 10), (11, 20), (20, 11)])
def test_worst_step_either_way(first, second):
    gain = {first: 1.005, second: 0.98}
    found = shift.figures(sequence(gain=gain), STEP)
    assert found["error_pct"] == pytest.approx(2.0)
    assert found["ratio_mean"] == pytest.approx(1 + (0.005 - 0.02) / 6)
    gain = {first: 0.98, second: 1.005}
    assert shift.figures(sequence(gain=gain), STEP)["error_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("gain, expected", [(1.03, 3.0), (0.97, 3.0)])
def test_sign_of_the_error(gain, expected):
    found = shift.figures(sequence(gain={15: gain}), STEP)
    assert found["error_pct"] == pytest.approx(expected)
    assert found["ratio_up2"] == pytest.approx(gain)
    assert found["ratio_down2"] == pytest.approx(1)


def test_drift_from_the_quiet_cycles_before():
    # the first quiet cycles carry the offset, the later ones a larger drift
    v2 = sequence(offset=1e-3, residue={n: 0.5e-3 for n in range(10, 25)})
    found = shift.figures(v2, STEP)
    assert found["drift_mv"] == pytest.approx(1.0)
    assert found["drift_after_mv"] == pytest.approx(1.5)
    assert found["ratio_up1"] == pytest.approx(1 - 0.5e-3 / 0.12)
    assert found["ratio_down1"] == pytest.approx(1 + 0.5e-3 / 0.12)


def test_release_from_reset_is_left_out():
    # the first transfer after the release lands 0.8 mV off the later ones
    v2 = sequence(offset=-0.1e-3)
    for n in range(8, 25):
        v2[n] += 0.8e-3
    found = shift.figures(v2, STEP)
    assert found["drift_mv"] == pytest.approx(-0.1)
    assert found["error_pct"] == pytest.approx(0, abs=1e-9)


def test_step_of_twice_the_positions_is_caught():
    found = shift.figures(sequence(gain={10: 2.0}), STEP)
    assert found["error_pct"] == pytest.approx(100)
    found = shift.figures(sequence(), 2 * STEP)
    assert found["error_pct"] == pytest.approx(50)


def test_file_round_trip(tmp_path):
    path = tmp_path / shift.SAMPLES
    v2 = sequence(offset=-0.2e-3, gain={16: 1.01})
    path.write_text(text(v2))
    read, step = shift.read(path)
    assert step == pytest.approx(STEP)
    assert shift.figures(read, step)["error_pct"] == pytest.approx(1.0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / shift.SAMPLES).write_text(text(sequence()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shift.main(["shift"])
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:5] == ["error_pct", "ratio_mean", "drift_mv", "drift_after_mv",
                         "error_raw_pct"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0, abs=1e-6)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(shift.ShiftError, match="cannot read"):
        shift.main(["shift"])
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(shift.ShiftError, match="SIGNOFF_DIR"):
        shift.main(["shift"])


def test_short_file_fails():
    lines = text(sequence()).splitlines()
    with pytest.raises(shift.ShiftError, match="v2_20"):
        shift.parse("\n".join(lines[:13] + lines[14:]))
    with pytest.raises(shift.ShiftError, match="step"):
        shift.parse("\n".join(lines[:-1]))
    with pytest.raises(shift.ShiftError, match="lacks"):
        shift.parse("")


@pytest.mark.parametrize("bad", ["v2_12 = x", "v2_12 = nan", "v2_12 0.01",
                                 "v2_12 = 0.01 0.02", "step = 0", "step = -0.06"])
def test_garbled_line_fails(bad):
    name = bad.split()[0]
    lines = [bad if line.startswith(name + " ") else line
             for line in text(sequence()).splitlines()]
    with pytest.raises(shift.ShiftError):
        shift.parse("\n".join(lines))


@pytest.mark.parametrize("extra", ["v2_7 = 0.01", "v2_25 = 0.01", "# comment"])
def test_extra_line_fails(extra):
    with pytest.raises(shift.ShiftError):
        shift.parse(text(sequence()) + extra + "\n")


def exits_non_zero(module, folder):
    """Runs geoar.MODULE on a run folder; it must fail with one line and no figure."""
    result = subprocess.run([sys.executable, "-m", "geoar." + module, str(folder)],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)
    assert result.returncode != 0
    assert module + " failed" in result.stderr
    assert result.stdout == ""


def test_command_exits_non_zero(tmp_path):
    (tmp_path / shift.SAMPLES).write_text("v2_7 = 0.01\n")
    exits_non_zero("shift", tmp_path)
