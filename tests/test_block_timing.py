import math
from pathlib import Path

import pytest

from stave.block import BlockError
from stave.block import timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block/timing"
LIBERTY = CASES / "stave_two_cells.lib"
TINY = CASES / "tiny"


def log(name):
    return (CASES / f"{name}.log").read_text()


def edited(name, old, new, count=1):
    text = log(name)
    assert text.count(old) == count
    return text.replace(old, new)


def typ_stages(cells=("stave_inv_1", "stave_maj3_1")):
    found = timing.read_sta(log("stave_typ_1p20V_25C"), "typ")["stages"]
    return [stage for stage in found if stage.cell in cells]


def table_delay(stage, liberty=LIBERTY):
    [(_, ours, _)] = timing.stage_differences([stage], liberty)
    return ours


def scaled(stage, factor):
    return stage._replace(delay_ns=table_delay(stage) * factor)


# REAL REPORTS
@pytest.mark.parametrize("name, setup, hold", [
    ("stave_typ_1p20V_25C", 1.1145, 0.2524),
    ("stave_slow_1p08V_125C", 0.5802, 0.1604),
    ("kit_typ_1p20V_25C", 1.0192, 0.2559),
    ("kit_slow_1p08V_125C", 0.4389, 0.1658),
])
def test_real_reports_read(name, setup, hold):
    figures = timing.read_sta(log(name), name)
    assert figures["setup_slack_ns"] == setup
    assert figures["hold_slack_ns"] == hold
    assert figures["clock_period_ns"] == 2.0
    assert figures["unconstrained"] == []
    assert figures["stages"][0][:5] == ("r_a0", "sg13g2_dfrbpq_1", "CLK", "Q", "^")
    assert figures["stages"][-1].instance.startswith("u_s3")


def test_stages_of_the_slow_path():
    found = timing.read_sta(log("stave_slow_1p08V_125C"), "slow")["stages"]
    assert [stage.instance for stage in found] == ["r_a0", "u_maj0", "u_maj1", "u_maj2", "u_nc3", "u_or3", "u_nor3",
                                                   "u_s3"]
    assert found[1] == timing.Stage("u_maj0", "stave_maj3_1", "A", "Y", "^", "^", 0.1047, 0.0118, 0.2193)
    assert found[4] == timing.Stage("u_nc3", "stave_inv_1", "A", "Y", "^", "v", 0.1057, 0.0038, 0.0617)


def test_kit_instance_names_keep_their_dots():
    found = timing.read_sta(log("kit_slow_1p08V_125C"), "kit")["stages"]
    assert found[1][:4] == ("u_maj0.k_abc", "sg13g2_o21ai_1", "A1", "Y")


# BROKEN REPORTS
UNCONSTRAINED = "--check_setup\nWarning: There is 1 unconstrained endpoint.\n  r_s3/D\n--end"


@pytest.mark.parametrize("old, new, words", [
    ("--check_setup\n--end", UNCONSTRAINED, "There is 1 unconstrained endpoint"),
    ("--check_setup\n", "", "--check_setup appears 0 times"),
    ("--end\n", "", "--end appears 0 times"),
    ("--check_setup\n--end", "--end\n--check_setup", "--end comes before"),
    ("worst slack min 0.1604\n", "", "no worst slack min"),
    ("worst slack max 0.5802\n", "", "no worst slack max"),
    ("worst slack max 0.5802", "worst slack max 0.58O2", "'0.58O2', not a number"),
    ("worst slack min 0.1604", "worst slack min INF", "'INF', not a number"),
    ("worst slack min 0.1604\n", "worst slack min 0.1604\nworst slack min 0.1604\n", "printed twice"),
    ("worst slack max 0.5802\n", "Warning: no parasitics\nworst slack max 0.5802\n", "'Warning: no parasitics'"),
    ("                                 0.5802   slack (MET)\n", "", "not in its slack"),
    ("0.5802   slack (MET)", "0.5803   slack (MET)", "the worst setup slack is 0.5802"),
    ("0.0118    0.1082    0.2193", "0.0118    0.1082    0.2l93", "'0.2l93', not a number"),
    ("0.0118    0.1082    0.2193", "0.0118    0.1082   0.2193", "out of its columns"),
    ("^ u_maj0/Y (stave_maj3_1)", "^ u_maj0/Y stave_maj3_1", "unreadable path line"),
    ("             0.1082    0.0005    0.8266 ^ u_maj1/C (stave_maj3_1)\n", "", "no input pin of its instance"),
    ("Startpoint:", "No paths found.\nStartpoint:", "unreadable line before the path"),
    ("                                 1.4822   data arrival time\n", "", "no data arrival time before"),
])
def test_broken_report_fails(old, new, words):
    text = edited("stave_slow_1p08V_125C", old, new)
    with pytest.raises(BlockError, match="slow") as error:
        timing.read_sta(text, "slow")
    assert words in str(error.value)


