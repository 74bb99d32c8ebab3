from pathlib import Path

import pytest

from benches import gen_decks

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", sorted(gen_decks.DECKS))
def test_committed_deck_is_current(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == gen_decks.DECKS[name]()


def test_checkerboard_alternates_by_row_and_bit():
    assert gen_decks.checkerboard(0) == 0xAAAA
    assert gen_decks.checkerboard(1) == 0x5555


def test_every_cell_is_set_once():
    deck = gen_decks.macro_standby()
    for prefix in ("xmacro.", "xarray."):
        for row in (0, 15):
            for bit in (0, 15):
                assert deck.count(f"v({prefix}xcol{bit}.xcell{row}.q)=") == 1
    # row 0 bit 1 stores 1 in the checkerboard, row 0 bit 0 stores 0
    assert "v(xarray.xcol1.xcell0.q)={vdd}" in deck
    assert "v(xarray.xcol0.xcell0.q)=0" in deck


def test_clock_rises_once_a_read():
    deck = gen_decks.vref_recovery()
    clock = deck[deck.index("Vclk"):deck.index("Rclk")]
    assert clock.count("{vdd}") == 2 * len(gen_decks.vref.reads())
