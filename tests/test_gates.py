import numpy as np
import pytest

from cicada_lift import ctrl_gates
from cicada_lift.bench import BenchError
from cicada_lift.gates import subcircuit

PINS = {"inv": ["VDD", "VSS", "A", "Y"], "nand2": ["VDD", "VSS", "A", "B", "Y"], "nor2": ["VDD", "VSS", "A", "B", "Y"],
        "dffr": ["VDD", "VSS", "D", "CLK", "RN", "Q"]}


def mapped(cells):
    return {"modules": {"cicada_ctrl": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "en": {"direction": "input", "bits": [3]},
                  "gear": {"direction": "output", "bits": [5, 6]}},
        "netnames": {"state": {"hide_name": 0, "bits": [7]}, "$tmp": {"hide_name": 1, "bits": [8]}},
        "cells": cells,
    }}}


def cell(kind, **connections):
    directions = {"Y": "output", "Q": "output"}
    return {"type": kind, "port_directions": {pin: directions.get(pin, "input") for pin in connections},
            "connections": {pin: [bit] for pin, bit in connections.items()}}


def test_gates_take_the_schematic_pin_order_and_supplies():
    text, counts = subcircuit(mapped({
        "a": cell("dffr", D="1", CLK=2, RN=3, Q=7),
        "b": cell("nand2", A=7, B=8, Y=5),
        "c": cell("inv", A=7, Y=6),
    }), PINS)
    lines = text.splitlines()
    assert lines[1] == ".subckt cicada_ctrl_gates VDD VSS CLK EN GEAR0 GEAR1"
    assert "xdffr_1 VDD VSS VDD CLK EN state dffr" in lines
    assert "xnand2_1 VDD VSS state n8 GEAR0 nand2" in lines
    assert "xinv_1 VDD VSS state GEAR1 inv" in lines
    assert counts == {"dffr": 1, "nand2": 1, "inv": 1}


def test_an_output_without_a_gate_fails():
    with pytest.raises(BenchError, match="GEAR1"):
        subcircuit(mapped({"b": cell("nand2", A=7, B=8, Y=5)}), PINS)


def test_a_foreign_cell_fails():
    with pytest.raises(BenchError, match="xor2"):
        subcircuit(mapped({"b": cell("xor2", A=7, B=8, Y=5)}), PINS)


def test_stimulus_is_fixed_and_drops_en_while_running():
    pairs = ctrl_gates.stimulus()
    assert pairs == ctrl_gates.stimulus()
    enables = [en for en, _ in pairs]
    assert enables[:2] == [0, 0]
    rises = [cycle for cycle in range(1, len(pairs)) if enables[cycle] and not enables[cycle - 1]]
    assert len(rises) == 2


def test_wave_moves_after_each_edge():
    text = ctrl_gates.wave([0, 1, 1, 0], 10e-9, 3.3)
    times = [float(word) for word in text.removeprefix("pwl(").removesuffix(")").split()[::2]]
    assert times == sorted(times)
    assert "1.6e-07 0" in text and "1.605e-07 3.3" in text
    assert "2.6e-07 3.3" in text and "2.605e-07 0" in text


def test_levels_between_the_rails_count_as_unknown():
    time = np.array([0.0, 1e-6])
    vectors = {"time": time}
    for name, level in zip(ctrl_gates.OUTPUTS, [3.3, 0.0, 1.6, 3.3, 0.1]):
        vectors[f"v({name})"] = np.full(2, level)
    outputs = ctrl_gates.gate_outputs(vectors, 1, 3.3)
    assert [outputs[name][0] for name in ctrl_gates.OUTPUTS] == [1, 0, None, 1, 0]
