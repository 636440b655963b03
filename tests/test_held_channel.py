# ==============================================================================
# test_held_channel.py    Held calibration outputs and the run temperature
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from measure.channel import Channel, held_logic
from measure.session import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def table_of(line):
    return line.split('table_values="')[1].rstrip('")')


@pytest.mark.parametrize("code, bits", [(19, "10011"), (6, "00110")])
def test_held_outputs_in_port_order(code, bits):
    table = table_of(held_logic(code))
    levels = [table[i:i + 16] for i in range(0, len(table), 16)]
    assert len(table) == 9 * 16
    assert all(level == level[0] * 16 for level in levels)
    # error, finished, neg, pos, then code4 to code0
    assert "".join(level[0] for level in levels) == "0100" + bits


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        held_logic(code)


def load_calibration_bench():
    spec = importlib.util.spec_from_file_location("calibration_bench", ROOT / "benches" / "calibration.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("calibrated, run", [(27.0, 125.0), (-40.0, 125.0), (125.0, -40.0), (60.0, -40.0)])
def test_far_end_of_the_range(calibrated, run):
    assert load_calibration_bench().far_end(calibrated) == run


def channel_with_log(tmp_path, text, temperature):
    channel = Channel.__new__(Channel)
    channel.log = tmp_path / "run.log"
    channel.log.write_text(text)
    channel.temperature = temperature
    return channel


def test_reported_temperature_is_accepted(tmp_path):
    line = "stdout Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    channel_with_log(tmp_path, line, 125.0)._check_temperature()
    channel_with_log(tmp_path, line * 3, 125.0)._check_temperature()


@pytest.mark.parametrize("text", [
    "stdout Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
    "stdout Circuit: ovemeta\n",
    "stdout Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    "stdout Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
    "stdout Doing analysis at TEMP = x125 and TNOM = 27\n",
])
def test_other_or_missing_temperature_fails(tmp_path, text):
    channel = channel_with_log(tmp_path, text, 125.0)
    with pytest.raises(SimulationError):
        channel._check_temperature()
