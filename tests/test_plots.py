"""Datasheet plot readers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return plots.read_values(path)


@pytest.mark.parametrize("order", [(1.77, 1.63), (1.63, 1.77)])
def test_worse_temperature_is_taken_in_either_order(tmp_path, order):
    print("the extracted point of a corner is its slower temperature, whichever comes first")
    rows = values(tmp_path, [f"mismatch_delay,ss_cold temp={t},{d},ns,schematic" for t, d in zip((-40, 105), order)]
                  + ["mismatch_delay,tt temp=-40,0.95,ns,schematic", "match_margin,ff_hot,524,mV,schematic"])
    assert plots.extracted_delays(rows) == {"ss_cold": 1.77, "tt": 0.95}


def test_model_curves_by_corner_and_bits(tmp_path):
    rows = values(tmp_path, ["model_delay_k1,tt,0.95,ns,configured", "model_delay_k16,tt,0.16,ns,configured",
                             "model_delay_k1,ss_cold,1.77,ns,configured", "model_agreement,tt,1.6,%,configured"])
    assert plots.model_delays(rows) == {"tt": {1: 0.95, 16: 0.16}, "ss_cold": {1: 1.77}}


@pytest.mark.parametrize("body", ["model_delay_k1,tt,fast,ns,configured\n", None])
def test_garbled_or_missing_values_fail(tmp_path, body):
    path = tmp_path / "values.csv"
    if body is not None:
        path.write_text(HEADER + body)
    result = subprocess.run([sys.executable, "doc/plots.py", "--values", str(path), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "plots:" in result.stderr
    assert not (tmp_path / "delay_vs_bits.png").exists()


def test_values_without_model_rows_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.model_delays(values(tmp_path, ["mismatch_delay,tt temp=-40,0.95,ns,schematic"]))


def test_extracted_words_by_corner_and_bits(tmp_path):
    print("the model bench's extracted words at k = 1, 2, 4 and 16, apart from the model's rows")
    rows = values(tmp_path, ["extracted_delay_k1,tt,0.965,ns,configured", "extracted_delay_k2,tt,0.552,ns,configured",
                             "extracted_delay_k4,tt,0.335,ns,configured", "extracted_delay_k16,tt,0.155,ns,configured",
                             "extracted_delay_k16,ss_cold,0.254,ns,configured",
                             "model_delay_k16,tt,0.158,ns,configured", "model_agreement_k16,tt,2.3,%,configured"])
    assert plots.word_delays(rows) == {"tt": {1: 0.965, 2: 0.552, 4: 0.335, 16: 0.155}, "ss_cold": {16: 0.254}}
    assert plots.model_delays(rows) == {"tt": {16: 0.158}}


@pytest.mark.parametrize("row", ["extracted_delay_k0", "extracted_delay_k17", "model_delay_k32"])
def test_bits_outside_the_word_fail(tmp_path, row):
    rows = values(tmp_path, [f"{row},tt,0.2,ns,configured"])
    with pytest.raises(plots.PlotError, match="outside 1 to 16"):
        plots.word_delays(rows) if row.startswith("extracted") else plots.model_delays(rows)


def plot_rows(corners_with_words):
    rows = []
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.85)):
        rows += [f"model_delay_k{k},{corner},{scale * d},ns,configured"
                 for k, d in ((1, 0.95), (2, 0.55), (4, 0.34), (8, 0.22), (16, 0.16))]
        if corner in corners_with_words:
            rows += [f"extracted_delay_k{k},{corner},{scale * d},ns,configured"
                     for k, d in ((1, 0.96), (2, 0.55), (4, 0.33), (16, 0.15))]
    return rows + ["mismatch_delay,tt temp=-40,0.95,ns,extracted", "mismatch_delay,tt temp=105,0.97,ns,extracted"]


def test_delay_plot_with_the_extracted_words(tmp_path, monkeypatch):
    # keep the figure open to read back what was drawn
    figures, close = [], plots.plt.close
    monkeypatch.setattr(plots.plt, "close", figures.append)
    plots.delay_against_bits(values(tmp_path, plot_rows(("tt", "ss_cold"))), tmp_path / "delay_vs_bits.png")
    assert (tmp_path / "delay_vs_bits.png").stat().st_size > 10_000
    print("the squares of each corner sit at k = 1, 2, 4 and 16 in the colour of its model curve")
    lines = [line for line in figures[0].axes[0].get_lines() if len(line.get_xdata())]
    curves = {line.get_label(): line for line in lines if line.get_marker() == "o"}
    squares = [line for line in lines if line.get_marker() == "s"]
    assert sorted(curves) == ["ss_cold", "tt"] and len(squares) == 2
    for square in squares:
        corner = next(name for name, curve in curves.items() if curve.get_color() == square.get_color())
        scale = 1.85 if corner == "ss_cold" else 1.0
        assert list(square.get_xdata()) == [1, 2, 4, 16]
        assert list(square.get_ydata()) == pytest.approx([scale * d for d in (0.96, 0.55, 0.33, 0.15)])
    crosses = [line for line in lines if line.get_marker() == "x"]
    assert [(list(c.get_xdata()), list(c.get_ydata())) for c in crosses] == [([1], [0.97])]
    close(figures[0])


@pytest.mark.parametrize("corners", [("tt",), ()])
def test_delay_plot_without_extracted_words_fails(tmp_path, corners):
    print(f"extracted words only at {corners or 'no corner'}: no plot")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in plot_rows(corners)))
    result = subprocess.run([sys.executable, "doc/plots.py", "--values", str(path), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "extracted" in result.stderr
    assert not (tmp_path / "delay_vs_bits.png").exists()


def test_waveform_without_a_column_fails(tmp_path):
    path = tmp_path / "ml_wave.dat"
    path.write_text("time v(eval) v(ml) v(so)\n0 0 1.2 0\n1e-9 1.2 0.6 0.6\n")
    with pytest.raises(plots.PlotError, match="match"):
        plots.read_wrdata(path, ["eval", "ml", "so", "match"])


def standby_columns(path, drop=()):
    """A sleep from 20 to 80 ns: STBY_P from 30 to 90, STBY_A from 40 to 80, ready back at 105."""
    names = [name for name in ("sleep", "ready", "stby_p", "stby_a", "vddp", "vssa0") if name not in drop]
    rows = []
    for time in range(0, 121):
        level = {"sleep": 20 <= time < 80, "ready": time < 20 or time >= 105, "stby_p": 30 <= time < 90,
                 "stby_a": 40 <= time < 80}
        values = [1.2 * level[name] if name in level else (0.3 * (40 <= time < 80) if name == "vssa0"
                  else 1.2 - 0.5 * (30 <= time < 90)) for name in names]
        rows.append(" ".join([f"{time * 1e-9:.3e}"] + [f"{value:.3f}" for value in values]))
    path.write_text(" ".join(["time"] + [f"v({name})" for name in names]) + "\n" + "\n".join(rows) + "\n")
    return path


def test_standby_plot(tmp_path):
    print("entry and wake of a synthetic sleep")
    data = standby_columns(tmp_path / "pattern.dat")
    plots.standby(data, tmp_path / "standby.png", ((10, 50), (70, 110)), "synthetic")
    assert (tmp_path / "standby.png").stat().st_size > 1000


@pytest.mark.parametrize("drop, windows", [(("vssa0",), ((10, 50), (70, 110))), ((), ((10, 50), (200, 300)))])
def test_standby_plot_without_a_column_or_its_window_fails(tmp_path, drop, windows):
    print(f"standby plot without {drop or 'a window'} fails")
    data = standby_columns(tmp_path / "pattern.dat", drop)
    with pytest.raises(plots.PlotError):
        plots.standby(data, tmp_path / "standby.png", windows, "synthetic")
    assert not (tmp_path / "standby.png").exists()
