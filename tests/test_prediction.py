"""Trim prediction check against a sweep."""

import pathlib

import numpy as np
import pytest

from benches.prediction import main, prediction_error, read_sweep
from trim import TrimError
from trim.netlist import load_network
from trim.procedure import predict

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "trim_netlists"


@pytest.fixture(scope="module")
def network():
    return load_network(CASES)


def write_sweep(path, values, skip=None, extra=""):
    lines = ["* trim sweep log", "range_down_mv = 70"]
    lines += [f"sweep_{code} = {value:.8f}" for code, value in enumerate(values) if code != skip]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_model_sweep_has_no_error(network):
    print("checking a sweep that the model made itself")
    swept = predict(network, 1.5e-3)
    worst, _ = prediction_error(network, swept)
    assert worst < 1e-6


def test_scaled_steps_show_at_the_far_codes(network):
    print("checking steps 2 % larger than the model's")
    model = predict(network, 0.0)
    swept = model[16] + 1.02 * (model - model[16])
    worst, error = prediction_error(network, swept)
    expected = 0.02 * max(abs(model[0] - model[16]), abs(model[31] - model[16]))
    assert worst == pytest.approx(expected, rel=0.05)
    assert abs(error[16]) < 1e-9
    assert abs(error[1]) < abs(error[0]) and abs(error[30]) < abs(error[31])


def test_read_sweep_in_any_order(tmp_path):
    values = 1.13 + 0.0044 * np.arange(32)
    path = tmp_path / "run.log"
    lines = [f"sweep_{code} = {values[code]:.8f}" for code in reversed(range(32))]
    path.write_text("\n".join(lines) + "\n")
    assert np.allclose(read_sweep(path), values)


@pytest.mark.parametrize("case", ["missing", "duplicate", "garbled"])
def test_read_sweep_fails_on_a_bad_log(tmp_path, case):
    values = 1.13 + 0.0044 * np.arange(32)
    if case == "missing":
        path = write_sweep(tmp_path / "run.log", values, skip=7)
    elif case == "duplicate":
        path = write_sweep(tmp_path / "run.log", values, extra="sweep_3 = 1.14\n")
    else:
        path = write_sweep(tmp_path / "run.log", values, extra="sweep_40 = 1.14\n")
    with pytest.raises(TrimError):
        read_sweep(path)


def test_command_fails_without_a_log(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    assert "prediction_mv" not in capsys.readouterr().out
