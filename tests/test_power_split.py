import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power_split", ROOT / "benches" / "power_split.py")
power_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_split)

MACRO = (ROOT / "cells" / "jervale_macro.spice").read_text()


def instances(text):
    return {block.split()[0]: block for block in re.split(r"\n(?=X)", text) if block.startswith("X")}


def test_every_block_gets_its_group_supply():
    split = instances(power_split.split_macro(MACRO))
    assert " VDD_CTRL VSS jervale_ctrl" in split["Xctrl"]
    assert " VDD_COLUMNS VSS jervale_column" in split["Xcol15"]
    assert " VDD_WLDRV VSS jervale_wldrv" in split["Xwl0"]
    assert " VDD_WDRV VSS jervale_wdrv" in split["Xwd9"]
    assert " VDD_REPLICA VSS jervale_replica" in split["Xrep"]
    assert " VDD_DUMMYWL VSS jervale_dummywl" in split["Xdwl"]
    assert not any(" VDD VSS jervale_" in block for block in split.values())


def test_decoupling_stays_off_the_groups():
    split = instances(power_split.split_macro(MACRO))
    assert split["XCvref0"] == instances(MACRO)["XCvref0"]


def test_port_list_gains_one_supply_a_group():
    header = power_split.split_macro(MACRO).split("\n\n")[0]
    assert header.count("VDD_") == len(power_split.GROUPS)


def test_garbled_macro_fails():
    with pytest.raises(ValueError):
        power_split.split_macro(MACRO.replace("+ VREF VDD VSS", "+ VREF VSS VDD"))
    with pytest.raises(ValueError):
        power_split.split_macro(MACRO.replace("Xctrl ", "Xcontrol "))
