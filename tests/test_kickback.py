import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from stave.char import cells, deck, kickback, report
from stave.char.run import CharError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/kickback"
LOG = CASES / "stave_dff_1_typ_resistor.log"
RECORD = CASES / "kickback.json"
STAND_IN = CASES / "coupled_d.spice"
TYP = cells.Corner("typ_1p20V_25C", "tt", 1.2, 25)
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
WHERE = ("stave_dff_1", "typ_1p20V_25C", "kickback, resistor driving D")
FLOP = cells.Flop("CLK", "D", {})


def windows():
    return kickback.schedule()[1]


def parsed(text, vdd=1.2):
    return kickback.parse(text, WHERE, vdd, windows())


def log(lines):
    return "\n".join(["Circuit: * test", *lines, "ngspice done"])


def quiet_lines(vdd=1.2):
    """Result lines of a deck in which D never leaves its level and Q holds what each window expects."""
    return [f"stave {index} {vdd * window.data} {vdd * window.data} {vdd * window.data} {vdd * window.data} "
            f"{vdd * window.stored}" for index, window in enumerate(windows())]


# LOG
def test_the_log_excerpt_gives_every_event_signed_from_its_driven_level():
    events = parsed(LOG.read_text())
    assert list(events) == [event for _, _, event in kickback.SEQUENCE if event]
    expected = {
        "rise_d0": 0.135947,
        "fall_d0": -0.104356,
        "rise_d1": 1.31471 - 1.2,
        "fall_d1": 1.07962 - 1.2,
        "fall_after_d_fell": 0.293755,
        "fall_after_d_rose": 0.713393 - 1.2,
    }
    for event, deviation in expected.items():
        assert events[event]["deviation_v"] == pytest.approx(deviation, abs=1e-9)
        assert events[event]["excursion_v"] == pytest.approx(abs(deviation), abs=1e-9)
    assert kickback.worst(events) == ("fall_after_d_rose", pytest.approx(0.486607, abs=1e-9))


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "no result for point 0"),
    (lambda text: text.replace("stave 3 1.2 1.27076 1.07962 1.2 1.2\n", ""), "no result for point 3"),
    (lambda text: text.replace(" 1.19998 2.94477E-07", " 1.19998"), "expected 5 figures"),
    (lambda text: text.replace("0.293755", "0.29x755"), "is not a number"),
    (lambda text: text.replace("0.293755", "nan"), "not a finite number"),
    (lambda text: text.replace("stave 1 ", "stave 0 "), "repeated"),
    (lambda text: text.replace(" 0.293755 -0.00342144", " -0.00342144 0.293755"), "below its bottom"),
])
def test_a_missing_garbled_or_short_log_fails(edit, message):
    with pytest.raises(CharError, match=message):
        parsed(edit(LOG.read_text()))


@pytest.mark.parametrize("field", [1, 4])
@pytest.mark.parametrize("sign", [1, -1])
def test_d_just_past_its_settling_limit_at_either_end_of_a_window_fails(field, sign):
    lines = quiet_lines()
    words = lines[2].split()
    limit = kickback.SETTLED * 1.2
    for margin, fails in ((0.99, False), (1.01, True)):
        words[field + 1] = f"{1.2 + sign * limit * margin:.9f}"
        edited = lines[:2] + [" ".join(words)] + lines[3:]
        if fails:
            with pytest.raises(CharError, match="not settled"):
                parsed(log(edited))
        else:
            parsed(log(edited))


def test_q_just_past_the_capture_limit_fails():
    lines = quiet_lines()
    for margin, fails in ((0.99, False), (1.01, True)):
        words = lines[0].split()
        words[6] = f"{0.1 * 1.2 * margin:.9f}"
        edited = [" ".join(words)] + lines[1:]
        if fails:
            with pytest.raises(CharError, match="Q at"):
                parsed(log(edited))
        else:
            parsed(log(edited))


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_the_excursion_is_the_greater_side_in_either_order(level):
    assert kickback.excursion(level, level + 0.05, level - 0.03) == pytest.approx(0.05)
    assert kickback.excursion(level, level + 0.03, level - 0.05) == pytest.approx(-0.05)


def test_the_worst_is_the_greatest_excursion_in_either_order():
    first = {"rise_d0": {"excursion_v": 0.02}, "fall_after_d_rose": {"excursion_v": 0.11}}
    second = {"rise_d0": {"excursion_v": 0.11}, "fall_after_d_rose": {"excursion_v": 0.02}}
    assert kickback.worst(first) == ("fall_after_d_rose", 0.11)
    assert kickback.worst(second) == ("rise_d0", 0.11)
    with pytest.raises(kickback.KickbackError, match="no events"):
        kickback.worst({})