def test_second_path_fails():
    text = log("stave_slow_1p08V_125C")
    with pytest.raises(BlockError, match="more than one path"):
        timing.read_sta(text + text[text.index("Startpoint:"):], "slow")


def test_empty_report_fails():
    with pytest.raises(BlockError, match="marker --check_setup"):
        timing.read_sta("", "empty")


def test_a_violated_path_reads():
    text = edited("stave_slow_1p08V_125C", "max 0.5802", "max -0.5802")
    text = text.replace("  0.5802   slack (MET)", " -0.5802   slack (VIOLATED)")
    assert timing.read_sta(text, "slow")["setup_slack_ns"] == -0.5802


# PERIOD
@pytest.mark.parametrize("period", ["2.0000", "2"])
def test_period_agrees_with_the_sdc(tmp_path, period):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text(f"create_clock -name clk -period {period} [get_ports {{clk}}]\n")
    timing.check_period({"clock_period_ns": 2.0}, sdc, "slow")


@pytest.mark.parametrize("sdc_text, words", [
    ("create_clock -name clk -period 2.0001 [get_ports {clk}]\n", "period of 2.0001 ns"),
    ("create_clock -name clk -period 1.9999 [get_ports {clk}]\n", "period of 1.9999 ns"),
    ("set_input_delay 0.4 -clock clk [get_ports a]\n", "0 create_clock lines"),
    ("create_clock -name clk -period 2.0 [get_ports clk]\ncreate_clock -name b -period 2.0 [get_ports b]\n",
     "2 create_clock lines"),
    ("create_clock -name clk -period 2ns [get_ports {clk}]\n", "'2ns', not a number"),
])
def test_period_off_the_sdc_fails(tmp_path, sdc_text, words):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text(sdc_text)
    with pytest.raises(BlockError, match=words):
        timing.check_period({"clock_period_ns": 2.0}, sdc, "slow")


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        timing.sdc_period(tmp_path / "6_final.sdc")


# TABLE LOOKUP
@pytest.mark.parametrize("slew, load, expected", [
    # past the last load: 1.11223 + (0.5 - 0.3) x (1.11223 - 0.712065) / (0.3 - 0.18)
    (0.0966, 0.5, 1.7791717),
    # below the first slew: 0.160032 - (0.0186 - 0.0166) x (0.18907 - 0.160032) / (0.0966 - 0.0186)
    (0.0166, 0.0234, 0.1592874),
])
def test_a_stage_off_the_grid_is_read_along_the_end_segment_as_opensta_does(slew, load, expected):
    stage = timing.Stage("u_maj0", "stave_maj3_1", "A", "Y", "^", "^", slew, load, 0.2)
    assert table_delay(stage) == pytest.approx(expected, abs=1e-6)


def test_table_point_reads_back():
    stage = timing.Stage("u", "stave_maj3_1", "A", "Y", "^", "^", 0.0966, 0.0234, 0.0)
    assert table_delay(stage) == 0.18907


# RECALCULATION
def test_real_stages_agree():
    found = typ_stages()
    assert len(found) == 5
    worst = timing.check_stages(found, LIBERTY)
    assert 0 < worst < 0.01


