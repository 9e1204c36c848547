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


def test_waveform_without_a_column_fails(tmp_path):
    path = tmp_path / "ml_wave.dat"
    path.write_text("time v(eval) v(ml) v(so)\n0 0 1.2 0\n1e-9 1.2 0.6 0.6\n")
    with pytest.raises(plots.PlotError, match="match"):
        plots.read_wrdata(path, ["eval", "ml", "so", "match"])
