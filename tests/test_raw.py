import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cicada_lift import raw
from cicada_lift.measure import settling_time

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_rc_step_from_ngspice(rc_raw):
    vectors = raw.read(rc_raw)
    time, out = vectors["time"], raw.voltage(vectors, "out")
    assert settling_time(time, out, 1.001e-6, 8e-6, 10.0) == pytest.approx(math.log(50) * 1e-6, rel=0.02)


def test_truncated_raw_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 800])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


def test_garbled_and_empty_raw_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(empty)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\n")
    with pytest.raises(raw.RawError):
        raw.read(garbled)


def test_missing_node_fails(rc_raw):
    with pytest.raises(raw.RawError):
        raw.voltage(raw.read(rc_raw), "nowhere")
