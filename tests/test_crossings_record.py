# ------------------------------------------------------------------------
# test_crossings_record.py  crossing tables from run logs
# ------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings_record as record  # noqa: E402

DOC = """Crossings
=========

.. begin generated rows
old rows
.. end generated rows

Prose between the tables.

.. begin generated blocks
.. end generated blocks
"""


def fake_runs(root, skip=None):
    benches = {}
    for _, bench, names, _ in record.ROWS + record.BLOCKS:
        benches.setdefault(bench, set()).update(names)
    for bench, names in benches.items():
        for number, crossing in enumerate(record.CROSSINGS):
            folder = root / bench / (f"{crossing}_temp_-40" if bench == "cell_vmin" else crossing)
            folder.mkdir(parents=True)
            lines = [f"{name} = {number + 0.25 * index}" for index, name in enumerate(sorted(names))
                     if (bench, crossing, name) != skip]
            (folder / "run.log").write_text("Note: a line that is no figure\n" + "\n".join(lines) + "\n")


# ---------------------------------------------------------------- tables
def test_tables_replace_only_their_sections(tmp_path):
    fake_runs(tmp_path / "runs")
    doc = tmp_path / "crossings.rst"
    doc.write_text(DOC)
    assert record.main(["--runs", str(tmp_path / "runs"), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "old rows" not in text
    assert "Prose between the tables." in text
    assert text.count(".. list-table::") == 2
    assert "   * - VDDP droop, mV (at most 50)" in text


def test_worse_of_a_pair(tmp_path):
    fake_runs(tmp_path / "runs")
    values = record.figures(tmp_path / "runs", "sense_resolve", "ff_wcs")
    lines = record.table(tmp_path / "runs", [("resolve", "sense_resolve", ["resolve1_ps", "resolve0_ps"], 2)], "x")
    assert lines[-6] == f"     - {max(values['resolve0_ps'], values['resolve1_ps']):.2f}"


# ---------------------------------------------------------------- errors
def test_missing_figure_fails(tmp_path, capsys):
    fake_runs(tmp_path / "runs", skip=("wlgen_loop", "tt_hot_low", "phase_margin_deg"))
    doc = tmp_path / "crossings.rst"
    doc.write_text(DOC)
    assert record.main(["--runs", str(tmp_path / "runs"), "--doc", str(doc)]) == 1
    assert "wlgen_loop at tt_hot_low: no phase_margin_deg" in capsys.readouterr().err
    assert doc.read_text() == DOC


def test_missing_markers_fail(tmp_path):
    fake_runs(tmp_path / "runs")
    doc = tmp_path / "crossings.rst"
    doc.write_text("no tables here\n")
    assert record.main(["--runs", str(tmp_path / "runs"), "--doc", str(doc)]) == 1


def test_missing_runs_fail(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text(DOC)
    assert record.main(["--runs", str(tmp_path / "absent"), "--doc", str(doc)]) == 1
