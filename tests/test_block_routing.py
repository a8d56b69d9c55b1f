from pathlib import Path

import pytest

from stave.block import BlockError
from stave.block.routing import count_drc_report, cross_check, one_pass_script, read_def_routing, read_route_log

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block/routing"
STAVE_LOG = CASES / "stave_5_2_route.log"
KIT_LOG = CASES / "kit_5_2_route.log"
DEF = CASES / "trimmed.def"

# Our sums over the full 6_final.def of the two flow runs
REAL_DEF = {
    "stave": {"wirelength_um": 1093.895, "layer_wirelength_um": {"Metal2": 692.795, "Metal3": 401.1}, "vias": 298},
    "kit": {"wirelength_um": 1152.67,
            "layer_wirelength_um": {"Metal2": 696.505, "Metal3": 434.085, "Metal4": 22.08}, "vias": 338},
}


def edited(tmp_path, source, old, new, count=1):
    text = Path(source).read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {source}"
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def ordinal(index):
    if index % 100 in (11, 12, 13):
        return f"{index}th"
    return f"{index}{ {1: 'st', 2: 'nd', 3: 'rd'}.get(index % 10, 'th') }"


def log_with_counts(tmp_path, counts):
    """The stave log with its passes replaced by one pass per count."""
    text = STAVE_LOG.read_text()
    head, rest = text.split("[INFO DRT-0195] Start 0th", 1)
    first_pass, rest = rest.split("[INFO DRT-0195] Start 1st", 1)
    _, tail = rest.split("[INFO DRT-0198]", 1)
    passes = []
    for index, count in enumerate(counts):
        block = "[INFO DRT-0195] Start 0th" + first_pass
        block = block.replace("Start 0th", f"Start {ordinal(index)}")
        block = block.replace("Number of violations = 13.", f"Number of violations = {count}.")
        passes.append(block)
    path = tmp_path / "counts.log"
    path.write_text(head + "".join(passes) + "[INFO DRT-0198]" + tail)
    return path


def def_figures():
    return read_def_routing(DEF)


def fitting_log():
    return {"wirelength_um": 173, "vias": 16,
            "layer_wirelength_um": {"Metal1": 0, "Metal2": 74, "Metal3": 77, "Metal4": 22, "Metal5": 0}}


# route log

def test_stave_log():
    log = read_route_log(STAVE_LOG)
    assert log["violations"] == [13, 0]
    assert log["first_pass_violations"] == 13
    assert log["passes_to_zero"] == 2
    assert log["wirelength_um"] == 1093
    assert log["vias"] == 298
    assert log["layer_wirelength_um"]["Metal2"] == 692
    assert log["layer_wirelength_um"]["Metal3"] == 401
    assert log["pin_access"]["scanned instances"] == 71
    assert log["pin_access"]["unique instances"] == 68
    assert log["pin_access"]["stdCellValidViaAp"] == 959
    assert log["pin_access"]["stdCellPinCnt"] == 192
    assert len(log["pin_access"]) == 12


def test_kit_log_takes_the_count_not_the_progress_line():
    log = read_route_log(KIT_LOG)
    assert log["violations"] == [22, 0]
    assert log["first_pass_violations"] == 22
    assert log["vias"] == 338
    assert log["layer_wirelength_um"]["Metal4"] == 22
    assert log["pin_access"]["stdCellPinCnt"] == 216


@pytest.mark.parametrize("counts, passes", [([5, 3, 0], 3), ([3, 5, 0], 3), ([7, 2, 1, 0], 4), ([0], 1)])
def test_first_pass_and_passes_to_zero(tmp_path, counts, passes):
    log = read_route_log(log_with_counts(tmp_path, counts))
    assert log["violations"] == counts
    assert log["first_pass_violations"] == counts[0]
    assert log["passes_to_zero"] == passes


