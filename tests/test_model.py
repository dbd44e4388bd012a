import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from turnphase.model import (FINE_TOP, ModelError, edge_jitter, fit_filter, filter_response, pair_error,
                             placement_sensitivity, rc_phase_error, read_parameters, search_pick, search_residual,
                             temperature_coefficient, write_parameters)

HELD = {"sensing": "b/12", "reference": "b/12"}


def channel(trip=0.0, t0=10e-9, k=0.0, offset=0.0):
    return {"filter": {"f0_hz": 1e6, "q": 2.0, "gain": 3.0, "excess_delay_s": 0.0}, "offset_v": offset, "held_code": "b/12",
            "codes": {"b/12": {"trip_v": trip, "t0_s": t0, "k_v": k}},
            "noise": {"density_v_per_rthz": 10e-9, "band_hz": 1e8}}


def pair(sensing=None, reference=None):
    return {"tone_hz": 1e6, "channels": {"sensing": sensing or channel(), "reference": reference or channel()}}


def test_identical_channels_read_no_error():
    same = channel(trip=1e-3, t0=12e-9, k=0.2e-3, offset=0.5e-3)
    assert pair_error(pair(same, copy.deepcopy(same)), 0.1, 0.1, HELD) == pytest.approx(0.0, abs=1e-12)
    assert pair_error(pair(same, copy.deepcopy(same)), 0.1, 0.1, HELD, vref_shift=0.0) == pytest.approx(0.0, abs=1e-12)


def test_later_sensing_edge_reads_low():
    # 2 ns at 1 MHz is 0.72 deg, and a later sensing edge reads as a smaller phase difference
    error = pair_error(pair(channel(t0=12e-9), channel(t0=10e-9)), 0.1, 0.1, HELD)
    assert error == pytest.approx(-0.72, abs=1e-9)


def test_swapped_channels_flip_the_sign():
    sensing, reference = channel(trip=1e-3, t0=11e-9), channel(trip=-0.5e-3, t0=10e-9, offset=0.3e-3)
    forward = pair_error(pair(sensing, reference), 0.1, 0.1, HELD)
    backward = pair_error(pair(reference, sensing), 0.1, 0.1, HELD)
    assert forward == pytest.approx(-backward, abs=1e-12)
    assert abs(forward) > 0.1


def test_unequal_amplitudes_with_a_known_trip():
    # trip 1 mV at a gain of 3: the 40 mVpk edge trails by asin(1/120) = 0.477469 deg, the 150 mVpk one by
    # asin(1/450) = 0.127324 deg
    tripped = pair(channel(trip=1e-3), channel(trip=1e-3))
    assert pair_error(tripped, 0.04, 0.15, HELD) == pytest.approx(0.127324 - 0.477469, abs=2e-6)
    assert pair_error(tripped, 0.15, 0.04, HELD) == pytest.approx(0.477469 - 0.127324, abs=2e-6)


def test_threshold_shift_and_offset():
    # vref 3 mV above vcm on the sensing side and below on the reference side, at 300 mVpk on the filter output
    shifted = pair_error(pair(), 0.1, 0.1, HELD, vref_shift=3e-3)
    assert shifted == pytest.approx(-2 * math.degrees(math.asin(0.01)), abs=1e-9)
    # an op-amp output offset of +3 mV on the sensing side moves its edge earlier
    assert pair_error(pair(channel(offset=3e-3)), 0.1, 0.1, HELD) == pytest.approx(math.degrees(math.asin(0.01)), abs=1e-9)


def test_dynamic_lag_acts_as_a_trip():
    # k / slope is the time the tone takes to climb k volts, so k alone matches a trip of k to first order
    lagged = pair_error(pair(channel(k=1e-3)), 0.04, 0.04, HELD)
    tripped = pair_error(pair(channel(trip=1e-3)), 0.04, 0.04, HELD)
    assert lagged == pytest.approx(tripped, rel=1e-3)
    assert lagged == pytest.approx(-0.477469, abs=1e-3)


@pytest.mark.parametrize("excess", [0.0, 2.5e-9])
def test_filter_fit_recovers_its_figures(excess):
    truth = {"f0_hz": 1.037e6, "q": 1.93, "gain": 2.94, "excess_delay_s": excess}
    frequency = np.logspace(5.7, 6.3, 25)
    fitted = fit_filter(frequency, filter_response(truth, frequency))
    for key in ("f0_hz", "q", "gain"):
        assert fitted[key] == pytest.approx(truth[key], rel=1e-3)
    assert fitted["excess_delay_s"] == pytest.approx(excess, abs=1e-12)


def test_excess_delay_is_a_delay():
    # 1 ns more in the sensing filter reads as 0.36 deg less
    slow = channel()
    slow["filter"]["excess_delay_s"] = 1e-9
    assert pair_error(pair(slow, channel()), 0.1, 0.1, HELD) == pytest.approx(-0.36, abs=1e-9)


