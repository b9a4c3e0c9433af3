import tomllib

import pytest

from cicada_lift.park_levels import NAMES, LevelError, read_levels, render

CORNERS = [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
           {"name": "ss_cold", "process": "ss", "vdd": 3.0, "temp": 0, "res": "low", "cap": "low"}]


def write_log(path, skip=()):
    lines = ["Using SPARSE 1.3 as Direct Linear Solver"]
    lines += [f"park_{name} = {3.0 + 0.1 * index:.6g}" for index, name in enumerate(NAMES) if name not in skip]
    lines.append("ngspice-45 done")
    path.write_text("\n".join(lines) + "\n")


def test_levels_are_read_from_the_log(tmp_path):
    write_log(tmp_path / "run.log")
    levels = read_levels(tmp_path / "run.log")
    assert levels["park_vd"] == 3.0
    assert levels["park_vm"] == pytest.approx(3.0 + 0.1 * (len(NAMES) - 1))


def test_a_missing_level_is_an_error(tmp_path):
    write_log(tmp_path / "run.log", skip=("m6u",))
    with pytest.raises(LevelError, match="m6u"):
        read_levels(tmp_path / "run.log")


def test_rendered_corners_read_back(tmp_path):
    write_log(tmp_path / "run.log")
    levels = read_levels(tmp_path / "run.log")
    text = render(CORNERS, {"tt": levels, "ss_cold": levels}, "make park-levels")
    corners = tomllib.loads(text)["corner"]
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold"]
    assert corners[1]["cap"] == "low"
    assert corners[0]["params"]["park_n1"] == 3.1
    assert len(corners[0]["params"]) == len(NAMES)
