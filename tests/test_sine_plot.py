"""orctile.views.sine_plot: the spectrum in dB under the tone against a hand calculation, a picture from a synthetic
run folder, and a missing log that fails."""
import numpy as np
import pytest

from orctile.views import sine_plot


def test_spectrum_is_db_under_the_tone():
    k = np.arange(100)
    x = 1.65 + 1.25 * np.sin(2 * np.pi * k / 100) + 1.25e-3 * np.sin(2 * np.pi * 2 * k / 100)
    db = sine_plot.spectrum_db(list(x))
    assert db[1] == pytest.approx(0.0) and db[2] == pytest.approx(-60.0, abs=1e-6)


def test_plot_from_a_run_folder(tmp_path):
    k = np.arange(100)
    x = 1.65 + 1.2 * np.sin(2 * np.pi * k / 100) + 1e-3 * np.sin(4 * np.pi * k / 100)
    for corner in sine_plot.CORNERS:
        folder = tmp_path / "spec" / "sine" / corner
        folder.mkdir(parents=True)
        lines = [f"sine_l{load}p_y{i} = {v:.10e}" for load in (5, 0) for i, v in enumerate(x)]
        (folder / "sine.log").write_text("\n".join(lines + ["sine_done = 1"]))
    (tmp_path / "stamp").write_text("signoff run ... at commit abc")
    out = tmp_path / "sine.png"
    assert sine_plot.main([str(tmp_path), "--stamp", str(tmp_path / "stamp"), "--out", str(out)]) == 0
    assert out.stat().st_size > 10_000
    (tmp_path / "spec" / "sine" / "tt" / "sine.log").unlink()
    assert sine_plot.main([str(tmp_path), "--stamp", str(tmp_path / "stamp"), "--out", str(out)]) == 1
