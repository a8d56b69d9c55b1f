from pathlib import Path

import pytest

from stave.block import BlockError
from stave.block.netlist import audit, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block/netlist"
SOURCE = CASES / "source.v"
KIT_SOURCE = [SOURCE, CASES / "map.v"]
REAL = CASES / "real"
BLOCK = ROOT / "block/central"

CLEAN_COUNTS = {
    "source": {"sg13g2_dfrbpq_1": 3, "stave_inv_1": 1, "stave_maj3_1": 1},
    "clock_buffer": {"sg13g2_buf_2": 1, "sg13g2_buf_4": 1, "sg13g2_buf_8": 1},
    "tie": {"sg13g2_tiehi": 3, "sg13g2_tielo": 1},
    "fill": {"sg13g2_fill_1": 1, "sg13g2_fill_2": 2},
    "decap": {"sg13g2_decap_4": 1},
}

ROOT_BUFFER = " sg13g2_buf_8 clkbuf_0_clk (.A(clk),\n    .X(clknet_0_clk));\n"
FIRST_LEAF = " sg13g2_buf_2 clkbuf_1_0__f_clk"


def edited(tmp_path, case, *edits):
    text = (CASES / case).read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{case} holds {old!r} {text.count(old)} times"
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


def faulty(tmp_path, name, *edits):
    path = edited(tmp_path, "clean.v", *edits)
    return path.rename(tmp_path / name)


DATA_BUFFER = ((" wire net3;\n", " wire net3;\n wire net4;\n"),
               (" stave_maj3_1 u_maj (.Y(m),\n    .A(na),", " sg13g2_buf_2 rebuffer1 (.A(na),\n    .X(net4));\n"
                                                          " stave_maj3_1 u_maj (.Y(m),\n    .A(net4),"))
KIT_LOGIC = ((" wire net3;\n", " wire net3;\n wire net4;\n"),
             (" stave_maj3_1 u_maj (.Y(m),\n    .A(na),", " sg13g2_nand2_1 place5 (.A(na),\n    .B(na),\n    .Y(net4));\n"
                                                        " stave_maj3_1 u_maj (.Y(m),\n    .A(net4),"))


def added(tmp_path, lines):
    return edited(tmp_path, "clean.v", (" sg13g2_fill_1 FILLER_0_0 ();\n", lines + " sg13g2_fill_1 FILLER_0_0 ();\n"))


# CLEAN NETLISTS

def test_clean_netlist_passes_with_its_counts():
    assert audit(CASES / "clean.v", SOURCE) == CLEAN_COUNTS


def test_clock_tree_passes_with_its_root_listed_first_or_last(tmp_path):
    text = (CASES / "clean.v").read_text()
    assert text.index(ROOT_BUFFER) > text.index(FIRST_LEAF)
    first = edited(tmp_path, "clean.v", (ROOT_BUFFER, ""), (FIRST_LEAF, ROOT_BUFFER + FIRST_LEAF))
    assert audit(first, SOURCE) == CLEAN_COUNTS


