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
    for row in (0, 15):
        for bit in (0, 15):
            assert deck.count(f"v(xcol{bit}.xcell{row}.q)=") == 1
    # row 0 bit 1 stores 1 in the checkerboard, row 0 bit 0 stores 0
    assert "v(xcol1.xcell0.q)={vdd}" in deck
    assert "v(xcol0.xcell0.q)=0" in deck


def test_array_has_its_own_supply():
    deck = gen_decks.macro_standby()
    assert "+ WBL15 WBLB15 RBL15 PCHB SAE VREF Q15 VDD_ARRAY 0 jervale_column" in deck
    assert "+ RWLD PCHB SAE_RAW VDD_ARRAY 0 jervale_replica" in deck
    assert "WDEN WWLEN RWLEN RWLD PCHB SAE VDD 0 jervale_ctrl" in deck
    assert " VSS" not in deck


def test_clock_rises_once_a_read():
    deck = gen_decks.vref_recovery()
    clock = deck[deck.index("Vclk"):deck.index("Rclk")]
    assert clock.count("{vdd}") == 2 * len(gen_decks.vref.reads())


@pytest.mark.parametrize("name", sorted(gen_decks.DECKS))
def test_replica_and_sae_latch_start_idle(name):
    deck = gen_decks.DECKS[name]()
    assert "v(xrep.rblr)={vdd}" in deck
    assert "v(xctrl.saeq)=0 v(xctrl.saeqb)={vdd}" in deck
