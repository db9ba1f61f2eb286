import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model  # noqa: E402

VOLTS = [0.2 + 0.02 * k for k in range(25)]  # 0.2 to 0.68 V


# FIT

def test_fit_known_gains_and_floor():
    # floor falls linearly from +10 pA to -14 pA over the swing, so it averages -2 pA into the ramp
    floor = [10e-12 - 50e-12 * (v - 0.2) for v in VOLTS]
    sig = [f + 1.02 * 100e-9 for f in floor]
    amb = [f - 0.97 * 100e-9 for f in floor]
    params = model.fit_paths(VOLTS, floor, sig, amb)
    assert params["g_sig"] == pytest.approx(1.02, rel=1e-9)
    assert params["g_amb"] == pytest.approx(0.97, rel=1e-9)
    assert params["i_floor"] == pytest.approx(2e-12, rel=1e-6)


def test_fit_signs_kept_apart():
    # a path that pushes into the ramp and one that pulls from it; swapping them flips both gains
    floor = [0.0] * len(VOLTS)
    sig = [100e-9] * len(VOLTS)
    amb = [-50e-9] * len(VOLTS)
    forward = model.fit_paths(VOLTS, floor, sig, amb)
    swapped = model.fit_paths(VOLTS, floor, amb, sig)
    assert (forward["g_sig"], forward["g_amb"]) == pytest.approx((1.0, 0.5))
    assert (swapped["g_sig"], swapped["g_amb"]) == pytest.approx((-0.5, -1.0))


def test_fit_floor_lost_by_the_ramp_is_positive():
    floor = [-3e-12] * len(VOLTS)
    params = model.fit_paths(VOLTS, floor, floor, floor)
    assert params["i_floor"] == pytest.approx(3e-12)


def test_fit_short_sweep_fails():
    with pytest.raises(ValueError):
        model.fit_paths([0.2, 0.3], [0.0, 0.0], [1e-7, 1e-7], [-1e-7, -1e-7])


# MODEL OUTPUT

def test_parse_model_reads_every_current():
    text = "\n".join(f"f_model {i:e} {i * 1e12:.9e}" for i in model.CURRENTS) + "\nother line\n"
    found = model.parse_model(text)
    assert found[1e-9] == pytest.approx(1e3)
    assert found[1e-6] == pytest.approx(1e6)


def test_parse_model_missing_current_fails():
    text = "\n".join(f"f_model {i:e} 1.0e3" for i in model.CURRENTS[:-1])
    with pytest.raises(ValueError):
        model.parse_model(text)


@pytest.mark.parametrize("text", ["", "f_model 1e-9 nan", "f_model 1e-9 -5.0", "f_model abc 1.0"])
def test_parse_model_garbled_fails(text):
    with pytest.raises(ValueError):
        model.parse_model(text, currents=(1e-9,))


# AGREEMENT

def test_error_known_answer_both_orders():
    transistor = {1e-9: 1000.0, 1e-6: 1.0e6}
    high = {1e-9: 1010.0, 1e-6: 0.97e6}
    assert model.error_pct(high, transistor) == pytest.approx(3.0)
    low = {1e-9: 970.0, 1e-6: 1.01e6}
    assert model.error_pct(low, transistor) == pytest.approx(3.0)


def test_error_is_relative_to_the_transistor_channel():
    # 2.0 kHz against 1.0 kHz is 100% off, not 50%
    assert model.error_pct({1e-9: 2000.0}, {1e-9: 1000.0}) == pytest.approx(100.0)


def test_error_needs_the_same_currents():
    with pytest.raises(ValueError):
        model.error_pct({1e-9: 1000.0}, {1e-8: 1000.0})
    with pytest.raises(ValueError):
        model.error_pct({}, {})


def test_parse_model_matches_printed_currents_to_a_ppm():
    text = "f_model 1.000000e-09 1.0e3\nf_model 3.000000e-07 3.0e5\n"
    found = model.parse_model(text, currents=(3e-7, 1e-9))
    assert list(found) == [1e-9, 3e-7]
    with pytest.raises(ValueError):
        model.parse_model("f_model 1.1e-09 1.0e3\n", currents=(1e-9,))


