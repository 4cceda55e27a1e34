"""Typed-out review decks equal what their generators write now."""

import subprocess

from kit import ROOT


def test_fo4_drive_deck_is_current(tmp_path):
    print("typing out spice/review/fo4_drive.sp again")
    subprocess.run(["tclsh", str(ROOT / "spice" / "review" / "fo4_drive.tcl"), str(tmp_path)],
                   check=True, capture_output=True, text=True)
    committed = (ROOT / "spice" / "review" / "fo4_drive.sp").read_text()
    assert (tmp_path / "fo4_drive.sp").read_text() == committed
