import pytest

from basefetnet import box, cache, libparse, ngspice
from basefetnet.kit import Kit, KitError, parse_unit
from conftest import kit_copy

LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


# KIT
def test_unknown_kit_names_the_folder():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_header_of_the_tt_corner():
    header = Kit().header("tt")
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert header.time_unit == 1e-9
    assert header.capacitance_unit == 1e-12
    assert (header.slew_lower_rise, header.slew_upper_fall) == (0.2, 0.8)
    assert header.voltage_maps["VPWR"] == 1.8 and header.voltage_maps["VGND"] == 0.0


def test_unknown_corner():
    with pytest.raises(KitError, match="unknown corner"):
        Kit().header("xx")


def test_missing_liberty_names_the_file(tmp_path):
    root = kit_copy(tmp_path, [])
    (root / "sky130A").mkdir(exist_ok=True)
    with pytest.raises(KitError, match="tt_025C_1v80.lib"):
        Kit(root=root).header("tt")


def test_garbled_header_names_file_and_line(tmp_path):
    root = kit_copy(tmp_path, [LIBERTY])
    path = root / "sky130A" / LIBERTY
    text = path.read_text().replace('time_unit : "1ns";', 'time_unit : "1ns"\n  ( ;', 1)
    path.write_text(text)
    with pytest.raises(KitError, match=r"tt_025C_1v80.lib:\d+"):
        Kit(root=root).header("tt")


def test_header_missing_a_threshold(tmp_path):
    root = kit_copy(tmp_path, [LIBERTY])
    path = root / "sky130A" / LIBERTY
    path.write_text(path.read_text().replace("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_xxxx", 1))
    with pytest.raises(KitError, match="slew_upper_threshold_pct_rise"):
        Kit(root=root).header("tt")


def test_length_bins_and_width_bins():
    kit = Kit()
    assert kit.length_bins("sky130_fd_pr__nfet_01v8") == [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
    assert kit.width_bins("sky130_fd_pr__nfet_01v8")[:2] == [0.42, 0.55]


def test_fet_model_lines_keep_only_fet_files():
    lines = Kit().fet_model_lines("tt")
    includes = [line for line in lines if line.startswith(".include")]
    assert any("models_fet.spice" in line for line in includes)
    assert any("parameters_fet_tt.spice" in line for line in includes)
    assert not any("models_bjt" in line or "corners/tt.spice" in line for line in includes)


def test_missing_model_file_is_named(tmp_path):
    root = kit_copy(tmp_path, ["libs.tech/combined/sky130.lib.spice"])
    with pytest.raises(KitError, match="parameters_fet_tt.spice"):
        Kit(root=root).fet_model_lines("tt")


def test_cell_area_and_ports():
    kit = Kit()
    assert kit.cell_area("sky130_fd_sc_hd__clkinv_8") == pytest.approx(5.98 * 2.72)
    assert kit.cell_ports("sky130_fd_sc_hd__clkinv_8") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(KitError, match="no MACRO"):
        kit.cell_area("sky130_fd_sc_hd__nocell_1")


def test_units():
    assert parse_unit("1ns", "x") == 1e-9
    assert parse_unit("10ps", "x") == pytest.approx(1e-11)
    with pytest.raises(KitError):
        parse_unit("1 parsec", "x")


# LIBERTY READER
def test_liberty_table_and_garbled_group():
    top = libparse.parse('library (x) { cell ("c") { t (tmpl) { index_1 ("1, 2"); index_2 ("3"); values ("4", "5"); } } }')
    index_1, index_2, rows = libparse.table(top.groups[0].groups[0].groups[0])
    assert index_1 == [1.0, 2.0] and index_2 == [3.0] and rows == [[4.0], [5.0]]
    with pytest.raises(libparse.LibertyError, match="not closed"):
        libparse.parse("library (x) { cell (c) { area : 1 ; }")


# NGSPICE
def test_ngspice_failure_carries_its_message(tmp_path):
    deck = "* broken\nx1 a b nosuchsubckt\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="deck.sp"):
        ngspice.run(deck, tmp_path)


def test_ngspice_missing_executable(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", "ngspice-not-installed")
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        ngspice.run("* t\n.end\n", tmp_path)


# CACHE
def test_cache_round_trip_and_no_partial(cache_folder):
    digest = cache.key("* deck\n.end\n")
    assert cache.load("sweep", digest) is None
    cache.store("sweep", digest, {"a": [1.0, 2.0]})
    assert list(cache.load("sweep", digest)["a"]) == [1.0, 2.0]
    assert not list(cache_folder.rglob("*.partial.npz"))


# BOX
def test_box_edges_just_inside_and_just_past():
    top = 1.8 + 0.5
    assert box.inside(top, 0.0, 0.0, 0.0, 1, 1.8)
    assert not box.inside(top + 1e-3, 0.0, 0.0, 0.0, 1, 1.8)
    assert box.inside(0.0, -top, 0.0, -top, 1, 1.8)
    assert not box.inside(0.0, -top - 1e-3, 0.0, 0.0, 1, 1.8)
    assert not box.inside(0.0, 0.0, 0.0, 0.5 + 1e-3, 1, 1.8)


def test_box_swaps_drain_and_source_and_negates_pfets():
    # nfet with the source above the drain: oriented Vds is positive
    vgs, vds, vbs = box.oriented(0.2, 1.8, 1.0, 0.0, 1)
    assert (vgs, vds, vbs) == pytest.approx((1.6, 0.8, -0.2))
    # pfet with its source at Vdd and gate at 0 is fully on
    vgs, vds, vbs = box.oriented(0.0, 0.0, 1.8, 1.8, -1)
    assert (vgs, vds, vbs) == pytest.approx((1.8, 1.8, 0.0))


def test_cell_ports_follow_continuation_lines():
    ports = Kit().cell_ports("sky130_fd_sc_hd__sdfbbn_1")
    assert ports[-2:] == ["Q", "Q_N"]
