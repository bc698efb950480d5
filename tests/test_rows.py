import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rows", ROOT / "tools" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def line(about, status):
    return f"| {about} | at most 25 | 13.5 | ps | tt | 13.5 | 13.5 | {status} |\n"


def test_missed_row_is_listed_and_the_build_goes_on():
    table = HEAD + line("rise", "met on the schematic") + line("fall", "missed on the schematic")
    missed, stopping = rows.verdict(rows.statuses(table))
    assert missed == [("fall", "missed on the schematic")]
    assert stopping == []


def test_row_not_measured_stops_the_build_in_either_order():
    for table in (HEAD + line("rise", "not measured") + line("fall", "met on the schematic"),
                  HEAD + line("fall", "met on the schematic") + line("rise", "not measured")):
        missed, stopping = rows.verdict(rows.statuses(table))
        assert stopping == [("rise", "not measured")]
        assert missed == []


def test_unknown_status_stops_the_build():
    _, stopping = rows.verdict(rows.statuses(HEAD + line("rise", "waived")))
    assert stopping == [("rise", "waived")]


def test_garbled_or_empty_table_fails():
    with pytest.raises(ValueError):
        rows.statuses("")
    with pytest.raises(ValueError):
        rows.statuses(HEAD)
    with pytest.raises(ValueError):
        rows.statuses(HEAD + "| rise | at most 25 | met |\n")
    with pytest.raises(ValueError):
        rows.statuses("| Row | Limit |\n|---|---|\n| rise | 25 |\n")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows.main(["rows.py", str(tmp_path)])
