# ==============================================================================
# test_crossed.py   Reading signoff sim output of the crossed corners
# ==============================================================================

from pathlib import Path

import pytest

from geoar import crossed

CASES = Path(__file__).parent / "cases"
FC_LOOP_ROWS = [("ota_fc_pm", False), ("ota_fc_cm_pm", False)]


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known outputs
# ------------------------------------------------------------------------------

def test_two_rows_met():
    figures, verdicts = crossed.parse(case("crossed_ota_fc_loop.txt"), "ota_fc_loop",
                                      "ff_wcs_cold", FC_LOOP_ROWS)
    assert figures["pm_deg"] == "78.696"
    assert figures["cm_pm_deg"] == "92.244"
    assert figures["hold_pm_deg"] == "65.838"
    assert len(figures) == 10
    assert verdicts == {"ota_fc_pm": "met", "ota_fc_cm_pm": "met"}


def test_range_of_values_kept_as_printed():
    rows = [("ota_miller_pm", False), ("ota_miller_cm_pm", False)]
    figures, _ = crossed.parse(case("crossed_ota_miller_loop.txt"), "ota_miller_loop",
                               "ff_hot_low", rows)
    assert figures["sample"] == "0.021771..0.51835"
    assert figures["cm_pm_deg"] == "59.2"


def test_bench_without_rows():
    figures, verdicts = crossed.parse(case("crossed_rdac_step.txt"), "rdac_step",
                                      "ff_wcs_hot", [])
    assert figures["dac_delay_ns"] == "5.954"
    assert figures["v_up"] == "-3.4284e-10"
    assert verdicts == {}


def test_missed_row_is_read():
    # the ff_hot_low shift output with its figure raised past the limit
    text = case("crossed_shift_missed.txt")
    figures, verdicts = crossed.parse(text, "shift", "ff_hot_low", [("shift_match", False)])
    assert figures["error_pct"] == "2.4512"
    assert verdicts == {"shift_match": "missed"}
    assert crossed.exit_mismatch(1, verdicts) == ""


# ------------------------------------------------------------------------------
# Outputs that must fail
# ------------------------------------------------------------------------------

def test_crashed_run_fails():
    with pytest.raises(ValueError, match="run failed: ngspice: Error"):
        crossed.parse(case("crossed_shift_failed.txt"), "shift", "ss_bcs_cold",
                      [("shift_match", False)])


def test_empty_output_fails():
    with pytest.raises(ValueError, match="stopped early"):
        crossed.parse("", "ota_fc_loop", "ff_wcs_cold", FC_LOOP_ROWS)


def test_cut_output_fails():
    with pytest.raises(ValueError, match="stopped early"):
        crossed.parse(case("crossed_ota_fc_loop_cut.txt"), "ota_fc_loop", "ff_wcs_cold",
                      FC_LOOP_ROWS)


def test_missing_verdict_fails():
    with pytest.raises(ValueError, match="no verdict for ota_fc_cm_pm"):
        crossed.parse(case("crossed_ota_fc_loop_no_verdict.txt"), "ota_fc_loop",
                      "ff_wcs_cold", FC_LOOP_ROWS)


def test_garbled_figure_fails():
    text = case("crossed_rdac_step.txt").replace("dac_delay_ns=5.954", "dac_delay_ns=5.9x4")
    with pytest.raises(ValueError, match="dac_delay_ns printed no number"):
        crossed.parse(text, "rdac_step", "ff_wcs_hot", [])


def test_figure_of_none_fails():
    text = case("crossed_rdac_step.txt").replace("delay_t=0.19053", "delay_t=none")
    with pytest.raises(ValueError, match="delay_t printed no number"):
        crossed.parse(text, "rdac_step", "ff_wcs_hot", [])


def test_other_corner_fails():
    with pytest.raises(ValueError, match="no figures printed"):
        crossed.parse(case("crossed_ota_fc_loop.txt"), "ota_fc_loop", "ff_wcs_hot",
                      FC_LOOP_ROWS)


def test_unknown_verdict_fails():
    text = case("crossed_ota_fc_loop.txt").replace("ota_fc_pm, met", "ota_fc_pm, passed")
    with pytest.raises(ValueError, match="unknown verdict"):
        crossed.parse(text, "ota_fc_loop", "ff_wcs_cold", FC_LOOP_ROWS)


def test_exit_code_without_a_printed_miss_fails():
    verdicts = {"ota_fc_pm": "met", "ota_fc_cm_pm": "met"}
    assert crossed.exit_mismatch(0, verdicts) == ""
    assert "exited 1" in crossed.exit_mismatch(1, verdicts)
    assert "exited 2" in crossed.exit_mismatch(2, {})


# ------------------------------------------------------------------------------
# Configuration and table
# ------------------------------------------------------------------------------

def test_rows_of_the_crossed_configuration():
    config = crossed.load_config(crossed.CONFIG)
    names = [corner["name"] for corner in config["corner"]]
    assert set(crossed.CORNERS) <= set(names)
    assert len(names) == len(set(names)) == 8
    assert crossed.rows_of(config, "ota_fc_loop") == FC_LOOP_ROWS
    assert crossed.rows_of(config, "comparator_speed") == [("decision_time", True)]
    assert crossed.rows_of(config, "rdac_step") == []
    assert crossed.rows_of(config, "quantizer_offset") == []


def test_table_shows_every_result():
    runs = [crossed.Run("shift", "ff_hot_low", {"error_pct": "1.8952"},
                        {"shift_match": "met"}, 61.0),
            crossed.Run("shift", "ff_wcs_hot", {"error_pct": "2.4512"},
                        {"shift_match": "missed"}, 60.0, code=1),
            crossed.Run("shift", "ss_bcs_cold", seconds=4.0, code=1,
                        failure="run failed: timestep too small | see log")]
    lines = crossed.table(runs, set()).splitlines()
    assert lines[-3].endswith("| shift_match met | 61 | ok |")
    assert lines[-2].endswith("| shift_match missed | 60 | missed |")
    assert "| - | - | 4 | failed: run failed: timestep too small / see log |" in lines[-1]
