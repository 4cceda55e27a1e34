"""The sign-off configuration lists the same cells as tcl/cells.tcl."""

import tomllib

from kit import ROOT, listed_cells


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
