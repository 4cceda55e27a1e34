"""Sizing script tests, in tclsh and in Magic."""

import re
import subprocess

from kit import ROOT, run_magic


TESTS = 66


def test_sizing_cases():
    print("running tests/sizing_test.tcl in tclsh")
    done = subprocess.run(["tclsh", str(ROOT / "tests" / "sizing_test.tcl")],
                          capture_output=True, text=True, cwd=ROOT)
    output = done.stdout + done.stderr
    failed = [line for line in output.splitlines() if line.startswith("==== ")]
    totals = re.search(r"Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", output)
    assert totals, "no tcltest summary:\n" + output[-3000:]
    total, passed, skipped, failures = map(int, totals.groups())
    print(f"tcltest: {passed} of {total} passed")
    assert failures == 0 and done.returncode == 0, "\n".join(failed)
    assert skipped == 0
    assert total == TESTS, f"expected {TESTS} cases, tclsh ran {total}"


def test_sizing_loads_in_magic(tmp_path):
    print("loading emprow::sizing in Magic")
    script = tmp_path / "sizing.tcl"
    script.write_text("package require emprow::sizing\n"
                      "puts \"effort [format %.4f [emprow::sizing::stage_effort 2420.32 6]]\"\n"
                      "quit -noprompt\n")
    output = run_magic(script, tmp_path)
    assert "effort 3.6642" in output, output[-2000:]