@pytest.mark.parametrize("counts", [[13, 1], [1], [13, 0, 2]])
def test_route_that_ends_above_zero_fails(tmp_path, counts):
    with pytest.raises(BlockError, match="did not converge"):
        read_route_log(log_with_counts(tmp_path, counts))


def test_missing_log_fails(tmp_path):
    with pytest.raises(BlockError, match="no detailed-routing log"):
        read_route_log(tmp_path / "5_2_route.log")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("")
    with pytest.raises(BlockError, match="pin-access"):
        read_route_log(path)


def test_a_guides_tiles_pass_counts_as_a_pass(tmp_path):
    path = edited(tmp_path, STAVE_LOG, "Start 1st optimization iteration.", "Start 1st guides tiles iteration.")
    assert read_route_log(path)["violations"] == [13, 0]


@pytest.mark.parametrize("kind", ["guides iteration", "tiles iteration", "optimisation iteration"])
def test_an_unknown_kind_of_pass_fails(tmp_path, kind):
    path = edited(tmp_path, STAVE_LOG, "Start 1st optimization iteration.", f"Start 1st {kind}.")
    with pytest.raises(BlockError, match="pass start does not parse"):
        read_route_log(path)


@pytest.mark.parametrize("garbled", ["1x3", "", "-13", "13.5"])
def test_garbled_count_fails(tmp_path, garbled):
    path = edited(tmp_path, STAVE_LOG, "Number of violations = 13.", f"Number of violations = {garbled}.")
    with pytest.raises(BlockError, match="violation count does not parse"):
        read_route_log(path)


@pytest.mark.parametrize("count", ["13", "0"])
def test_pass_without_count_fails(tmp_path, count):
    path = edited(tmp_path, STAVE_LOG, f"[INFO DRT-0199]   Number of violations = {count}.\n", "")
    with pytest.raises(BlockError, match="has no violation count"):
        read_route_log(path)


def test_count_outside_a_pass_fails(tmp_path):
    path = edited(tmp_path, STAVE_LOG, "[INFO DRT-0194] Start detail routing.\n",
                  "[INFO DRT-0199]   Number of violations = 4.\n")
    with pytest.raises(BlockError, match="outside a pass"):
        read_route_log(path)


def test_pass_out_of_order_fails(tmp_path):
    path = edited(tmp_path, STAVE_LOG, "Start 1st optimization", "Start 2nd optimization")
    with pytest.raises(BlockError, match="pass 2 where pass 1 was due"):
        read_route_log(path)


def test_two_complete_sections_fail(tmp_path):
    text = STAVE_LOG.read_text()
    section = text[text.index("[INFO DRT-0198]"):text.index("[INFO DRT-0180]")]
    path = edited(tmp_path, STAVE_LOG, "[INFO DRT-0180]", section + "[INFO DRT-0180]")
    with pytest.raises(BlockError, match="second complete detail routing"):
        read_route_log(path)


def test_second_routing_run_fails(tmp_path):
    text = STAVE_LOG.read_text()
    run = text[text.index("[INFO DRT-0195] Start 1st"):text.index("[INFO DRT-0198]")]
    path = edited(tmp_path, STAVE_LOG, "[INFO DRT-0180]", run + "[INFO DRT-0180]")
    with pytest.raises(BlockError, match="pass after the complete"):
        read_route_log(path)


