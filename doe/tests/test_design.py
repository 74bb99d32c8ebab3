import numpy as np
import pytest

from doe import design, netlist
from doe.tests import synthetic


def test_l8_is_orthogonal_and_balanced():
    assert np.array_equal(design.L8.T @ design.L8, 8 * np.eye(7))
    assert not design.L8.sum(axis=0).any()


@pytest.mark.parametrize("name", list(synthetic.PAPER))
def test_paper_half_effects_recovered(name):
    mean, effects = synthetic.PAPER[name]
    truth = synthetic.equation(name, mean, effects)

    fitted = design.fit(name, synthetic.responses(truth))

    assert fitted.mean == pytest.approx(mean, abs=1e-12)
    assert fitted.effects == pytest.approx(effects, abs=1e-12)
    assert fitted.spare == pytest.approx(0.0, abs=1e-12)


def test_half_effects_recovered_through_noise():
    mean, effects = synthetic.PAPER["mu_snm"]
    truth = synthetic.equation("mu_snm", mean, effects)

    fitted = design.fit("mu_snm", synthetic.responses(truth, noise=0.01, seed=3))

    assert fitted.effects == pytest.approx(effects, abs=0.02)


def test_prediction_matches_truth_at_every_assignment():
    mean, effects = synthetic.PAPER["sigma_snm"]
    truth = synthetic.equation("sigma_snm", mean, effects)
    fitted = design.fit("sigma_snm", synthetic.responses(truth))

    for code in range(64):
        flavours = tuple((code >> bit) & 1 for bit in range(6))
        assert fitted.predict_flavours(flavours) == pytest.approx(truth.predict_flavours(flavours))


def test_swapped_sign_is_caught():
    mean, effects = synthetic.PAPER["mu_pwr"]
    truth = synthetic.equation("mu_pwr", mean, effects)
    swapped = synthetic.equation("mu_pwr", mean, np.array(effects) * [1, -1, 1, 1, 1, 1])

    fitted = design.fit("mu_pwr", synthetic.responses(swapped))

    assert fitted.effects[1] == pytest.approx(-1.0)
    assert not np.allclose(fitted.effects, truth.effects)


def test_high_threshold_is_coded_plus_one_in_the_netlist(tmp_path):
    # a trial at +1 must carry nfet_01v8, the high-threshold device
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL)
    text, devices = netlist.read(cell)

    for levels in design.trials():
        cell.write_text(netlist.with_flavours(text, devices, design.flavours(levels)))
        _, found = netlist.read(cell)
        for device, level in zip(netlist.FACTORS, levels):
            assert found[device][1] == (netlist.HIGH if level > 0 else netlist.NOMINAL)


def test_wrong_number_of_responses_is_rejected():
    with pytest.raises(design.DesignError):
        design.fit("leak_mean", [1.0] * 7)
    with pytest.raises(design.DesignError):
        design.fit("leak_mean", [1.0] * 7 + [float("nan")])


CELL = """* test cell
.subckt jervale_bitcell WWL RWL WBL WBLB RBL VDD VSS
XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNL Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-down
XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAL WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR WBLB WWL QB VSS
+ sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRD X QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRA RBL RWL X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
"""
