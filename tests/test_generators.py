"""Generator tests, run inside Magic."""

import re

from kit import ROOT, run_magic

TESTS = 114


def test_generator_cases(tmp_path):
    print("running the generator cases in Magic")
    output = run_magic(ROOT / "tests" / "generators_test.tcl", tmp_path)
    failed = [line for line in output.splitlines() if line.startswith("==== ")]
    totals = re.search(r"Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", output)
    assert totals, "no tcltest summary in Magic's output:\n" + output[-3000:]
    total, passed, skipped, failures = map(int, totals.groups())
    print(f"tcltest: {passed} of {total} passed")
    assert failures == 0, "\n".join(failed)
    assert skipped == 0
    assert total == TESTS, f"expected {TESTS} cases, Magic ran {total}"


def test_package_loads_as_documented(tmp_path):
    script = tmp_path / "draw.tcl"
    script.write_text("package require emprow\nputs \"drawn [emprow::inv -size 3.69]\"\nquit -noprompt\n")
    output = run_magic(script, tmp_path)
    assert "drawn emprow_inv_3p69" in output, output[-2000:]


def test_column_draws_as_documented(tmp_path):
    script = tmp_path / "draw.tcl"
    script.write_text("package require emprow\nputs \"drawn [emprow::rows -first 0 -count 8]\"\nquit -noprompt\n")
    output = run_magic(script, tmp_path)
    assert "drawn emprow_rows8" in output, output[-2000:]
