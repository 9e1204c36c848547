"""The drawn-array search deck's measurement, run by ngspice on ideal sources in place of the array."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_array_search as mas  # noqa: E402

VDD = 1.2
SEARCH = float(mas.SETTLE.rstrip("n")) * 1e-9
STOP = SEARCH + 6e-9


def run(tmp_path, t_eval, t_so, vddp=VDD, ml3=VDD):
    """Write the deck with its generator, run it on the stand-in and return ngspice's exit code and
    the figures it printed."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    deck = tmp_path / "array_search.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/make_array_search.py"), "--out", str(deck)],
                   check=True, capture_output=True)
    # the stand-in has no cells, so the stored states' initial conditions are left out
    body = "\n".join(line for line in deck.read_text().splitlines()[1:] if not line.startswith(".ic v(xarr.xw"))
    run_deck = tmp_path / "run.sp"
    run_deck.write_text(
        "* stand-in run\n"
        f".param vdd={VDD} vddp_level={vddp} ml3_level={ml3} t_eval={t_eval} t_so={t_so}\n"
        f".include {ROOT / 'tests/cases/array_search_stub.spice'}\n" + body)
    result = subprocess.run(["ngspice", "-b", str(run_deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(delay_ns|vddp_low_v) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout


def test_delay_from_eval_to_so(tmp_path):
    code, figures, _ = run(tmp_path, SEARCH + 0.3e-9, SEARCH + 1.8e-9)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["vddp_low_v"] == pytest.approx(VDD, abs=1e-3)


def test_edges_in_the_other_order_are_not_a_delay(tmp_path):
    # SO already high when EVAL rises: the search never resolved, so the window is reported
    code, figures, _ = run(tmp_path, SEARCH + 1.8e-9, SEARCH + 0.3e-9)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx((STOP - SEARCH - 1.825e-9) * 1e9, abs=0.01)


def test_so_that_never_rises_reports_the_window(tmp_path):
    code, figures, _ = run(tmp_path, SEARCH + 0.3e-9, STOP + 1e-9)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx((STOP - SEARCH - 0.325e-9) * 1e9, abs=0.01)


@pytest.mark.parametrize("level", ["vddp", "ml3"])
def test_a_line_not_precharged_gives_no_figure(tmp_path, level):
    code, figures, out = run(tmp_path, SEARCH + 0.3e-9, SEARCH + 1.8e-9, **{level: 0.985 * VDD})
    assert code != 0
    assert figures == {}
    assert "no figure" in out


def test_a_line_just_inside_the_settle_bound_gives_its_figure(tmp_path):
    code, figures, _ = run(tmp_path, SEARCH + 0.3e-9, SEARCH + 1.8e-9, ml3=0.995 * VDD)
    assert code == 0
    assert figures["delay_ns"] == pytest.approx(1.5, abs=0.01)


def test_committed_deck_is_the_generators(tmp_path):
    deck = tmp_path / "array_search.sp"
    subprocess.run([sys.executable, str(ROOT / "benches/make_array_search.py"), "--out", str(deck)],
                   check=True, capture_output=True)
    assert deck.read_text() == (ROOT / "benches/array_search.sp").read_text()
