# ==============================================================================
# test_merge_fingers.py   Fingers of Magic's extraction merged into m
# ==============================================================================

import pytest

from geoar import merge_fingers

HEAD = "* cell, extracted by Magic\n.subckt cell a b g vdd vss\n"


def devices(text):
    return [line.split() for line in text.splitlines()
            if len(line.split()) > 5 and line.split()[5] in merge_fingers.MOSFETS]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_swapped_fingers_become_one_device():
    text, before, after = merge_fingers.merge(
        HEAD
        + "X0 a g b vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u\n"
        + "X1 b g a vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u\n"
        + ".ends cell\n")
    assert (before, after) == (2, 1)
    [words] = devices(text)
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params(words) == {"ad": "2.04p", "pd": "12.68u", "as": "1.14p", "ps": "6.38u",
                             "w": "6u", "l": "0.5u", "m": "2"}


def test_fingers_with_other_junctions_stay_apart():
    # PSP103 clips the sidewall (PS less the gate-edge width) at zero, so
    # junction values are never pooled
    text, before, after = merge_fingers.merge(
        HEAD
        + "X0 a g b vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.5u\n"
        + "X1 a g b vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u\n"
        + "X2 a g b vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u\n"
        + ".ends cell\n")
    assert (before, after) == (3, 2)
    assert sorted(params(words).get("m", "1") for words in devices(text)) == ["1", "2"]


def test_a_zero_as_keeps_its_order():
    # the kit's subcircuit computes its own junction values when as is zero
    text, _, after = merge_fingers.merge(
        HEAD
        + "X0 s ph s vdd sg13_lv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=0.13u\n"
        + ".ends cell\n")
    [words] = devices(text)
    assert params(words)["as"] == "0"
    assert params(words)["ad"] == "3.4p"


def test_other_width_gate_or_bulk_stays_apart():
    text, before, after = merge_fingers.merge(
        HEAD
        + "X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
        + "X1 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u\n"
        + "X2 a b g vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
        + "X3 a g b vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
        + ".ends cell\n")
    assert (before, after) == (4, 4)
    assert all("m" not in params(words) for words in devices(text))


def test_shorted_dummies_merge():
    text, _, after = merge_fingers.merge(
        HEAD
        + "X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u\n"
        + "X1 vss vss vss vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=0.13u\n"
        + ".ends cell\n")
    [words] = devices(text)
    assert after == 1
    assert params(words)["m"] == "2"


def test_other_lines_are_kept_in_place():
    source = (HEAD
              + "X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
              + "X1 a b cap_cmim l=2.84u w=2.84u\n"
              + "Cw0 a vss 1.5e-15\n"
              + "X2 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
              + ".ends cell\n")
    text, _, _ = merge_fingers.merge(source)
    lines = text.splitlines()
    assert lines[:2] == HEAD.splitlines()
    assert lines[2].startswith("X0 ")
    assert lines[3:] == ["X1 a b cap_cmim l=2.84u w=2.84u", "Cw0 a vss 1.5e-15", ".ends cell"]


def test_continuation_lines_are_read():
    text, before, after = merge_fingers.merge(
        HEAD + "X0 a g b vss sg13_lv_nmos ad=1p pd=5u\n+ as=1p ps=5u w=6u l=0.5u\n"
        + "X1 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n.ends cell\n")
    assert (before, after) == (2, 1)


def test_a_device_with_m_already_fails():
    with pytest.raises(merge_fingers.MergeError, match="already"):
        merge_fingers.merge(HEAD + "X0 a g b vss sg13_lv_nmos w=6u l=0.5u m=2\n.ends cell\n")


def test_an_unreadable_value_fails():
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.merge(HEAD + "X0 a g b vss sg13_lv_nmos ad=1q as=1p w=6u l=0.5u\n"
                            + ".ends cell\n")


def test_a_file_not_from_signoff_extract_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt cell a\n.ends cell\n")
    with pytest.raises(merge_fingers.MergeError, match="not a netlist"):
        merge_fingers.main(["merge_fingers", str(source), str(tmp_path / "out.spice")])


def test_main_writes_the_merged_netlist(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(HEAD
                      + "X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
                      + "X1 b g a vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=6u l=0.5u\n"
                      + ".ends cell\n")
    assert merge_fingers.main(["merge_fingers", str(source), str(target)]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == ("* cell, extracted by Magic; fingers merged by "
                        "geoar/merge_fingers.py, 2 MOSFETs in 1")
    assert lines[1] == ".subckt cell a b g vdd vss"
    assert len(devices(target.read_text())) == 1