def test_kit_netlist_passes_against_the_source_flattened_through_the_map():
    assert audit(CASES / "kit_clean.v", KIT_SOURCE) == {
        "source": {"sg13g2_dfrbpq_1": 3, "sg13g2_inv_1": 1, "sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1},
        "clock_buffer": {"sg13g2_buf_2": 3},
        "tie": {"sg13g2_tiehi": 3, "sg13g2_tielo": 1},
        "fill": {},
        "decap": {},
    }


def test_an_added_tie_cell_passes(tmp_path):
    path = added(tmp_path, " sg13g2_tielo spare_lo (.L_LO(spare));\n")
    assert audit(path, SOURCE)["tie"] == {"sg13g2_tiehi": 3, "sg13g2_tielo": 2}


# The kit's registers take a tie cell on RESET_B; stave_dff_1 has no reset.
@pytest.mark.parametrize("variant, sources, source_counts, ties", [
    ("stave", ["stave_central.v"], {"stave_aoi21_1": 4, "stave_dff_1": 14, "stave_inv_1": 10, "stave_inv_2": 2,
                                    "stave_maj3_1": 4, "stave_nand2_1": 18, "stave_nand2_2": 2}, {}),
    ("kit", ["stave_central.v", "kit_map.v"], {"sg13g2_a21oi_1": 4, "sg13g2_dfrbpq_1": 14, "sg13g2_inv_1": 10,
                                               "sg13g2_inv_2": 2, "sg13g2_nand2_1": 26, "sg13g2_nand2_2": 2,
                                               "sg13g2_o21ai_1": 4}, {"sg13g2_tiehi": 14}),
])
def test_real_final_netlists_pass(variant, sources, source_counts, ties):
    counts = audit(REAL / f"{variant}_6_final.v", [BLOCK / name for name in sources])
    assert counts == {"source": source_counts, "clock_buffer": {"sg13g2_buf_2": 3}, "tie": ties,
                      "fill": {}, "decap": {}}


def test_real_stave_netlist_fails_against_the_kit_source():
    with pytest.raises(BlockError) as raised:
        audit(REAL / "stave_6_final.v", [BLOCK / "stave_central.v", BLOCK / "kit_map.v"])
    message = str(raised.value)
    assert "source instance u_maj0.k_ab (sg13g2_nand2_1, kit_map.v:" in message
    assert "instance u_maj0 (stave_maj3_1, line" in message


# ADDITIONS

def test_a_buffer_on_a_data_net_fails(tmp_path):
    with pytest.raises(BlockError, match=r"data_buffer.v: instance rebuffer1 \(sg13g2_buf_2\) buffers net na,"):
        audit(faulty(tmp_path, "data_buffer.v", *DATA_BUFFER), SOURCE)


def test_a_clock_buffer_that_drives_a_d_pin_fails(tmp_path):
    with pytest.raises(BlockError, match=r"clock_to_d.v: clock buffer clkbuf_1_1__f_clk \(sg13g2_buf_4\) "
                                         r"drives pin D of r_y \(sg13g2_dfrbpq_1\)"):
        audit(faulty(tmp_path, "clock_to_d.v", ("    .D(m),", "    .D(clknet_1_1__leaf_clk),")), SOURCE)


def test_an_added_kit_logic_cell_fails(tmp_path):
    with pytest.raises(BlockError, match=r"kit_logic.v: instance place5 \(sg13g2_nand2_1, line \d+\) is not in "):
        audit(faulty(tmp_path, "kit_logic.v", *KIT_LOGIC), SOURCE)


@pytest.mark.parametrize("line, name", [
    (" stave_inv_1 u_na_clone (.Y(spare),\n    .A(na));\n", "u_na_clone"),
    (" sg13g2_antennanp ANTENNA_1 (.A(na));\n", "ANTENNA_1"),
    (" sg13g2_dlygate4sd3_1 hold1 (.A(na),\n    .X(spare));\n", "hold1"),
])
def test_any_other_added_cell_fails(tmp_path, line, name):
    with pytest.raises(BlockError, match=rf"instance {name} \(\w+, line \d+\) is not in the source"):
        audit(added(tmp_path, line), SOURCE)


def test_a_buffer_fed_by_a_data_buffer_fails_and_names_both(tmp_path):
    path = added(tmp_path, " sg13g2_buf_2 data1 (.A(na),\n    .X(spare));\n"
                           " sg13g2_buf_2 data2 (.A(spare),\n    .X(spare2));\n")
    with pytest.raises(BlockError) as raised:
        audit(path, SOURCE)
    assert "instance data1 (sg13g2_buf_2) buffers net na," in str(raised.value)
    assert "instance data2 (sg13g2_buf_2) buffers net spare," in str(raised.value)


def test_a_clock_buffer_that_drives_nothing_fails(tmp_path):
    path = added(tmp_path, " sg13g2_buf_2 clkbuf_spare (.A(clknet_0_clk),\n    .X(spare));\n")
    with pytest.raises(BlockError, match=r"clock buffer clkbuf_spare \(sg13g2_buf_2\) drives nothing"):
        audit(path, SOURCE)


def test_a_clock_buffer_that_reaches_a_port_through_an_assign_fails(tmp_path):
    path = edited(tmp_path, "clean.v", (" assign z = \\ra[1] ;", " assign z = clknet_1_1__leaf_clk;"))
    with pytest.raises(BlockError, match=r"clock buffer clkbuf_1_1__f_clk \(sg13g2_buf_4\) drives port z"):
        audit(path, SOURCE)


def test_a_clock_buffer_without_its_output_pin_fails(tmp_path):
    path = edited(tmp_path, "clean.v", ("(.A(clknet_0_clk),\n    .X(clknet_1_0__leaf_clk));",
                                        "(.A(clknet_0_clk));"))
    with pytest.raises(BlockError, match=r"instance clkbuf_1_0__f_clk \(sg13g2_buf_2\) has pins A\(clknet_0_clk\),"):
        audit(path, SOURCE)


def test_a_missing_clock_port_fails():
    with pytest.raises(BlockError, match=r"clean.v: clock port clk2 is not an input of tiny"):
        audit(CASES / "clean.v", SOURCE, clock_port="clk2")


# SOURCE INSTANCES

def test_a_missing_source_instance_fails(tmp_path):
    with pytest.raises(BlockError, match=r"missing.v: source instance u_na \(stave_inv_1, source.v:14\) is missing"):
        audit(faulty(tmp_path, "missing.v", (" stave_inv_1 u_na (.Y(na),\n    .A(\\ra[0] ));\n", "")), SOURCE)


def test_a_source_instance_with_another_cell_fails(tmp_path):
    with pytest.raises(BlockError, match=r"remastered.v: source instance u_na \(stave_inv_1, source.v:14\) "
                                         r"is a stave_inv_2 at line \d+"):
        audit(faulty(tmp_path, "remastered.v", (" stave_inv_1 u_na (.Y(na),", " stave_inv_2 u_na (.Y(na),")), SOURCE)


def test_a_missing_flattened_instance_fails(tmp_path):
    path = edited(tmp_path, "kit_clean.v", ("\\u_maj.k_y ", "k_y"))
    with pytest.raises(BlockError) as raised:
        audit(path, KIT_SOURCE)
    assert "source instance u_maj.k_y (sg13g2_nand2_1, map.v:14) is missing" in str(raised.value)
    assert "instance k_y (sg13g2_nand2_1, line" in str(raised.value)


def test_the_stave_netlist_fails_against_the_flattened_source():
    with pytest.raises(BlockError, match=r"source instance u_maj.k_abc \(sg13g2_o21ai_1, map.v:13\) is missing"):
        audit(CASES / "clean.v", KIT_SOURCE)


def test_a_source_without_the_final_top_module_fails():
    with pytest.raises(BlockError, match=r"stave_6_final.v: top module stave_central is in none of .*source.v"):
        audit(REAL / "stave_6_final.v", SOURCE)


def test_a_source_without_instances_fails(tmp_path):
    source = tmp_path / "empty.v"
    source.write_text("module tiny (clk, a, y, z);\n input clk;\n input [1:0] a;\n output y, z;\nendmodule\n")
    with pytest.raises(BlockError, match=r"empty.v: module tiny holds no instance"):
        audit(CASES / "clean.v", source)


def test_a_module_defined_in_two_source_files_fails():
    with pytest.raises(BlockError, match=r"map.v:\d+: module stave_inv_1 is also defined in .*map.v"):
        audit(CASES / "kit_clean.v", KIT_SOURCE + [CASES / "map.v"])


def test_a_final_netlist_with_two_modules_fails(tmp_path):
    path = tmp_path / "two.v"
    path.write_text((CASES / "clean.v").read_text() + (CASES / "map.v").read_text())
    with pytest.raises(BlockError, match=r"two.v: 3 modules .*must be flat"):
        audit(path, SOURCE)


# MISSING FILES

def test_a_missing_final_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match=r"absent.v: cannot read the netlist"):
        audit(tmp_path / "absent.v", SOURCE)


