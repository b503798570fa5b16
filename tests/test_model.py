import math

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError

CORE = """* extracted core
.subckt bandgap_core vdd vss vg vc va vb vref vnb dis dis_b
X1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 net_1 qb vss sky130_fd_pr__res_xhigh_po_2p85 l=4
X5 po vg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=20
X6 vnb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X7 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X8 pa vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
C1 va vss 1f
.ends bandgap_core
.subckt other a b
.ends other
"""


def test_core_devices_are_grouped_by_their_nets():
    groups = model.core_devices(model.subckt_lines(CORE, "bandgap_core"))
    assert [found[0] for found in groups["unit"]] == ["X1"]
    assert [found[0] for found in groups["array"]] == ["X2", "X3"]
    assert [found[0] for found in groups["output_mirror"]] == ["X5"]
    assert groups["output_mirror"][0][3].endswith("w=10 l=20")
    assert [found[0] for found in groups["copy"]] == ["X6"]
    assert [found[0] for found in groups["bias"]] == ["X7"]


STACKED = """.subckt bandgap_core vdd vss vg vc va vb vref vnb dis dis_b
X1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 net_1 qb vss sky130_fd_pr__res_xhigh_po_2p85 l=4
X5 po vg mo vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X6 mo vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X7 po vg mo vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X8 vnb vg mn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X9 mn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X10 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X11 ma vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
.ends bandgap_core
"""


def test_stacked_mirrors_are_followed_from_drain_to_vdd():
    groups = model.core_devices(model.subckt_lines(STACKED, "bandgap_core"))
    assert [found[0] for found in groups["output_mirror"]] == ["X6", "X5", "X7"]
    assert [found[0] for found in groups["copy"]] == ["X9", "X8"]


def test_a_stack_that_never_reaches_vdd_is_an_error():
    broken = STACKED.replace("X9 mn vg vdd vdd", "X9 mn vg other vdd")
    with pytest.raises(MeasureError, match="copy"):
        model.core_devices(model.subckt_lines(broken, "bandgap_core"))


def test_missing_subckt_is_an_error():
    with pytest.raises(MeasureError):
        model.subckt_lines(CORE, "bandgap_amp")


def test_instance_renames_named_nets_and_prefixes_the_rest():
    found = model.device("X4 net_1 qb vss sky130_fd_pr__res_xhigh_po_2p85 l=4")
    assert model.instance(found, "r", {"qb": "qb", "vss": "0"}) == "X4_r r_net_1 qb 0 sky130_fd_pr__res_xhigh_po_2p85 l=4"


def test_resistor_fit_returns_its_coefficients():
    celsius = np.linspace(-20, 100, 25)
    ohms = 72e3 * (1 - 1.5e-3 * (celsius - 27) + 3e-6 * (celsius - 27) ** 2)
    at_tnom, tc1, tc2 = model.fit_resistor(celsius, ohms, 27)
    assert at_tnom == pytest.approx(72e3)
    assert tc1 == pytest.approx(-1.5e-3)
    assert tc2 == pytest.approx(3e-6)
    assert model.resistance((at_tnom, tc1, tc2), celsius, 27) == pytest.approx(ohms)


def vbe_of(celsius, current, parameters, tnom):
    is_, n, xti, eg = parameters
    vt = model.thermal_voltage(celsius)
    ratio = (np.asarray(celsius, float) + model.KELVIN) / (tnom + model.KELVIN)
    log_is = math.log(is_) + xti * np.log(ratio) + eg / (n * vt) * (ratio - 1.0)
    return n * vt * (np.log(current) - log_is)


def test_vbe_fit_recovers_the_generating_parameters():
    parameters = (5e-18, 1.012, 4.5, 1.11)
    celsius = np.linspace(-20, 100, 13)[None, :] * np.ones((4, 1))
    current = np.array([0.4e-6, 0.7e-6, 1.0e-6, 1.4e-6])[:, None] * np.ones_like(celsius)
    vbe = vbe_of(celsius, current, parameters, 27)
    fitted, residual = model.fit_vbe(celsius, current, vbe, 27)
    assert residual < 1e-9
    for value, expected in zip(fitted, parameters):
        assert value == pytest.approx(expected, rel=1e-6)


def test_eta_of_an_ideal_difference_is_one():
    celsius = np.linspace(-20, 100, 7)
    eta, residual = model.fit_eta(celsius, model.thermal_voltage(celsius) * math.log(8), 8)
    assert eta == pytest.approx(1.0)
    assert residual < 1e-12


def test_current_outside_the_simulated_range_is_an_error():
    with pytest.raises(MeasureError):
        model.at_current([1e-7, 1e-6], [0.5, 0.6], 2e-6)
    assert model.at_current([1e-7, 1e-6], [0.5, 0.6], math.sqrt(1e-13)) == pytest.approx(0.55)


def test_kit_coefficients_keep_the_curve_and_move_its_reference():
    tc1, tc2 = model.kit_coefficients(-2.47e-3, 2.7e-6, 27)
    for celsius in (-20, 60, 100):
        kit = 1 - 2.47e-3 * (celsius - 25) + 2.7e-6 * (celsius - 25) ** 2
        at_27 = 1 - 2.47e-3 * 2 + 2.7e-6 * 4
        assert 1 + tc1 * (celsius - 27) + tc2 * (celsius - 27) ** 2 == pytest.approx(kit / at_27)


def test_model_card_lists_every_parameter():
    assert model.model_card("fitted", {"is": 5e-18, "eta": 1.0122}) == ".model fitted bandgap is=5e-18 eta=1.0122"


def test_a_stray_newton_step_passes_but_other_errors_fail(tmp_path):
    from measure import ngspice
    from measure.waveform import MeasureError

    class Done:
        returncode = 0

        def wait(self):
            return 0

    log = tmp_path / "deck.log"
    log.write_text("Note: Starting dynamic gmin stepping\nError: 4.46781e+232, 2 out of range for ^\nvref = 0.6\n")
    assert "vref = 0.6" in ngspice.finish(tmp_path, "deck", Done())
    log.write_text("Error: 4.46781e+232, 2 out of range for ^\nError: no such vector vref\n")
    with pytest.raises(MeasureError, match="no such vector"):
        ngspice.finish(tmp_path, "deck", Done())
    log.write_text("Error: 4.46781e+232 is out of range for ^ somewhere\n")
    with pytest.raises(MeasureError):
        ngspice.finish(tmp_path, "deck", Done())
