"""benches/supply.sp against resistors of known value in place of the integrator (architecture section 6, the supply
bench's cross-check; design review DR8): the current from VDD and the 10 uA bias, each counted once, in sign and
size; a deck that fails prints no figure."""
import re
from pathlib import Path

import pytest

import bench_deck
from orctile.design import trim
from orctile.measure import supply

ROOT = Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)
HEADER = [".temp 27", ".param vdd=3.3"]


INNER = ("PHI", "PHIB", "PHIP", "PHIPB", "PHIBAR", "PHIBARB", "PHIBARP", "PHIBARPB", "SUM", "INP")  # set by the deck


def fake(r_vdd_ohm: float) -> str:
    """An 'integrator' that draws VDD / r_vdd_ohm from VDD and sinks IBIAS's 10 uA into VSS through 10 kOhm; the
    inner nets that the deck's .nodeset and .ic name hang on 1 GOhm to VREF."""
    return "\n".join([".subckt sc_integrator VDD VSS VREF IBIAS CLK VIN VOUT TRIM2 TRIM1 TRIM0",
                      f"R1 VDD VSS {r_vdd_ohm:g}", "RB IBIAS VSS 10k", "RO VOUT VREF 1meg",
                      *[f"R{n} {n} VREF 1g" for n in INNER], ".ends sc_integrator"])


@pytest.mark.parametrize("r_ohm, idd_ua", [(33e3, 3.3 / 33e3 * 1e6 + 10), (66e3, 3.3 / 66e3 * 1e6 + 10)])
def test_supply_reads_a_resistor_and_the_bias_once(tmp_path, r_ohm, idd_ua):
    f, log = bench_deck.run_deck(tmp_path, "supply", HEADER, fake(r_ohm), FIGURE)
    assert f["idd_ua"] == pytest.approx(idd_ua, abs=0.05), log[-2000:]
    assert f["ibias_ua"] == pytest.approx(10.0, abs=0.01)
    assert abs(f["idd_ua"] - (idd_ua - 10)) > 5 and abs(f["idd_ua"] - (idd_ua + 10)) > 5  # bias neither lost nor twice


def test_supply_without_the_integrator_prints_no_figure(tmp_path):
    f, _ = bench_deck.run_deck(tmp_path, "supply", HEADER, "* no integrator", FIGURE)
    assert "idd_ua" not in f or f["idd_ua"] is None


# ---- orctile.measure.supply: the same deck as a command bench on merged cells

def test_command_deck_is_the_bench_with_header_and_cells_after_its_title(tmp_path):
    text = supply.deck(Path("h.spice"), Path("n.spice")).splitlines()
    src = (ROOT / "benches/supply.sp").read_text().splitlines()
    assert text[0] == src[0] and text[1:3] == ['.include "h.spice"', '.include "n.spice"'] and text[3:] == src[1:]


def test_command_deck_reads_a_resistor_and_the_bias_once(tmp_path):
    """A second simulation of the deck bench's case: the command's deck and reader on the same resistor."""
    (tmp_path / "h.spice").write_text("\n".join(HEADER) + "\n")
    (tmp_path / "n.spice").write_text(fake(33e3) + "\n")
    log = trim.run(supply.deck(tmp_path / "h.spice", tmp_path / "n.spice"), tmp_path, None, "supply")
    assert supply.read(log)["idd_ua"] == pytest.approx(3.3 / 33e3 * 1e6 + 10, abs=0.05)


@pytest.mark.parametrize("log", ["ibias_ua = 10\n", "idd_ua = 1.5x2\nibias_ua = 10\n",
                                 "idd_ua = 150\nidd_ua = 151\nibias_ua = 10\n", "idd_ua = nan\nibias_ua = 10\n", ""])
def test_reader_fails_on_a_missing_garbled_doubled_or_nan_figure(log):
    with pytest.raises(supply.SupplyError):
        supply.read(log)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(supply.SupplyError):
        supply.deck(Path("h"), Path("n"), tmp_path / "none.sp")