def test_swapped_edge_fails():
    found = typ_stages()
    maj1 = [stage for stage in found if stage.instance == "u_maj1"][0]
    swapped = maj1._replace(output_edge="v")
    with pytest.raises(BlockError, match="u_maj1"):
        timing.check_stages([swapped], LIBERTY)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_delay_off_by_two_fails(factor):
    found = typ_stages()
    found[0] = found[0]._replace(delay_ns=found[0].delay_ns * factor)
    with pytest.raises(BlockError, match=found[0].instance):
        timing.check_stages(found, LIBERTY)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_tolerance_passes(sign):
    stage = typ_stages()[0]
    worst = timing.check_stages([scaled(stage, 1 + sign * (timing.TOLERANCE - 1e-4))], LIBERTY)
    assert math.isclose(worst, timing.TOLERANCE - 1e-4, rel_tol=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_tolerance_fails(sign):
    stage = typ_stages()[0]
    with pytest.raises(BlockError, match="beyond 3.0%"):
        timing.check_stages([scaled(stage, 1 + sign * (timing.TOLERANCE + 1e-4))], LIBERTY)


def test_tolerance_is_a_parameter():
    stage = scaled(typ_stages()[0], 1.02)
    with pytest.raises(BlockError, match="beyond 1.0%"):
        timing.check_stages([stage], LIBERTY, tolerance=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_stage_is_returned_in_either_order(order):
    first, second = typ_stages()[:2]
    pair = [scaled(first, 1.01), scaled(second, 0.98)]
    worst = timing.check_stages([pair[i] for i in order], LIBERTY)
    assert math.isclose(worst, 0.02, rel_tol=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_stage_is_named_in_either_order(order):
    first, second = typ_stages()[:2]
    pair = [scaled(first, 1.02), scaled(second, 1.05)]
    with pytest.raises(BlockError, match=f"{second.instance} .*5.0% apart"):
        timing.check_stages([pair[i] for i in order], LIBERTY)


def test_cell_missing_from_the_liberty_fails():
    found = timing.read_sta(log("stave_typ_1p20V_25C"), "typ")["stages"]
    with pytest.raises(BlockError, match="u_or3 \\(stave_nand2_1\\).*not in the Liberty"):
        timing.check_stages(found, LIBERTY)


def test_missing_arc_fails():
    stage = typ_stages()[0]._replace(input_pin="D")
    with pytest.raises(BlockError, match="no cell_rise table"):
        timing.check_stages([stage], LIBERTY)


def test_unknown_edge_fails():
    stage = typ_stages()[0]._replace(output_edge="r")
    with pytest.raises(BlockError, match="neither"):
        timing.check_stages([stage], LIBERTY)


def test_path_without_stave_stages_fails():
    found = timing.read_sta(log("kit_typ_1p20V_25C"), "kit")["stages"]
    with pytest.raises(BlockError, match="no stave_\\* stage"):
        timing.check_stages(found, LIBERTY)


def test_whole_liberty_agrees_at_both_corners():
    # sta on the block as routed and timed with the committed Liberty; the stave_CORNER logs above are older
    for corner in timing.CORNERS:
        found = timing.read_sta(log(f"committed_liberty_stave_{corner}"), corner)["stages"]
        assert timing.check_stages(found, timing.stave_liberty(corner)) < 0.01


def test_other_corner_liberty_fails():
    found = timing.read_sta(log("stave_slow_1p08V_125C"), "slow")["stages"]
    with pytest.raises(BlockError, match="beyond"):
        timing.check_stages(found, timing.stave_liberty("typ_1p20V_25C"))


# BROKEN LIBERTY
@pytest.mark.parametrize("old, new, words", [
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
     "variable_1 is total_output_net_capacitance"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "not 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "not 1ns and 1 pF"),
    ("library (stave_typ_1p20V_25C) {", "library (stave_typ_1p20V_25C) {{", "cannot parse"),
])
def test_broken_liberty_fails(tmp_path, old, new, words):
    source = LIBERTY.read_text()
    assert old in source
    path = tmp_path / "broken.lib"
    path.write_text(source.replace(old, new, 1))
    with pytest.raises(BlockError, match=words):
        timing.check_stages(typ_stages(), path)


def test_two_tables_for_one_arc_fail(tmp_path):
    source = LIBERTY.read_text()
    first = source.index("      timing () {", source.index("cell (stave_maj3_1)"))
    end = source.index("      timing () {", first + 1)
    path = tmp_path / "twice.lib"
    path.write_text(source[:end] + source[first:end] + source[end:])
    with pytest.raises(BlockError, match="stave_maj3_1 cell_rise of Y from A: more than one table"):
        timing.check_stages(typ_stages(), path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read Liberty"):
        timing.check_stages(typ_stages(), tmp_path / "none.lib")


# SCRIPT AND RUN
def test_script_reads_libs_in_order_then_the_block():
    libs = [timing.stave_liberty("typ_1p20V_25C"), LIBERTY]
    lines = timing.sta_script(TINY, "stave_central", libs).splitlines()
    base = timing.results(TINY).resolve()
    assert lines[:7] == [
        f"read_liberty {{{libs[0].resolve()}}}",
        f"read_liberty {{{LIBERTY.resolve()}}}",
        f"read_verilog {{{base / '6_final.v'}}}",
        "link_design stave_central",
        f"read_sdc {{{base / '6_final.sdc'}}}",
        f"read_spef {{{base / '6_final.spef'}}}",
        "set_propagated_clock [all_clocks]",
    ]
    assert lines.index('puts "--check_setup"') < lines.index('puts "--end"')


@pytest.mark.parametrize("missing", ["6_final.v", "6_final.sdc", "6_final.spef"])
def test_script_without_a_result_fails(tmp_path, missing):
    base = timing.results(tmp_path)
    base.mkdir(parents=True)
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if name != missing:
            (base / name).write_text("")
    with pytest.raises(BlockError, match=f"{missing}: missing"):
        timing.sta_script(tmp_path, "stave_central", [LIBERTY])


def test_script_without_liberty_fails():
    with pytest.raises(BlockError, match="no Liberty"):
        timing.sta_script(TINY, "stave_central", [])
    with pytest.raises(BlockError, match="none.lib: missing"):
        timing.sta_script(TINY, "stave_central", [CASES / "none.lib"])


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    script = tmp_path / "run.tcl"
    script.write_text("puts hello\n")
    with pytest.raises(BlockError, match="sta is not on PATH"):
        timing.run_sta(script, tmp_path / "run.log")


def test_failing_sta_fails(tmp_path):
    script = tmp_path / "run.tcl"
    script.write_text("no_such_command\n")
    with pytest.raises(BlockError, match="sta exited with 1"):
        timing.run_sta(script, tmp_path / "run.log")
    assert "no_such_command" in (tmp_path / "run.log").read_text()


def test_hanging_sta_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "TIME_OUT", 0.5)
    script = tmp_path / "run.tcl"
    script.write_text("after 20000\n")
    with pytest.raises(BlockError, match="did not end within 0.5 s"):
        timing.run_sta(script, tmp_path / "run.log")


@pytest.mark.parametrize("variant, corner, words", [
    ("mixed", "typ_1p20V_25C", "variant 'mixed'"),
    ("stave", "fast_1p32V_m40C", "corner 'fast_1p32V_m40C'"),
])
def test_unknown_variant_or_corner_fails(tmp_path, variant, corner, words):
    with pytest.raises(BlockError, match=words):
        timing.corner_timing(TINY, variant, corner, tmp_path)


# REAL STA ON THE TINY BLOCK
@pytest.mark.parametrize("corner", timing.CORNERS)
def test_tiny_block_times(tmp_path, corner):
    figures = timing.corner_timing(TINY, "stave", corner, tmp_path)
    assert figures["clock_period_ns"] == 1.5
    assert 0 < figures["setup_slack_ns"] < 1.0
    assert 0 < figures["hold_slack_ns"] < 1.0
    assert [(stage.instance, stage.input_edge, stage.output_edge) for stage in figures["stages"]] == [
        ("u_na", "^", "v"), ("u_maj", "v", "v")]
    assert 0 <= figures["stage_difference"] < timing.TOLERANCE
    assert (tmp_path / f"stave_{corner}.log").is_file()


def test_tiny_block_without_stave_liberty_fails(tmp_path):
    with pytest.raises(BlockError, match="module stave_inv_1 not found"):
        timing.corner_timing(TINY, "kit", "typ_1p20V_25C", tmp_path)
