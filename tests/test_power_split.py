import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power_split", ROOT / "benches" / "power_split.py")
power_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_split)

MACRO = (ROOT / "cells" / "jervale_macro.spice").read_text()
CORE = (ROOT / "cells" / "jervale_core.spice").read_text()


def instances(text):
    return {block.split()[0]: block for block in re.split(r"\n(?=X)", text) if block.startswith("X")}


def test_every_block_gets_its_group_supply():
    split = instances(power_split.split_macro(MACRO))
    assert " VDD_CTRL VSS jervale_ctrl" in split["Xctrl"]
    assert " VDD_DUMMYWL VSS jervale_dummywl" in split["Xdwl"]
    assert " VDD VSS VDD_ROWTILES VDD_WCOL VDD_COLUMNS VDD_REPLICA jervale_core" in split["Xcore"]
    assert not any(" VDD VSS jervale_" in block for block in split.values())
    core = instances(power_split.split_core(CORE))
    assert " VDD_COLUMNS VSS jervale_column" in core["Xcol15"]
    assert " VDD_ROWTILES VSS jervale_rowtile" in core["Xrow0"]
    assert " VDD_WCOL VSS jervale_wcol" in core["Xwcol9"]
    assert " VDD_REPLICA VSS jervale_replica" in core["Xrep"]
    assert not any(" VDD VSS jervale_" in block for block in core.values())


def test_decoupling_stays_off_the_groups():
    split = instances(power_split.split_macro(MACRO))
    assert split["XCvref0"] == instances(MACRO)["XCvref0"]


def test_port_list_gains_one_supply_a_group():
    header = power_split.split_macro(MACRO).split("\n\n")[0]
    assert header.count("VDD_") == len(power_split.GROUPS)
    header = power_split.split_core(CORE).split("\n\n")[0]
    assert header.count("VDD_") == len(power_split.CORE_GROUPS)


def test_garbled_macro_fails():
    with pytest.raises(ValueError):
        power_split.split_macro(MACRO.replace("+ VREF VDD VSS", "+ VREF VSS VDD"))
    with pytest.raises(ValueError):
        power_split.split_macro(MACRO.replace("Xctrl ", "Xcontrol "))
    with pytest.raises(ValueError):
        power_split.split_core(CORE.replace("Xwcol3 ", "Xwrite3 "))


def test_replacement_takes_the_place_of_its_namesake(tmp_path):
    extracted = tmp_path / "jervale_column.spice"
    extracted.write_text("* stand-in\n")
    chosen = power_split.netlists([extracted])
    assert chosen["jervale_column.spice"] == extracted
    assert chosen["jervale_ctrl.spice"] == ROOT / "cells" / "jervale_ctrl.spice"


def test_replacement_of_no_block_fails(tmp_path):
    stray = tmp_path / "jervale_nothing.spice"
    stray.write_text("* stray\n")
    with pytest.raises(ValueError):
        power_split.netlists([stray])
    with pytest.raises(ValueError):
        power_split.netlists([tmp_path / "jervale_column.spice"])
