# ==============================================================================
# test_results.py   Recorded sign-off figures
# ==============================================================================

import pytest

from geoar import results


def dc_run(tmp_path, corner, dc_input, text):
    folder = tmp_path / "spec" / "modulator_dc" / ("%s_dc_input_%s" % (corner, dc_input))
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def sample_run(tmp_path, sample, errors):
    folder = tmp_path / "spec" / "quantizer_offset" / ("tt_sample_%d" % sample)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join("err%d_mv = %s\n" % (k, value)
                                            for k, value in enumerate(errors)))


LOG = ("mean_code_lsb = 12.7266\nideal_code_lsb = 12.8000\ncode_error_lsb = 0.0734\n"
       "auto_resets = 0\n# source: x\nmodel_mean_code_lsb = 12.7031\n")


def test_dc_rows_in_corner_order(tmp_path):
    dc_run(tmp_path, "tt", "0.8", LOG)
    dc_run(tmp_path, "ss_cold", "-0.7", LOG.replace("12.7266", "-11.1640"))
    rows = results.dc_rows(tmp_path)
    assert rows[0][:3] == ("ss_cold", -0.7, -11.164)
    assert rows[1][:5] == ("tt", 0.8, 12.7266, 12.8, 12.7031)


def test_dc_run_without_model_fails(tmp_path):
    dc_run(tmp_path, "tt", "0.1", LOG.replace("model_mean_code_lsb", "model_mean"))
    with pytest.raises(results.ResultError, match="lacks"):
        results.dc_rows(tmp_path)


def test_no_dc_runs_fails(tmp_path):
    with pytest.raises(results.ResultError, match="no modulator_dc"):
        results.dc_rows(tmp_path)


def test_threshold_samples_sorted_by_number(tmp_path):
    sample_run(tmp_path, 10, [1.5] * 10)
    sample_run(tmp_path, 2, [-0.5] * 9 + [3.25])
    rows = results.threshold_rows(tmp_path)
    assert [row[0] for row in rows] == [2, 10]
    assert rows[0][10] == 3.25


def test_threshold_sample_missing_error_fails(tmp_path):
    sample_run(tmp_path, 1, [1.0] * 9 + ["nan?"])
    with pytest.raises(results.ResultError, match="lacks"):
        results.threshold_rows(tmp_path)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "t.csv"
    table.write_text("# head\na,b\n1,2\n3\n")
    with pytest.raises(results.ResultError, match="cells"):
        results.read_table(table)


def test_record_needs_run_folder():
    with pytest.raises(SystemExit):
        results.main(["record"])
