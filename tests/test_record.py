"""Notes written from a make target's run."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("record", Path(__file__).parent.parent / "benches" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def make_run(root, where, seed, log, post=""):
    folder = root / "spec" / "column" / where
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH={int(seed is not None)}\n.option seed={seed or 1} reltol=1e-4\n")
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(post)
    return folder


def test_figures_are_read_from_both_logs(tmp_path):
    folder = make_run(tmp_path, "tt_sample_1", 3, "trim: step 1\nspan_mv = 33.97\n  level  =  -1.5e-03\n",
                      "code = 12\nheld_mv = 46.1\n")
    assert record.figures_of(folder) == {"span_mv": 33.97, "level": -1.5e-3, "code": 12.0, "held_mv": 46.1}
    assert record.seed_of(folder) == 3


def test_garbled_value_is_not_a_figure(tmp_path):
    folder = make_run(tmp_path, "tt_sample_1", 1, "code = 12x\nheld_mv = nan\n")
    assert record.figures_of(folder) == {}


def test_summary_groups_samples_by_corner_and_level():
    found = [("column", "tt_level_0.1_sample_1", 1, {"code_error_lsb": 0.2}),
             ("column", "tt_level_0.1_sample_2", 2, {"code_error_lsb": -0.4}),
             ("column", "tt_level_0.9_sample_1", 1, {"code_error_lsb": 0.5})]
    rows = record.summary(found, "code_error_lsb", lambda bench, where: where.rsplit("_sample_", 1)[0])
    assert rows[0][:3] == ["tt_level_0.1", "2", "-0.1"]
    assert rows[0][4:] == ["-0.4", "0.2"]
    assert rows[1][1] == "1"


def test_note_marks_a_run_without_its_figure(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1, "", "code = 3\n")
    make_run(tmp_path, "tt_sample_2", 2, "", "measure failed: no trip\n")
    log = tmp_path / "sim.log"
    log.write_text("row codes_mismatch, missed on the schematic: 1.2 LSB\n")
    text, complete = record.write_note("mismatch_codes", tmp_path, log, 0, ["column.code"], "signoff sim x")
    assert not complete
    assert "column tt_sample_2" in text and "codes_mismatch" in text


def test_note_of_a_complete_run(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1, "", "code = 3\ncode_error_lsb = 0.25\n")
    text, complete = record.write_note("mismatch_codes", tmp_path, tmp_path / "none.log", 0,
                                       ["column.code", "column.code_error_lsb"], "signoff sim x")
    assert complete
    assert "     - 0.25" in text
    assert "printed no row verdict" in text


def test_failed_status_without_verdicts_is_not_complete(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1, "", "code = 3\n")
    assert not record.write_note("mismatch_codes", tmp_path, tmp_path / "none.log", 1, ["column.code"], "x")[1]


def test_missed_row_is_a_complete_record(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1, "", "code = 3\n")
    log = tmp_path / "sim.log"
    log.write_text("row codes_mismatch, missed on the schematic: 1.2 LSB\n")
    assert record.write_note("mismatch_codes", tmp_path, log, 1, ["column.code"], "x")[1]


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        record.write_note("mismatch_codes", tmp_path, tmp_path / "none.log", 0, ["column.code"], "x")


def test_run_without_mismatch_has_no_seed(tmp_path):
    folder = make_run(tmp_path, "tt", None, "", "code = 3\n")
    assert record.seed_of(folder) is None


def test_netlists_name_the_extracted_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "pixel.schematic.spice").write_text("")
    assert record.netlists(tmp_path) == "schematic"
    (tmp_path / "netlists" / "trim.spice").write_text("* trim, extracted by Magic\n")
    (tmp_path / "netlists" / "comparator.spice").write_text("* comparator, extracted by Magic\n")
    assert record.netlists(tmp_path) == "extracted (comparator, trim) and schematic"
    assert record.netlists(tmp_path / "none") == "unrecorded"


def test_revision_outside_a_checkout_says_so(tmp_path):
    assert record.revision(tmp_path) == "from a tree whose commit could not be read"


def test_note_names_the_revision_taken_before_the_run(tmp_path):
    make_run(tmp_path, "tt", None, "code = 12\n")
    log = tmp_path / "run.log"
    log.write_text("")
    text, complete = record.write_note("mismatch_codes", tmp_path, log, 0, ["column.code"], "x",
                                       "at commit 0123456")
    assert "at commit 0123456, on the" in text
