# ---------------------------------------------------------------------
# test_deck.py  operating points seeded from one solved point
# ---------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from schivo.deck import FIGURE, SEEDED_OPTIONS, ngspice, read_print, seed

CASES = Path(__file__).parent / "cases"

def test_print_is_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("a = 7.1e-01\nx1.b = 1.0000000000e+00\n\n")
    assert read_print(path) == {"a": pytest.approx(0.71), "x1.b": 1.0}


def test_garbled_print_is_refused(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("a = 0.71\nthis is not a value\n")
    with pytest.raises(ValueError):
        read_print(path)
    path.write_text("\n")
    with pytest.raises(ValueError):
        read_print(path)


def test_deck_without_one_control_section_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(ValueError):
        seed(deck, [])


def test_seeded_deck_reaches_the_same_point(tmp_path):
    deck = tmp_path / "seed_divider.sp"
    shutil.copy(CASES / "seed_divider.sp", deck)
    plain = FIGURE.findall(ngspice(deck))

    assert seed(deck, []) == 2
    nodeset = (tmp_path / "nodeset.inc").read_text()
    assert ".nodeset v(a)=" in nodeset and ".nodeset v(b)=" in nodeset
    assert "v(vdd)" not in nodeset
    text = deck.read_text()
    assert ".include nodeset.inc" in text and SEEDED_OPTIONS in text
    assert text.index(".include nodeset.inc") < text.index(".control")

    seeded = FIGURE.findall(ngspice(deck))
    assert len(plain) == len(seeded) == 1
    assert float(seeded[0].split()[-1]) == pytest.approx(float(plain[0].split()[-1]), rel=1e-5)
