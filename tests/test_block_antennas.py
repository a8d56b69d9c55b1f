from pathlib import Path

import pytest

from stave.block import BlockError, antennas

CASES = Path(__file__).resolve().parent / "cases/block/antennas"

# clean.*: check_antennas on the final odb of the central block.
# one_violation.*: its report on the same routed block read with every ANTENNAGATEAREA of lef/stave.lef set to
# 0.0005 um2, trimmed to the first net, its first pin and two of its layers, and the log's counts set to match.


def case(name):
    return (CASES / f"{name}.log").read_text(), (CASES / f"{name}.rpt").read_text()


def read(log, report):
    return antennas.read(log, report, "case")


# CLEAN BLOCK
def test_the_routed_block_reads_clean():
    found = read(*case("clean"))
    assert (found["net_violations"], found["pin_violations"], found["violations"]) == (0, 0, [])
    antennas.check(found, "case")


# ONE VIOLATION
def test_one_violated_ratio_fails_the_check():
    found = read(*case("one_violation"))
    assert found["violations"] == [("c\\[0\\]", "u_maj0/C", "stave_maj3_1", "Via1")]
    with pytest.raises(BlockError, match=r"1 nets and 1 pins .* c\\\[0\\\] at u_maj0/C \(stave_maj3_1\) on Via1"):
        antennas.check(found, "case")


def test_a_report_whose_violation_the_log_does_not_count_fails():
    log, _ = case("clean")
    _, report = case("one_violation")
    with pytest.raises(BlockError, match="holds 1 nets and 1 pins in violation, the log 0 and 0"):
        read(log, report)


def test_a_log_that_counts_a_violation_the_report_lacks_fails():
    log, _ = case("one_violation")
    _, report = case("clean")
    with pytest.raises(BlockError, match="holds 0 nets and 0 pins in violation, the log 1 and 1"):
        read(log, report)


def test_a_returned_count_that_differs_from_the_printed_one_fails():
    log, report = case("one_violation")
    with pytest.raises(BlockError, match="returned 0 but printed 1"):
        read(log.replace("--antenna_nets 1", "--antenna_nets 0"), report)


# GARBLED OR MISSING
@pytest.mark.parametrize("line", ["[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0001] Found 0 pin violations.",
                                  "--antenna_nets 0"])
def test_a_log_without_one_of_its_lines_fails(line):
    log, report = case("clean")
    with pytest.raises(BlockError, match="printed no count|appears 0 times"):
        read(log.replace(line + "\n", ""), report)


def test_a_count_printed_twice_fails():
    log, report = case("clean")
    with pytest.raises(BlockError, match="net violations twice"):
        read("[INFO ANT-0002] Found 0 net violations.\n" + log, report)


def test_a_garbled_count_fails():
    log, report = case("clean")
    with pytest.raises(BlockError, match="pin violations is 'no'"):
        read(log.replace("Found 0 pin", "Found no pin"), report)


def test_an_unreadable_report_line_fails():
    log, report = case("one_violation")
    with pytest.raises(BlockError, match=r"case:3: unreadable antenna report line"):
        read(log, report.replace("    Layer: Via1", "    Level: Via1"))


def test_a_ratio_outside_a_layer_fails():
    log, report = case("one_violation")
    with pytest.raises(BlockError, match="a layer before any pin"):
        read(log, report.replace("  Pin:   u_maj0/C (stave_maj3_1)\n", ""))


def test_a_run_without_its_odb_fails(tmp_path):
    with pytest.raises(BlockError, match="6_final.odb: missing"):
        antennas.run(tmp_path, tmp_path / "check")


def test_a_run_that_writes_no_report_fails(tmp_path, monkeypatch):
    odb = tmp_path / "results/ihp-sg13g2/stave_central/base/6_final.odb"
    odb.parent.mkdir(parents=True)
    odb.write_text("")
    monkeypatch.setattr(antennas, "run_openroad", lambda tcl, log, what: case("clean")[0])
    with pytest.raises(BlockError, match="wrote no report"):
        antennas.run(tmp_path, tmp_path / "check")


def test_the_script_reads_the_final_odb_and_prints_the_returned_count(tmp_path):
    text = antennas.script(tmp_path / "6_final.odb", tmp_path / "antennas.rpt")
    assert text.startswith(f"read_db {{{tmp_path}/6_final.odb}}\n")
    assert f"check_antennas -report_file {{{tmp_path}/antennas.rpt}}" in text
    assert 'puts "--antenna_nets $nets"' in text


def test_the_block_check_fails_on_one_violation(tmp_path, monkeypatch, capsys):
    import stave.block.__main__ as command
    odb = tmp_path / "results/ihp-sg13g2/stave_central/base/6_final.odb"
    odb.parent.mkdir(parents=True)
    odb.write_text("")
    log, report = case("one_violation")

    def fake_openroad(tcl, log_path, what):
        Path(tcl).parent.joinpath("antennas.rpt").write_text(report)
        return log
    monkeypatch.setattr(antennas, "run_openroad", fake_openroad)
    monkeypatch.setattr(command, "block_figures", lambda run, variant, out: {"variant": variant, "timing": {}})
    assert command.main(["check", "--run", str(tmp_path), "--out", str(tmp_path / "check")]) == 1
    assert "break an antenna ratio" in capsys.readouterr().err