def test_filter_phase_difference():
    # two filters 1% apart in f0 at Q 2: d(arg H)/d(f0/f0) = 2Q rad at the centre, 2.29 deg
    low, high = channel(), channel()
    high["filter"]["f0_hz"] = 1.01e6
    error = pair_error(pair(high, low), 0.1, 0.1, HELD)
    assert error == pytest.approx(math.degrees(math.atan(2 * (1.01 - 1 / 1.01))), abs=1e-9)
    assert error == pytest.approx(2.28, abs=0.02)


def band_pass_phase(f0, q, frequency=1e6):
    return math.degrees(-math.atan(q * (frequency / f0 - f0 / frequency)))


def test_rc_difference_at_the_centre():
    # 0.1 % more RC puts the tone 0.1 % above the sensing filter's centre: atan(2 Q (0.001)) lag, 0.229 deg at Q 2
    centred = channel()["filter"]
    error = rc_phase_error(centred, 1e6, 1e-3)
    assert error == pytest.approx(band_pass_phase(1e6 / 1.001, 2.0), abs=1e-9)
    assert error == pytest.approx(-0.2291, abs=2e-4)
    assert rc_phase_error(centred, 1e6, -1e-3) == pytest.approx(0.2291, abs=2e-4)


def test_rc_difference_off_the_centre():
    # at f0 = 805 khz the slope against ln f0 is Q (x + 1/x) / (1 + Q^2 (x - 1/x)^2) rad with x = f / f0, 2.32 at Q 2
    low = {"f0_hz": 805e3, "q": 2.0, "gain": 3.0, "excess_delay_s": 3e-9}
    error = rc_phase_error(low, 1e6, 1e-3)
    assert error == pytest.approx(band_pass_phase(805e3 / 1.001, 2.0) - band_pass_phase(805e3, 2.0), abs=1e-9)
    assert error == pytest.approx(-math.degrees(2.3202 * math.log(1.001)), rel=5e-3)
    # gain and excess delay are the same in both channels and drop out
    assert rc_phase_error({**low, "gain": 2.0, "excess_delay_s": 0.0}, 1e6, 1e-3) == pytest.approx(error, abs=1e-12)


def test_rc_difference_is_the_model_pair_error():
    sensing, reference = channel(), channel()
    sensing["filter"]["f0_hz"] = 1e6 / 1.001
    assert pair_error(pair(sensing, reference), 0.1, 0.1, HELD) == pytest.approx(rc_phase_error(channel()["filter"], 1e6, 1e-3), abs=1e-12)


def test_temperature_coefficient():
    assert temperature_coefficient(0.514e-3, 1.22e-6, 30.0, 30.0) == pytest.approx(0.514e-3, rel=1e-12)
    # at -20 c: (0.514e-3 - 2 x 1.22e-6 x 50) / (1 - 0.0257 + 0.00305)
    assert temperature_coefficient(0.514e-3, 1.22e-6, 30.0, -20.0) == pytest.approx(0.392e-3 / 0.97735, rel=1e-9)
    assert temperature_coefficient(-1e-3, 0.0, 25.0, 25.0) == pytest.approx(-1e-3)


def test_placement_per_kelvin():
    # 0.5e-3 of RC per kelvin is half the 0.1 % step to first order
    figures = placement_sensitivity(channel()["filter"], 1e6, 0.5e-3)
    assert figures["per_rc_step_deg"] == pytest.approx(-0.2291, abs=2e-4)
    assert figures["per_kelvin_deg"] == pytest.approx(0.5 * figures["per_rc_step_deg"], rel=2e-3)


@pytest.mark.parametrize("fraction", [-1.0, -2.0, float("nan"), float("inf")])
def test_impossible_rc_difference_fails(fraction):
    with pytest.raises(ModelError, match="RC difference"):
        rc_phase_error(channel()["filter"], 1e6, fraction)


def test_impossible_temperature_coefficient_fails():
    with pytest.raises(ModelError, match="no temperature coefficient"):
        temperature_coefficient(float("nan"), 0.0, 30.0, 27.0)
    with pytest.raises(ModelError, match="no temperature coefficient"):
        temperature_coefficient(-0.1, 0.0, 30.0, 40.0)


def test_jitter_is_noise_over_slope():
    # 100 uV rms over 0.1 V x 3 x 2 pi x 1 MHz, in degrees
    assert edge_jitter(pair(), "sensing", 0.1, "b/12") == pytest.approx(360e6 * 1e-4 / (0.3 * 2 * math.pi * 1e6), rel=1e-9)