# DECK
def test_every_window_starts_settled_and_ends_before_the_next_change():
    changes, found, stop = kickback.schedule()
    starts = [time for time, _, _ in changes]
    assert sorted(window.event for window in found) == sorted(kickback.EVENTS)
    for window in found:
        assert window.start_ns in starts
        later = [time for time in starts if time > window.start_ns]
        assert window.end_ns == pytest.approx(min(later) if later else stop)
        assert window.end_ns - window.start_ns == pytest.approx(kickback.RAMP_NS + kickback.QUIET_NS)
        earlier = max(time + kickback.RAMP_NS for time in starts if time < window.start_ns) if window.start_ns > min(
            starts) else deck.INIT_RISE_NS + 2 * deck.FAST_NS + deck.INIT_HIGH_NS
        assert window.start_ns - earlier == pytest.approx(kickback.QUIET_NS)
    levels = {window.event: (window.data, window.stored) for window in found}
    assert levels == {"rise_d0": (0, 0), "fall_d0": (0, 0), "rise_d1": (1, 1), "fall_d1": (1, 1),
                      "fall_after_d_fell": (0, 1), "fall_after_d_rose": (1, 0)}


def test_the_kit_flop_holds_its_reset_on_the_rail_and_the_inverter_drives_d(tmp_path):
    netlist = tmp_path / "sg13g2_dfrbpq_1.spice"
    netlist.write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    flop = cells.make_flop("sg13g2_dfrbpq_1", netlist, "Q", cells.Flop("CLK", "D", {"RESET_B": 1}), None, kit=True)
    inverter_netlist = tmp_path / "stave_inv_1.spice"
    inverter_netlist.write_text(".subckt stave_inv_1 Y A VDD VSS\n.ends\n")
    inverter = cells.make_cell("stave_inv_1", inverter_netlist, "Y", ["A"], cells.Function("!A"), None, kit=False)
    text, _ = kickback.kickback_deck(flop, kickback.Driver(kickback.INVERTER, inverter), TYP)
    lines = text.splitlines()
    assert "xdut q clk d vdd vdd vss sg13g2_dfrbpq_1" in lines
    assert "xdrive d drive vdd vss stave_inv_1" in lines
    assert next(line for line in lines if line.startswith("vdrive")).startswith("vdrive drive 0 pwl(0.000000n 1.2 ")
    assert f"cload q 0 {0.001}p" in lines


