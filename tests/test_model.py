import json
import math
from pathlib import Path

import numpy as np
import pytest

from cicada_lift import model

CASES = Path(__file__).parent / "cases"


def operating_point(case, load):
    """VOUT and VD of a slice under an output load, by the equations that the fit inverts."""
    swing = model.ALPHA * case["v_swing"]
    c_node, v_diode = case["c_node"], case["v_diode"]
    vd_open = case["vdd"] + model.STAGES * swing - (model.STAGES + 1) * v_diode
    packet = load * model.PERIOD
    vref = case["vdd"] - v_diode + 2 * (swing - v_diode) - 3 * packet / c_node
    vd = vd_open
    for _ in range(200):
        lower, upper = model.chain_charges(packet, vd, vref)
        vd = vd_open - (3 * lower + 3 * upper) / c_node - upper / model.C_D
    vout = 2 * vd - vref - 2 * case["v_diode_stack"] - case["r_stack"] * load
    return vout, vd


def test_fit_recovers_the_slice():
    case = json.loads((CASES / "model_slice.json").read_text())
    points = [(load, *operating_point(case, load)) for load in case["loads"]]
    fitted = model.fit(points, case["vdd"], case["v_swing"])
    assert fitted["V_DIODE"] == pytest.approx(case["v_diode"], rel=1e-6)
    assert fitted["C_NODE"] == pytest.approx(case["c_node"], rel=1e-6)
    assert fitted["V_DIODE_STACK"] == pytest.approx(case["v_diode_stack"], rel=1e-6)
    assert fitted["R_STACK"] == pytest.approx(case["r_stack"], rel=1e-6)


def test_fit_refuses_a_chain_that_gains_with_load():
    points = [(0.0, 14.0, 9.0), (10e-6, 10.0, 10.0), (17e-6, 6.0, 11.0)]
    with pytest.raises(model.ModelError):
        model.fit(points, 3.3, 3.1)


def test_divider_lag_from_the_ramp():
    log = (CASES / "model_divider.log").read_text()
    kick, tau = model.divider_dynamics(log)
    hold = model.RAMP_END - 40e-9 - model.RAMP[1] - 10e-9
    target = 0.119997 * model.RAMP_TOP
    assert tau == pytest.approx(hold / math.log((1.17035 - target) / (1.18016 - target)))
    slope = model.RAMP_TOP / (model.RAMP[1] - model.RAMP[0])
    assert kick * 0.119997 * slope * tau == pytest.approx(1.17035 - target)
    assert kick < 0


def test_divider_without_a_clean_decay_is_left_out():
    log = "divider_tap = 1.20024\nramp_end = 1.18879\nramp_late = 1.18821\n"
    assert model.divider_dynamics(log) == (0.0, 0.0)


def test_regulation_starts_at_the_first_low_after_ready():
    time = np.arange(10) * 50e-9
    low = np.array([1, 1, 1, 0, 0, 0, 1, 1, 0, 0])
    ready = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1])
    assert model.regulating(time, low, ready) == pytest.approx(300e-9)


def test_a_loop_that_never_comes_down_has_no_regulation():
    time = np.arange(4) * 50e-9
    with pytest.raises(model.ModelError):
        model.regulating(time, np.ones(4), np.zeros(4))