def test_search_picks_the_first_code_at_or_below_zero():
    codes = np.arange(32)
    assert search_pick(1.0 - 0.4 * codes, 1.0 + 0.4 * codes) == ("a", 3, False)
    assert search_residual(1.0 - 0.4 * codes, 1.0 + 0.4 * codes) == pytest.approx(-0.2)
    assert search_pick(-1.0 - 0.4 * codes, -1.0 + 0.4 * codes) == ("b", 2, False)
    assert search_residual(-1.0 - 0.4 * codes, -1.0 + 0.4 * codes) == pytest.approx(-0.2)
    assert search_pick(-6.0 - 0.4 * codes, -6.0 + 0.4 * codes) == ("b", 15, False)
    assert search_pick(-11.0 - 0.4 * codes, -11.0 + 0.4 * codes) == ("b", 27, False)
    assert search_pick(-20.0 - 0.4 * codes, -20.0 + 0.4 * codes) == ("b", 31, True)
    assert search_pick(20.0 - 0.4 * codes, 20.0 + 0.4 * codes) == ("a", 31, True)
    assert search_pick(0.0 - 0.4 * codes, 0.0 + 0.4 * codes) == ("b", 0, False)


def graded(scale=1.0):
    """Trip shifts against code as the string grades them, at the comparator: even on the steepest die to code
    19, even on the flattest to the top fine code 26, then five coarse steps."""
    steps = np.concatenate([np.full(19, 0.73), np.full(7, 1.08), np.full(5, 1.77)]) * scale
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_search_pick_reads_where_the_logic_reads():
    logic = (Path(__file__).resolve().parent.parent / "rtl" / "trim_search.sv").read_text()
    found = re.search(r"parameter int FINE_TOP = (\d+)", logic)
    assert found, "rtl/trim_search.sv no longer names FINE_TOP"
    assert int(found[1]) == FINE_TOP


@pytest.mark.parametrize("scale", [0.9, 1.0, 1.1])
def test_search_stops_past_every_code_of_the_grading(scale):
    # an offset just past each code's trip stops exactly there on either well, through the jumps to B/26 and B/13
    shift = graded(scale)
    for code in range(1, 32):
        offset = shift[code] - 0.05
        assert search_pick(offset - shift, offset + shift) == ("a", code, False)
        assert search_residual(offset - shift, offset + shift) == pytest.approx(-0.05)
        offset = -shift[code - 1] - 0.05
        assert search_pick(offset - shift, offset + shift) == ("b", code - 1, False)
        assert search_residual(offset - shift, offset + shift) == pytest.approx(-0.05)


def test_search_residual_is_within_a_step_across_the_range():
    shift = graded()
    for offset in np.linspace(-shift[31] + 0.01, shift[31] - 0.01, 2001):
        well, code, saturated = search_pick(offset - shift, offset + shift)
        residual = search_residual(offset - shift, offset + shift)
        # well a stops past the step into its code, well b below the step out of it
        step = shift[code] - shift[code - 1] if well == "a" else shift[code + 1] - shift[code]
        assert not saturated
        assert -step <= residual <= 0.0
        assert well == ("a" if offset > 0 else "b")


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    write_parameters(pair(), path)
    assert read_parameters(path) == {**pair(), "file": str(path)}


@pytest.mark.parametrize("text, message", [
    (None, "no such parameter file"),
    ("{tone_hz: 1e6", "not JSON"),
    ("garble", "not JSON"),
])
def test_unreadable_files_fail(tmp_path, text, message):
    path = tmp_path / "model_parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message) as raised:
        read_parameters(path)
    assert str(path) in str(raised.value)


def broken(change):
    parameters = pair()
    change(parameters)
    return parameters


@pytest.mark.parametrize("parameters, message", [
    (broken(lambda p: p["channels"]["reference"]["filter"].update(q="2")), r"channels.reference.filter: key 'q' is not a number"),
    (broken(lambda p: p["channels"]["sensing"].pop("offset_v")), r"channels.sensing: key 'offset_v' is missing"),
    (broken(lambda p: p.pop("tone_hz")), r"key 'tone_hz' is missing"),
    (broken(lambda p: p["channels"]["sensing"]["filter"].update(q=0)), r"key 'q' must be positive"),
    (broken(lambda p: p["channels"]["sensing"]["filter"].update(f0_hz=-1e6)), r"key 'f0_hz' must be positive"),
    (broken(lambda p: p["channels"]["sensing"]["filter"].pop("excess_delay_s")), r"key 'excess_delay_s' is missing"),
    (broken(lambda p: p["channels"]["sensing"]["codes"]["b/12"].pop("k_v")), r"codes.b/12: key 'k_v' is missing"),
    (broken(lambda p: p["channels"]["sensing"].update(held_code="a/3")), r"held_code 'a/3' has no figures"),
])
def test_bad_parameters_fail(tmp_path, parameters, message):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ModelError, match=message) as raised:
        read_parameters(path)
    assert str(path) in str(raised.value)


def test_trip_beyond_the_tone_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    write_parameters(pair(channel(trip=0.2)), path)
    with pytest.raises(ModelError, match=r"channels.sensing.codes.b/12: key 'trip_v' .* beyond its peak") as raised:
        pair_error(read_parameters(path), 0.05, 0.05, HELD)
    assert str(path) in str(raised.value)


def test_unknown_code_fails():
    with pytest.raises(ModelError, match="channels.sensing.codes: no figures for code a/3"):
        pair_error(pair(), 0.1, 0.1, {"sensing": "a/3", "reference": "b/12"})
