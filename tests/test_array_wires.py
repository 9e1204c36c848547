"""Array wire-load tests."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import array_wires  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "array_wires"


def run(tmp_path, top=CASES / "top.spice"):
    out = tmp_path / "top.spice"
    array_wires.main(["--array", "top", "--netlist", str(CASES / "levels.spice"),
                      "--extracted", str(top), "--block", str(CASES / "blk.spice"), "--out", str(out)])
    return out.read_text()


def loads(text):
    return {line.split()[1]: array_wires.value(line.split()[3])
            for line in text.splitlines() if line.startswith("cwire_")}


def test_subtracts_each_block_port(tmp_path):
    # A: 12.5 fF flat less one block input (2.5); B: 2.5 less 2.5; n0: 8 less two outputs
    result = loads(run(tmp_path))
    assert result["A"] == pytest.approx(10e-15)
    assert result["n0"] == pytest.approx(5e-15)
    assert "B" not in result


def test_reads_units_and_exponents():
    assert array_wires.value("7.0f") == pytest.approx(7e-15)
    assert array_wires.value("1.5e-16") == pytest.approx(1.5e-16)
    assert array_wires.value("0.2p") == pytest.approx(2e-13)
    with pytest.raises(ValueError):
        array_wires.value("seven")


def test_keeps_the_array_and_ends_it_once(tmp_path):
    text = run(tmp_path)
    assert text.count(".ends top") == 1
    assert "xr1 B n0 VSS row" in text
    assert text.index("cwire_A") < text.index(".ends top")


def test_refuses_a_net_far_below_its_blocks(tmp_path):
    low = tmp_path / "low.spice"
    low.write_text((CASES / "top.spice").read_text().replace("Cw0 A VSS 12e-15", "Cw0 A VSS 1e-15"))
    with pytest.raises(SystemExit, match="below"):
        run(tmp_path, low)


def test_refuses_an_extraction_without_capacitors(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in (CASES / "top.spice").read_text().splitlines()
                              if not line.startswith("Cw")))
    with pytest.raises(SystemExit, match="no capacitors"):
        run(tmp_path, bare)


def test_refuses_a_garbled_capacitor(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "top.spice").read_text().replace("7.0f", "seven"))
    with pytest.raises(ValueError):
        run(tmp_path, garbled)


def test_refuses_a_missing_extraction(tmp_path):
    with pytest.raises(FileNotFoundError):
        run(tmp_path, tmp_path / "none.spice")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_names_the_most_negative_net_in_either_order(tmp_path, order):
    # A reads 2.5 fF below its block and B 1.5 fF below, whichever comes first in the file
    lines = {"A": "Cw0 A VSS -0.5e-15", "B": "Cw1 B VSS 0.5e-15"}
    low = tmp_path / "low.spice"
    text = (CASES / "top.spice").read_text()
    text = text.replace("Cw0 A VSS 12e-15\n", "").replace("Cw1 B VSS 2.0e-15\n", "")
    text = text.replace(".ends", "\n".join(lines[net] for net in order) + "\n.ends")
    low.write_text(text)
    with pytest.raises(SystemExit, match="2 nets below -1.0 fF, worst A -2.50 fF"):
        run(tmp_path, low)
