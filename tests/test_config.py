"""The sign-off configuration lists the same cells and blocks as tcl/cells.tcl."""

import subprocess
import tomllib

from kit import ROOT, listed_blocks, listed_cells


def config():
    with open(ROOT / "signoff" / "emprow.toml", "rb") as handle:
        return tomllib.load(handle)


def test_library_is_the_cell_list():
    assert sorted(config()["library"]["cells"]) == sorted(listed_cells())


def test_every_cell_has_its_logic_and_fo4_rows():
    rows = {row["name"]: row for row in config()["spec"]}
    for name in listed_cells():
        tag = name.removeprefix("emprow_")
        logic = rows[f"{tag}_logic"]
        assert logic["figure"] == f"cells.{tag}_logic_pct" and logic["min"] == 90, logic
        assert logic["cell"] == name, logic
        fo4 = rows[f"{tag}_fo4"]
        assert fo4["figure"] == f"cells.{tag}_fo4_ps", fo4


def test_every_logic_block_is_extracted_with_resistance():
    cells = {cell["name"]: cell for cell in config().get("cell", [])}
    for name in listed_blocks():
        print(f"block {name}")
        expected = "c" if name.startswith("emprow_filter_") else "rc"
        assert cells[name]["parasitics"] == expected, cells[name]


def test_filter_rows_gate_resistance_and_capacitance():
    rows = {row["name"]: row for row in config()["spec"]}
    for name in ("filter_resistance", "filter_capacitance"):
        row = rows[name]
        print(f"row {name}: {row.get('min')} to {row.get('max')}")
        assert "min" in row and "max" in row and not row.get("stretch"), row
        assert row["cell"] == "emprow_filter_half" and row["figure"].startswith("filter."), row
    assert rows["filter_leakage"]["stretch"] and rows["filter_leakage"]["corners"] == ["tt"]


def test_row_column_rows_gate_the_function_and_slew():
    rows = {row["name"]: row for row in config()["spec"]}
    for name, bound in [("rows_selected", ("min", 90)), ("rows_unselected", ("max", 10)),
                        ("rows_en_low", ("max", 10)), ("rows_high_low", ("max", 10)),
                        ("rows_wl0_rise", ("max", 250)), ("rows_wl0_fall", ("max", 250)),
                        ("rows_wl7_rise", ("max", 250)), ("rows_wl7_fall", ("max", 250))]:
        row = rows[name]
        assert row[bound[0]] == bound[1] and not row.get("stretch"), row
        assert row["cell"] == "emprow_rows8" and row["figure"].startswith("rows."), row
    benches = {bench["name"]: bench for bench in config()["bench"]}
    assert benches["rows"]["deck"] == "benches/rows.sp"


def test_decoder_rows_gate_its_pins_and_pitch_reads_it():
    rows = {row["name"]: row for row in config()["spec"]}
    row = rows["rowdec_pin"]
    assert (row["max"], row["cell"], row["figure"]) == (16, "emprow_rowdec6", "pins.pin_ff") and not row.get("stretch")
    benches = {bench["name"]: bench for bench in config()["bench"]}
    assert benches["pins"]["deck"] == "benches/pins.sp"
    assert "benches/pitch.py build/gds/emprow_rowdec6.gds emprow_rowdec6" in benches["pitch"]["command"]
    cells = {cell["name"]: cell for cell in config()["cell"]}
    assert cells["emprow_rowdec6"]["joined"] == ["vdd"]


def test_decoder_rows_gate_its_function_in_both_walks():
    rows = {row["name"]: row for row in config()["spec"]}
    benches = {bench["name"]: bench for bench in config()["bench"]}
    for part in ("lower", "upper"):
        assert benches[f"function_{part}"]["deck"] == f"benches/function_{part}.sp"
        for name, figure, bound in [("selected", "selected_pct", ("min", 90)),
                                    ("unselected", "unselected_pct", ("max", 10)),
                                    ("en_low", "en_low_pct", ("max", 10))]:
            row = rows[f"rowdec_{part}_{name}"]
            print(f"row rowdec_{part}_{name}: {bound[0]} {row.get(bound[0])}")
            assert row[bound[0]] == bound[1] and not row.get("stretch") and "corners" not in row, row
            assert (row["cell"], row["figure"]) == ("emprow_rowdec6", f"function_{part}.{figure}"), row


def test_front_end_rows_gate_the_function_and_pins():
    rows = {row["name"]: row for row in config()["spec"]}
    gating = [("predec_low_selected", "min", 90, "emprow_predec3_low"),
              ("predec_low_unselected", "max", 10, "emprow_predec3_low"),
              ("predec_high_selected", "min", 90, "emprow_predec3_high"),
              ("predec_high_unselected", "max", 10, "emprow_predec3_high"),
              ("predec_low_pin", "max", 16, "emprow_predec3_low"),
              ("predec_high_pin", "max", 16, "emprow_predec3_high"),
              ("enbuf_high", "min", 90, "emprow_enbuf"),
              ("enbuf_low", "max", 10, "emprow_enbuf")]
    for name, side, bound, cell in gating:
        row = rows[name]
        print(f"row {name}")
        assert row[side] == bound and not row.get("stretch"), row
        assert row["cell"] == cell and row["figure"].startswith("predec."), row
    for group in ("low", "high"):
        for edge in ("rise", "fall"):
            assert rows[f"predec_{group}_{edge}"].get("stretch") is True
    benches = {bench["name"]: bench for bench in config()["bench"]}
    assert benches["predec"]["deck"] == "benches/predec.sp"


def test_every_listed_block_cell_is_a_block():
    names = [cell["name"] for cell in config().get("cell", [])]
    assert sorted(names) == sorted(listed_blocks())



def test_ringed_blocks_are_listed_blocks():
    done = subprocess.run(["tclsh", str(ROOT / "tcl" / "list_cells.tcl"), "rings"],
                          capture_output=True, text=True, check=True)
    rings = done.stdout.split()
    print(f"ringed blocks {rings}")
    assert rings == ["emprow_rows8_ring", "emprow_predec3_low_ring", "emprow_predec3_high_ring", "emprow_enbuf_ring",
                     "emprow_rowdec6"]
    assert set(rings) <= set(listed_blocks())
