"""orctile.views.layout_report: docs/layout.md, which fails writing nothing on a missing extraction."""
from orctile.views import layout_report


def test_a_missing_extraction_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "layout.md"
    assert layout_report.main(["--extracted", str(tmp_path), "--source", "s", "--out", str(out)]) == 1
    assert not out.exists() and "sc_integrator.spice" in capsys.readouterr().err
