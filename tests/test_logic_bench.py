# ==============================================================================
# test_logic_bench.py   Tests of the logic bench and reset test parsers
# ==============================================================================

import pytest

from geoar import logic_bench, logic_reset, rtl_sim
from geoar.rtl_sim import BenchError


def bench_output(failures=None, total=None, extra=()):
    failures = failures or {name: 0 for name in logic_bench.SEQUENCES}
    lines = ["sequence %-10s cycles %6d failures %d" % (name, 100 + index, failures[name])
             for index, name in enumerate(logic_bench.SEQUENCES)]
    lines += list(extra)
    lines.append("failures = %d" % (sum(failures.values()) if total is None else total))
    lines.append("- tb/geoar_ctrl_tb.sv:690: Verilog $finish")
    return "\n".join(lines) + "\n"


RESET_OUTPUT = "unknown_outputs = 0\ntb/reset_tb.sv:113: $finish called at 6468750 (1ps)\n"


# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

def test_clean_run_gives_zero():
    total, by_sequence, mismatches = logic_bench.parse(bench_output())
    assert total == 0
    assert list(by_sequence) == list(logic_bench.SEQUENCES)
    assert mismatches == []


def test_failures_are_counted_by_sequence():
    failures = {name: 0 for name in logic_bench.SEQUENCES}
    failures["table"] = 3
    failures["loop_tone"] = 40
    line = "mismatch table cycle 231 pdac: expected 0000001f, seen 0000000f (th 0000000011 rst_n 1 tm 0)"
    total, by_sequence, mismatches = logic_bench.parse(bench_output(failures, extra=[line]))
    assert total == 43
    assert by_sequence["table"] == 3 and by_sequence["loop_tone"] == 40
    assert mismatches == [line]


def test_missing_failures_line_fails():
    text = "\n".join(line for line in bench_output().splitlines()
                     if not line.startswith("failures ="))
    with pytest.raises(BenchError, match="no failures line"):
        logic_bench.parse(text)


def test_repeated_failures_line_fails():
    with pytest.raises(BenchError, match="twice"):
        logic_bench.parse(bench_output(extra=["failures = 0"]))


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures: 0",
                                  "sequence table cycles 12 failures", "Segmentation fault"])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        logic_bench.parse(bench_output(extra=[line]))


def test_total_that_disagrees_with_the_sequences_fails():
    with pytest.raises(BenchError, match="add up"):
        logic_bench.parse(bench_output(total=1))


def test_missing_sequence_fails():
    text = "\n".join(line for line in bench_output().splitlines()
                     if "loop_held" not in line)
    with pytest.raises(BenchError, match="sequences"):
        logic_bench.parse(text)


def test_sequence_without_cycles_fails():
    text = bench_output().replace("cycles    100", "cycles      0")
    with pytest.raises(BenchError, match="no cycles"):
        logic_bench.parse(text)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic_bench.parse("")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_clean_reset_gives_zero():
    assert logic_reset.parse(RESET_OUTPUT) == (0, [])


def test_unknown_bits_are_counted():
    text = ("unknown dout cycle 75: 00000000000000000000000000xx0000\n"
            "unknown_outputs = 131\n")
    total, unknown = logic_reset.parse(text)
    assert total == 131
    assert unknown == ["unknown dout cycle 75: 00000000000000000000000000xx0000"]


def test_missing_unknown_outputs_line_fails():
    with pytest.raises(BenchError, match="no unknown_outputs"):
        logic_reset.parse("tb/reset_tb.sv:113: $finish called at 6468750 (1ps)\n")


@pytest.mark.parametrize("line", ["unknown_outputs = x", "unknown_outputs = 0 0", "ERROR: timeout"])
def test_garbled_reset_line_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        logic_reset.parse(RESET_OUTPUT + line + "\n")


def test_listed_unknowns_under_zero_fail():
    with pytest.raises(BenchError, match="under a total of 0"):
        logic_reset.parse("unknown therm cycle 3: 00000000000000000000000x00000000\n" + RESET_OUTPUT)


# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------

def test_work_folder_follows_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert rtl_sim.work_folder("logic_bench") == tmp_path / "run"


def test_missing_source_fails():
    with pytest.raises(BenchError, match="missing source"):
        rtl_sim.sources("tb/no_such_bench.sv")