# NETLISTS
def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(kickback.KickbackError, match="no extracted netlist"):
        kickback.flop_cell("stave_dff_1", tmp_path)
    with pytest.raises(kickback.KickbackError, match="no extracted netlist"):
        kickback.inverter_cell(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    (out / "kickback.json").write_text("{}")
    done = subprocess.run([sys.executable, "-m", "stave.char.kickback", "--netlists", str(tmp_path), "--out", str(out),
                           "stave_dff_1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no extracted netlist" in done.stderr
    assert not (out / "kickback.json").exists()


# HAND CALCULATION
def test_a_capacitor_between_clk_and_d_moves_d_as_the_rc_step_response_gives(tmp_path):
    """D through R with Cc to CLK and Cd to ground: a CLK ramp of swing V over t moves D by
    R Cc (V / t) (1 - exp(-t / (R (Cc + Cd)))) at the ramp's end, upward on a rise and downward on a fall.

    At these values that is 241.5 mV; half or twice that, the 20-80 slew taken for the ramp (292 mV), or a rise
    read as a fall would all fail.
    """
    text = STAND_IN.read_text()
    assert "cc CLK D 2f" in text and "cd D VSS 4f" in text
    coupling, ground, resistance = 2e-15, 4e-15, kickback.RESISTOR_OHM
    ramp, swing = 0.04e-9 / 0.6, TYP.vdd  # the 40 ps slew runs over 20 % to 80 % of the swing
    expected = resistance * coupling * swing / ramp * (1 - math.exp(-ramp / (resistance * (coupling + ground))))
    assert expected == pytest.approx(0.2415, abs=1e-4)
    cell = cells.make_flop("coupled_d", STAND_IN, "Q", FLOP, None, kit=False)
    record = kickback.measure(cell, kickback.Driver(kickback.RESISTOR), TYP, tmp_path / "run")
    for event, figures in record["events"].items():
        sign = 1 if event.startswith("rise") else -1
        assert figures["deviation_v"] == pytest.approx(sign * expected, rel=0.02), event


# REPORT
def test_the_report_section_from_a_hand_made_record():
    lines = report.kickback_section(kickback.load(RECORD), CORNERS)
    assert lines[0] == "## D kickback"
    typ = lines.index("### typ_1p20V_25C")
    slow = lines.index("### slow_1p08V_125C")
    assert lines[typ + 2] == "| Driver | Event | stave_dff_1 (mV) | sg13g2_dfrbpq_1 (mV) |"
    assert "| stave_inv_1 | CLK fall after D rose in the high phase | -121.0 | +4.0 |" in lines[typ:slow]
    assert "| 10 kOhm | CLK rise, D held at 0 | +136.0 | +13.0 |" in lines[typ:slow]
    assert "| 10 kOhm | CLK rise, D held at 1 | -80.0 | -9.0 |" in lines[slow:]
    # 121 mV of 1.2 V lies just past the target, 107 mV of 1.08 V just inside it
    assert "| stave_inv_1 | Worst, share of VDD (target 0.1 at most) | 0.101, missed | 0.004 |" in lines[typ:slow]
    assert "| stave_inv_1 | Worst, share of VDD (target 0.1 at most) | 0.099, met | 0.004 |" in lines[slow:]
    assert ("Worst with stave_inv_1 driving D at typ_1p20V_25C (1.2 V): stave_dff_1 121.0 mV (CLK fall after D "
            "rose in the high phase); sg13g2_dfrbpq_1 5.0 mV (CLK fall after D fell in the high phase).") in lines


def garble_number(data):
    data["runs"][3]["events"]["fall_d0"]["deviation_v"] = "-0.01"


def drop_run(data):
    del data["runs"][5]


def lesser_worst(data):
    data["runs"][0]["worst"] = {"event": "fall_after_d_fell", "excursion_v": 0.053}


def unsized_excursion(data):
    data["runs"][0]["events"]["rise_d0"]["excursion_v"] = 0.018


def missing_event(data):
    del data["runs"][2]["events"]["rise_d1"]


def no_target(data):
    del data["target"]


@pytest.mark.parametrize("edit, message", [
    (garble_number, "not a finite number"),
    (drop_run, "no run for"),
    (lesser_worst, "not the greatest"),
    (unsized_excursion, "not the size"),
    (missing_event, "holds events"),
    (no_target, "lacks or garbles"),
])
def test_a_garbled_record_fails(tmp_path, edit, message):
    data = json.loads(RECORD.read_text())
    edit(data)
    path = tmp_path / "kickback.json"
    path.write_text(json.dumps(data))
    with pytest.raises(kickback.KickbackError, match=message):
        kickback.load(path)


def test_a_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(kickback.KickbackError, match="no "):
        kickback.load(tmp_path / "kickback.json")
    (tmp_path / "kickback.json").write_text(RECORD.read_text()[:-200])
    with pytest.raises(kickback.KickbackError, match="not JSON"):
        kickback.load(tmp_path / "kickback.json")


def test_a_record_of_other_corners_fails_the_section():
    with pytest.raises(kickback.KickbackError, match="the characterisation at"):
        report.kickback_section(kickback.load(RECORD), CORNERS[:1])


def test_a_garbled_record_fails_the_report(tmp_path, monkeypatch, capsys):
    char = tmp_path / "char"
    char.mkdir()
    (char / "run.json").write_text(json.dumps({"ngspice": "ngspice-45", "corners": CORNERS}))
    data = copy.deepcopy(json.loads(RECORD.read_text()))
    garble_number(data)
    (tmp_path / "kickback.json").write_text(json.dumps(data))
    out = tmp_path / "kit_compare.md"
    monkeypatch.setattr(sys, "argv", ["report", "--char", str(char), "--crosscheck", str(tmp_path / "rows.json"),
                                      "--kickback", str(tmp_path / "kickback.json"), "--out", str(out)])
    assert report.main() == 1
    assert "D kickback" in capsys.readouterr().err
    assert not out.exists()


# TARGET

def test_the_committed_report_holds_the_d_bump_with_stave_inv_1_within_a_tenth_of_vdd():
    text = (Path(__file__).resolve().parent.parent / "reports/kit_compare.md").read_text()
    section = text.split("## D kickback", 1)[1].split("\n## ", 1)[0]
    worst = [line for line in section.splitlines() if line.startswith("| stave_inv_1 | Worst, share of VDD")]
    assert len(worst) == 2
    for line in worst:
        share = float(line.split("|")[3].split(",")[0])
        assert share <= 0.1, line
