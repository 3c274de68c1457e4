"""Record of the runs kept outside CI: the crossings' summary"""

from case_files import text
from zanchop.outside import RUNS, met, record, rows

# signoff's verdicts on three rows: met, missed, not measured
MET, MISSED, NOT_MEASURED = text("outside/rows.txt").splitlines()


def results(lines_by_bench, code=0):
    return [(code, 1.0, lines_by_bench.get(bench, [])) for bench, _, _ in RUNS["crossings"]]


def test_rows_read_signoff_verdicts():
    assert rows(["pseudores ff_1v08_hot: rmin_gohm=1515.1", MET]) == [
        ("rfb", "met on the schematic",
         "1276.561 GOhm (at least 1000) at ss_1v32_hot; 4 values from 1276.6 to 1664.4")]
    assert rows([NOT_MEASURED])[0][:2] == ("startup", "not measured")


def test_unread_row_line_is_not_met():
    (name, status, _), = rows(["row without its verdict"])
    assert status == "unread" and not met(status)


def test_only_met_counts():
    assert met("met on the schematic") and met("met")
    assert not met("missed on the schematic") and not met("not measured") and not met("measured") and not met("")


def test_summary_passes_only_when_all_met_and_all_exit_zero():
    text = record("crossings", results({"pseudores": [MET]}), "2026-12-24")
    assert "## Summary" in text and "Every bench exited 0 and every row was met" in text
    text = record("crossings", results({"pseudores": [MET], "stability": [MISSED]}), "2026-12-24")
    assert "Not all passed: stability: row fc missed on the schematic." in text
    text = record("crossings", results({"startup": [NOT_MEASURED]}, code=1), "2026-12-24")
    assert "bias exited 1" in text and "startup: row startup not measured" in text
    assert "Every bench exited 0" not in text


def test_long_record_has_no_summary():
    text = record("long", [(1, 1801.0, ["row gain, not measured: time-out"])], "2026-12-23")
    assert "## Summary" not in text