def test_a_missing_source_file_fails(tmp_path):
    with pytest.raises(BlockError, match=r"absent.v: cannot read the netlist"):
        audit(CASES / "kit_clean.v", [SOURCE, tmp_path / "absent.v"])


def test_no_source_file_fails():
    with pytest.raises(BlockError, match=r"clean.v: no source netlist"):
        audit(CASES / "clean.v", [])


def test_an_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing\n")
    with pytest.raises(BlockError, match=r"empty.v: no module in the netlist"):
        audit(path, SOURCE)


# READER

def test_a_garbled_statement_fails_naming_the_line_and_instance(tmp_path):
    with pytest.raises(BlockError, match=r"garbled.v:\d+: '\)' closing instance r_y_3 expected, found ';'"):
        audit(faulty(tmp_path, "garbled.v", (" sg13g2_tiehi r_y_3 (.L_HI(net2));", " sg13g2_tiehi r_y_3 (.L_HI(net2);")),
              SOURCE)


@pytest.mark.parametrize("old, new, said", [
    ("sg13g2_tiehi r_y_3 (.L_HI(net2));", "sg13g2_tiehi r_y_3 (net2);", "connects a pin by position"),
    (" wire m;", " reg m;", "statement in module tiny starts with 'reg'"),
    (" wire m;", " wire m@;", "cannot read '@;"),
    (" wire m;", " wire m; /* not closed", "cannot read '/\\* not closed'"),
    ("endmodule", "", "module tiny has no endmodule"),
    ("    .A(na),", "    .A(na[0]),", "na is not a bus, yet a bit of it is taken"),
    ("    .D(a[1]),", "    .D(a[2]),", r"a\[2:2\] is outside a's bounds"),
    ("sg13g2_tiehi r_y_3 ", "sg13g2_tiehi r_a0_1 ", "instance r_a0_1 of module tiny is named twice"),
    ("sg13g2_tiehi r_y_3 (", "sg13g2_tiehi #(.X(1)) r_y_3 (", "parameters of a sg13g2_tiehi instance"),
    (" input clk;", "", "port clk of module tiny has no direction"),
    (" wire m;", " wire m;\n input extra;", "input extra is not in the port list"),
    (" wire m;", " wire m;\n wire m;", "net m of module tiny is declared twice"),
    (" assign z = \\ra[1] ;", " assign z = a;", "assign of 2 bits to 1 bits"),
    ("    .D(m),", "    .D(m),\n    .D(m),", "connects pin D twice"),
    ("    .D(m),", "    .D(4'b1g),", "cannot read \"'b1g"),
])
def test_garbled_netlists_fail(tmp_path, old, new, said):
    with pytest.raises(BlockError, match=rf"clean.v:(\d+|end): .*{said}"):
        audit(edited(tmp_path, "clean.v", (old, new)), SOURCE)


def test_bits_of_buses_escaped_names_and_constants(tmp_path):
    path = tmp_path / "bits.v"
    path.write_text("module bits (a, y);\n input [1:0] a;\n output [0:2] y;\n wire \\n[0] ;\n"
                    " cell u1 (.A(a), .B(a[0]), .C(\\n[0] ), .D({a[0:1], 2'b1x}), .E(3'h5), .F(), .G(y));\n"
                    " assign \\n[0]  = a[1];\nendmodule\n")
    module = read([path])["bits"]
    assert module.instances["u1"].pins == {
        "A": ["a[1]", "a[0]"], "B": ["a[0]"], "C": ["n[0]"], "D": ["a[0]", "a[1]", "1'b1", "1'bx"],
        "E": ["1'b1", "1'b0", "1'b1"], "F": [], "G": ["y[0]", "y[1]", "y[2]"],
    }
    assert module.assigns == [(["n[0]"], ["a[1]"], 6)]
    assert module.port_bits() == {"a[0]", "a[1]", "y[0]", "y[1]", "y[2]"}