def test_missing_complete_section_fails(tmp_path):
    path = edited(tmp_path, STAVE_LOG, "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(BlockError, match="no complete detail routing"):
        read_route_log(path)


@pytest.mark.parametrize("old, new, message", [
    ("Total wire length = 1093 um.\n", "", "no total wire length"),
    ("Total number of vias = 298.\n", "", "no total number of vias"),
    ("Total wire length on LAYER Metal1 = 0 um.\nTotal wire length on LAYER Metal2 = 692 um.\n"
     "Total wire length on LAYER Metal3 = 401 um.\nTotal wire length on LAYER Metal4 = 0 um.\n"
     "Total wire length on LAYER Metal5 = 0 um.\nTotal wire length on LAYER TopMetal1 = 0 um.\n"
     "Total wire length on LAYER TopMetal2 = 0 um.\n", "", "no wire length per layer"),
    ("Total number of vias = 298.", "Total number of vias = 2x8.", "total does not parse"),
    ("LAYER Metal3 = 401 um.", "LAYER Metal3 = 401.5 um.", "total does not parse"),
    ("Total wire length = 1093 um.", "Total wire length = 1093 um.\nTotal wire length = 1093 um.",
     "a second 'total wire length'"),
])
def test_complete_section_totals(tmp_path, old, new, message):
    head, complete = STAVE_LOG.read_text().split("[INFO DRT-0198]")
    assert complete.count(old) == 1
    path = tmp_path / "totals.log"
    path.write_text(head + "[INFO DRT-0198]" + complete.replace(old, new))
    with pytest.raises(BlockError, match=message):
        read_route_log(path)


@pytest.mark.parametrize("old, message", [
    ("[INFO DRT-0165] Start pin access.\n", "pin access completes without a start"),
    ("[INFO DRT-0166] Complete pin access.\n", "does not complete"),
])
def test_broken_pin_access_section_fails(tmp_path, old, message):
    with pytest.raises(BlockError, match=message):
        read_route_log(edited(tmp_path, STAVE_LOG, old, ""))


def test_missing_pin_access_fails(tmp_path):
    text = STAVE_LOG.read_text()
    section = text[text.index("[INFO DRT-0165]"):text.index("[INFO DRT-0267]")]
    with pytest.raises(BlockError, match="no pin-access section"):
        read_route_log(edited(tmp_path, STAVE_LOG, section, ""))


def test_pin_access_without_counters_fails(tmp_path):
    text = STAVE_LOG.read_text()
    counters = text[text.index("#scanned"):text.index("[INFO DRT-0166]")]
    path = edited(tmp_path, STAVE_LOG, counters, "")
    with pytest.raises(BlockError, match="no pin-access counter"):
        read_route_log(path)


def test_garbled_pin_counter_fails(tmp_path):
    path = edited(tmp_path, STAVE_LOG, "#stdCellPinCnt         = 192", "#stdCellPinCnt         = many")
    with pytest.raises(BlockError, match="stdCellPinCnt is not a count"):
        read_route_log(path)


# DEF

def test_def_sum():
    figures = def_figures()
    assert figures["units"] == 1000
    assert figures["wirelength_um"] == pytest.approx(173.345, abs=1e-9)
    assert figures["layer_wirelength_um"] == pytest.approx({"Metal2": 74.135, "Metal3": 77.13, "Metal4": 22.08},
                                                            abs=1e-9)
    assert figures["vias"] == 16
    assert figures["patches"] == 3
    assert figures["nets"] == 5


def test_def_units_scale_the_sum(tmp_path):
    path = edited(tmp_path, DEF, "UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 2000 ;")
    assert read_def_routing(path)["wirelength_um"] == pytest.approx(173.345 / 2, abs=1e-9)


def test_def_path_with_several_points(tmp_path):
    path = edited(tmp_path, DEF, "NEW Metal3 ( 840 45600 ) ( * 46080 )\n      NEW Metal3 ( 840 46080 ) ( 30240 * )",
                  "NEW Metal3 ( 840 45600 ) ( * 46080 ) ( 30240 * )")
    figures = read_def_routing(path)
    assert figures["wirelength_um"] == pytest.approx(173.345, abs=1e-9)
    assert figures["layer_wirelength_um"]["Metal3"] == pytest.approx(77.13, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("NEW Metal2 ( 49140 60000 ) ( * 64800 )", "NEW Metal2 ( 49140 60000 ) VIRTUAL ( * 64800 )"),
    ("NEW Metal2 ( 49140 60000 ) ( * 64800 )", "NEW Metal2 MASK 1 ( 49140 60000 ) ( * 64800 )"),
    ("NEW Metal2 ( 49140 60000 ) ( * 64800 )", "NEW Metal2 STYLE 1 ( 49140 60000 ) ( * 64800 )"),
    ("NEW Metal3 ( 49140 60000 ) Via3_XY", "NEW Metal3 ( 49140 60000 ) Via3_XY FS"),
    ("NEW Metal3 ( 49140 60000 ) Via3_XY", "NEW Metal3 ( 49140 60000 ) 17"),
])
def test_def_unknown_token_fails(tmp_path, old, new):
    with pytest.raises(BlockError, match="unrecognised token"):
        read_def_routing(edited(tmp_path, DEF, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("( 49140 60000 ) ( * 64800 )", "( 49140 60000 ) ( * 648OO )", "coordinate '648OO'"),
    ("( 420 45600 0 ) ( 840 * )", "( 420 45600 x ) ( 840 * )", "extension 'x'"),
    ("( 420 45600 0 ) ( 840 * )", "( 420 ) ( 840 * )", "point does not parse"),
    ("+ ROUTED Metal3 ( 420 45600 0 ) ( 840 * )", "+ ROUTED Metal3 ( * 45600 ) ( 840 * )", "'\\*' in the first"),
    ("RECT ( -100 -570 100 0 )", "RECT ( -100 -570 100 )", "RECT does not parse"),
    ("+ ROUTED Metal3 ( 420 43680 0 )", "+ FIXED Metal3 ( 420 43680 0 )", r"unhandled net attribute \+ FIXED"),
    ("NEW Metal1 ( 30240 46560 ) Via1_YY ;", "NEW Metal1 ( 30240 46560 ) Via1_YY ( * 47000 ) ;", "point after a via"),
    ("NETS 5 ;", "NETS 6 ;", "declares 6 nets"),
])
def test_def_garbled_path_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        read_def_routing(edited(tmp_path, DEF, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("UNITS DISTANCE MICRONS 1000 ;\n", "", "no UNITS"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS ;", "UNITS DISTANCE MICRONS does not parse"),
    ("NETS 5 ;\n", "", "no NETS section"),
    ("END NETS\n", "", "no END NETS"),
    ("( * 36960 ) ;\n", "( * 36960 )\n", "no ';' closes the net"),
])
def test_def_missing_section_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        read_def_routing(edited(tmp_path, DEF, old, new))


def test_missing_def_fails(tmp_path):
    with pytest.raises(BlockError, match="no DEF"):
        read_def_routing(tmp_path / "6_final.def")


# cross-check

def test_cross_check_of_the_case():
    cross_check(fitting_log(), def_figures())


@pytest.mark.parametrize("run, log", [("stave", STAVE_LOG), ("kit", KIT_LOG)])
def test_cross_check_of_the_real_runs(run, log):
    cross_check(read_route_log(log), REAL_DEF[run])


@pytest.mark.parametrize("summed, fits", [(172.999, False), (173.0, True), (173.999, True), (174.0, False)])
def test_cross_check_total_at_its_limits(summed, fits):
    figures = def_figures()
    figures["wirelength_um"] = summed
    if fits:
        cross_check(fitting_log(), figures)
    else:
        with pytest.raises(BlockError, match="total wire length"):
            cross_check(fitting_log(), figures)


@pytest.mark.parametrize("summed, fits", [(21.999, False), (22.0, True), (22.999, True), (23.0, False)])
def test_cross_check_layer_at_its_limits(summed, fits):
    figures = def_figures()
    figures["layer_wirelength_um"]["Metal4"] = summed
    if fits:
        cross_check(fitting_log(), figures)
    else:
        with pytest.raises(BlockError, match="Metal4 wire length"):
            cross_check(fitting_log(), figures)


@pytest.mark.parametrize("vias", [15, 17])
def test_cross_check_vias_must_match(vias):
    figures = def_figures()
    figures["vias"] = vias
    with pytest.raises(BlockError, match=f"vias: log 16, DEF {vias}"):
        cross_check(fitting_log(), figures)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_cross_check_catches_a_factor_of_two(tmp_path, factor):
    units = int(1000 / factor)
    figures = read_def_routing(edited(tmp_path, DEF, "MICRONS 1000 ;", f"MICRONS {units} ;"))
    with pytest.raises(BlockError, match="total wire length"):
        cross_check(fitting_log(), figures)


def test_cross_check_catches_a_missed_layer():
    figures = def_figures()
    figures["wirelength_um"] -= figures["layer_wirelength_um"].pop("Metal4")
    with pytest.raises(BlockError, match="Metal4 wire length: log 22 um, DEF 0.000 um"):
        cross_check(fitting_log(), figures)


def test_cross_check_catches_a_layer_missing_from_the_log():
    log = fitting_log()
    del log["layer_wirelength_um"]["Metal4"]
    log["wirelength_um"] = 173
    with pytest.raises(BlockError, match="Metal4: 22.080 um in the DEF, not in the log"):
        cross_check(log, def_figures())


def test_cross_check_without_figures_fails():
    log = fitting_log()
    del log["vias"]
    with pytest.raises(BlockError, match="the log figures lack vias"):
        cross_check(log, def_figures())


# DRC report

@pytest.mark.parametrize("name, count", [("stave_one_pass_drc.rpt", 13), ("kit_one_pass_drc.rpt", 22)])
def test_drc_report(name, count):
    assert count_drc_report(CASES / name) == count


def test_empty_drc_report_of_a_clean_route(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert count_drc_report(path) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(BlockError, match="no DRC report"):
        count_drc_report(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("old, new", [
    ("violation type: Recheck", "violation: Recheck"),
    ("\tbbox = (44.0050, 43.5800) - (44.1950, 43.7700) on Layer Via1",
     "\tbbox = (44.0050, 43.5800) - (44.1950) on Layer Via1"),
    ("\tsrcs: net:u_maj1.B\n\tbbox = (44.0050", "\tbbox = (44.0050"),
])
def test_garbled_drc_report_fails(tmp_path, old, new):
    with pytest.raises(BlockError, match="expected the"):
        count_drc_report(edited(tmp_path, CASES / "kit_one_pass_drc.rpt", old, new))


def test_drc_report_cut_short_fails(tmp_path):
    text = (CASES / "stave_one_pass_drc.rpt").read_text()
    path = tmp_path / "cut.rpt"
    path.write_text(text[:text.rindex("\tbbox")])
    with pytest.raises(BlockError, match="cut short"):
        count_drc_report(path)


def test_drc_report_with_a_blank_line_fails(tmp_path):
    path = tmp_path / "blank.rpt"
    path.write_text((CASES / "stave_one_pass_drc.rpt").read_text() + "\n")
    with pytest.raises(BlockError, match="expected the violation type line"):
        count_drc_report(path)


# one-pass script

def test_one_pass_script():
    script = one_pass_script("run/5_1_grt.odb", "run/one_pass_drc.rpt", 7)
    assert script.splitlines() == [
        "read_db run/5_1_grt.odb",
        "set_routing_layers -signal Metal2-Metal5",
        "detailed_route -droute_end_iter 0 -or_seed 7 -output_drc run/one_pass_drc.rpt -verbose 1",
    ]


@pytest.mark.parametrize("odb, seed", [("my run/5_1_grt.odb", 7), ("run/5_1_grt.odb", -1),
                                       ("run/5_1_grt.odb", "7"), ("run/$odb", 7)])
def test_one_pass_script_refuses_bad_input(odb, seed):
    with pytest.raises(BlockError):
        one_pass_script(odb, "run/one_pass_drc.rpt", seed)