def test_parse_model_curve_takes_any_currents_in_order():
    text = "f_model 3.162278e-09 3.1e3\nf_model 1.000000e-09 1.0e3\n"
    found = model.parse_model(text, currents=None)
    assert list(found) == [1e-9, 3.162278e-9]
    with pytest.raises(ValueError):
        model.parse_model("f_model 1.0e-09 1.0e3\n", currents=None)


# DEAD TIME

def test_dead_time_is_the_sum_of_the_three_delays():
    params = {"g_sig": 1.0, "g_amb": 1.0, "i_floor": 0.0, "c_ramp": 2e-12, "v_offset": 0.0, "v_step": 0.0,
              "t_rise": 11e-9, "t_fall": 7e-9, "t_hold": 10e-9}
    figures = model.parameter_figures(params)
    assert figures["dead_ns"] == pytest.approx(28.0)
    assert figures["t_rise_ns"] == pytest.approx(11.0)
    params["t_hold"] = 20e-9
    assert model.parameter_figures(params)["dead_ns"] == pytest.approx(38.0)


# LONG RECORDS

import model_curves  # noqa: E402

SIM_TEXT = """model_fit tt vdd=1.08: g_sig=1.0047, c_ramp_pf=2.0429
model_fit tt vdd=1.32: g_sig=1.0076, c_ramp_pf=2.0426
row model_agreement, met: 1 % (at most 2) at tt
Not a sign-off. Schematic of lfc_bias
"""


def test_parse_sim_reads_each_run():
    runs = model_curves.parse_sim(SIM_TEXT, "model_fit")
    assert list(runs) == ["tt vdd=1.08", "tt vdd=1.32"]
    assert runs["tt vdd=1.32"]["g_sig"] == pytest.approx(1.0076)


def test_parse_sim_other_bench_or_nothing_fails():
    with pytest.raises(ValueError):
        model_curves.parse_sim(SIM_TEXT, "model")
    with pytest.raises(ValueError):
        model_curves.parse_sim("model_fit tt: g_sig=abc\n", "model_fit")


def test_parameters_scale_to_si_and_need_every_one():
    figures = {"g_sig": 1.0, "g_amb": 1.01, "i_floor_pa": -2.0, "c_ramp_pf": 2.0, "v_offset_mv": -0.5,
               "v_step_mv": -3.0, "t_rise_ns": 18.0, "t_fall_ns": 6.0, "t_hold_ns": 27.0}
    params = model_curves.parameters(figures)
    assert params["c_ramp"] == pytest.approx(2e-12)
    assert params["i_floor"] == pytest.approx(-2e-12)
    assert params["t_hold"] == pytest.approx(27e-9)
    del figures["v_step_mv"]
    with pytest.raises(ValueError):
        model_curves.parameters(figures)


# SLEEP MODE

import shutil  # noqa: E402
import subprocess  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_sleep_bench(folder, model_source):
    binary = os.path.join(folder, "sleep_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "sleep_tb", "-o", binary, model_source,
                    os.path.join(ROOT, "benches", "model", "sleep_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120)


def test_sleep_bench_passes_on_the_model(tmp_path):
    result = run_sleep_bench(str(tmp_path), os.path.join(ROOT, "rtl", "lfc_channel_model.sv"))
    assert result.returncode == 0, result.stdout
    assert "sleep_tb failures 0 pulses 4" in result.stdout


def test_sleep_bench_catches_a_model_with_no_wake_delay(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    patch = os.path.join(ROOT, "tests", "cases", "model_no_wake_delay.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=copy, check=True)
    result = run_sleep_bench(str(tmp_path), str(copy / "rtl" / "lfc_channel_model.sv"))
    assert result.returncode != 0
    assert "FAIL after the wake-up" in result.stdout
