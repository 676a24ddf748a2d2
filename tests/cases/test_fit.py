"""Cases for the model's fit."""

import math

import numpy as np
import pytest

from radial_trip.fit import (
    FitError,
    PARAMETERS,
    decision_time,
    delay_error,
    edge_rate,
    model_card,
    samples_above,
    supply_current,
    two_poles,
)
from radial_trip.measure import read_figures

NS = 1e-9
MHZ = 1e6


def response(freq, gain, pole1, pole2):
    value = gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))
    return value.real, value.imag


FREQ = np.logspace(5, 10, 101)


# two poles
def test_two_poles_known_answer():
    gain, pole1, pole2 = two_poles(FREQ, *response(FREQ, 110.0, 25 * MHZ, 180 * MHZ))
    assert gain == pytest.approx(110.0, rel=0.01)
    assert pole1 == pytest.approx(25 * MHZ, rel=0.03)
    assert pole2 == pytest.approx(180 * MHZ, rel=0.03)


def test_two_poles_tells_a_factor_of_two():
    _, pole1, pole2 = two_poles(FREQ, *response(FREQ, 110.0, 50 * MHZ, 180 * MHZ))
    assert pole1 == pytest.approx(50 * MHZ, rel=0.03)
    assert pole2 == pytest.approx(180 * MHZ, rel=0.03)


def test_two_poles_come_out_in_order_either_way():
    first = two_poles(FREQ, *response(FREQ, 80.0, 300 * MHZ, 20 * MHZ))
    second = two_poles(FREQ, *response(FREQ, 80.0, 20 * MHZ, 300 * MHZ))
    assert first == pytest.approx(second, rel=1e-6)
    assert first[1] < first[2]


def test_two_poles_refuses_an_inverted_response():
    real, imag = response(FREQ, 110.0, 25 * MHZ, 180 * MHZ)
    with pytest.raises(FitError, match="not in phase"):
        two_poles(FREQ, -real, -imag)


def test_two_poles_refuses_garbled_or_short_input():
    real, imag = response(FREQ, 110.0, 25 * MHZ, 180 * MHZ)
    with pytest.raises(FitError, match="differ in length"):
        two_poles(FREQ, real[:-1], imag)
    with pytest.raises(FitError):
        two_poles(FREQ[:3], real[:3], imag[:3])
    real[40] = math.nan
    with pytest.raises(FitError, match="non-finite"):
        two_poles(FREQ, real, imag)


def test_two_poles_needs_the_roll_off_in_range():
    narrow = np.logspace(5, 6, 11)
    with pytest.raises(FitError, match="does not fall"):
        two_poles(narrow, *response(narrow, 110.0, 25 * MHZ, 180 * MHZ))


# edge rate
def test_edge_rate_known_answer_both_ways():
    time = np.linspace(0, 10 * NS, 201)
    rising = np.clip((time - 2 * NS) * 0.4e9, 0, 1.6) - 0.8
    assert edge_rate(time, rising, True) == pytest.approx(0.4e9, rel=1e-6)
    assert edge_rate(time, -rising, False) == pytest.approx(0.4e9, rel=1e-6)


def test_edge_rate_refuses_the_wrong_direction():
    time = np.linspace(0, 10 * NS, 201)
    rising = np.clip((time - 2 * NS) * 0.4e9, 0, 1.6) - 0.8
    with pytest.raises(FitError, match="falling edge moves"):
        edge_rate(time, rising, False)


# decision time
def test_decision_time_known_answer():
    time = np.linspace(0, 20 * NS, 2001)
    chain = np.clip((time - 5 * NS) * 0.5e9, -1, 1)
    out = np.where(time > 8 * NS, 3.3, 0.0)
    assert decision_time(time, chain, out, 1.65, True) == pytest.approx(3 * NS, abs=0.02 * NS)


def test_decision_time_refuses_an_output_that_stays():
    time = np.linspace(0, 20 * NS, 2001)
    chain = np.clip((time - 5 * NS) * 0.5e9, -1, 1)
    with pytest.raises(FitError, match="out does not rise"):
        decision_time(time, chain, np.zeros_like(time), 1.65, True)


# supply current
def test_supply_current_reads_the_named_figure():
    figures = {"iq_a": 4.48e-4, "istandby_a": 3.4e-11}
    assert supply_current(figures, "iq_a") == pytest.approx(4.48e-4)
    assert supply_current(figures, "istandby_a") == pytest.approx(3.4e-11)


def test_supply_current_refuses_a_missing_figure():
    with pytest.raises(FitError, match="no istandby_a"):
        supply_current({"iq_a": 4.48e-4}, "istandby_a")


def test_supply_current_refuses_a_garbled_or_reversed_figure():
    for value in (math.nan, math.inf, 0.0, -2e-11):
        with pytest.raises(FitError, match="not a positive current"):
            supply_current({"istandby_a": value}, "istandby_a")


def test_supply_current_from_a_log(tmp_path):
    log = tmp_path / "standby.log"
    log.write_text("No. of Data Rows : 1\nistandby_a = 3.4201987650e-11\n")
    assert supply_current(read_figures(log), "istandby_a") == pytest.approx(3.4201987650e-11)
    log.write_text("No. of Data Rows : 1\nistandby_a = nan\n")
    with pytest.raises(FitError, match="no istandby_a"):
        supply_current(read_figures(log), "istandby_a")


def test_standby_figure_from_the_standby_log(tmp_path):
    log = tmp_path / "standby.log"
    log.write_text("standby_ua = 9.0256e-04\nstandby_bias_on_ua = 10.001\n")
    assert supply_current(read_figures(log), "standby_ua") == pytest.approx(9.0256e-04)
    log.write_text("standby_ua = -1.2e-06\n")
    with pytest.raises(FitError, match="not a positive current"):
        supply_current(read_figures(log), "standby_ua")


# samples above a level
def test_samples_above_counts_the_grid():
    time = np.array([0.0, 10 * NS, 10.5 * NS, 20 * NS])
    out = np.array([0.0, 0.0, 3.3, 3.3])
    # grid 0 to 20 ns in 1 ns: samples at 11 to 20 ns are high
    assert samples_above(time, out, 1.65, 0.0, 20 * NS, NS) == 10
    assert samples_above(time, out, 1.65, 0.0, 10 * NS, NS) == 0


def test_samples_above_sees_a_pulse_between_grid_points_only_on_the_grid():
    time = np.array([0.0, 4.2 * NS, 4.25 * NS, 4.75 * NS, 4.8 * NS, 10 * NS])
    out = np.array([0.0, 0.0, 3.3, 3.3, 0.0, 0.0])
    assert samples_above(time, out, 1.65, 0.0, 10 * NS, NS) == 0
    # 4.3 to 4.7 ns
    assert samples_above(time, out, 1.65, 0.0, 10 * NS, 0.1 * NS) == 5


def test_samples_above_refuses_a_short_or_garbled_record():
    time = np.linspace(0, 10 * NS, 11)
    out = np.zeros_like(time)
    with pytest.raises(FitError, match="truncated"):
        samples_above(time, out, 1.65, 0.0, 20 * NS, NS)
    with pytest.raises(FitError, match="differ in length"):
        samples_above(time, out[:-1], 1.65, 0.0, 10 * NS, NS)
    out[3] = math.nan
    with pytest.raises(FitError, match="non-finite"):
        samples_above(time, out, 1.65, 0.0, 10 * NS, NS)
    with pytest.raises(FitError, match="no grid"):
        samples_above(time, np.zeros_like(time), 1.65, 5 * NS, 5 * NS, NS)


# delay error
def test_delay_error_takes_the_worse_edge_in_either_order():
    transistor = {"rise": 8.0 * NS, "fall": 10.0 * NS}
    assert delay_error({"rise": 9.0 * NS, "fall": 10.5 * NS}, transistor) == pytest.approx(12.5)
    assert delay_error({"rise": 8.2 * NS, "fall": 7.0 * NS}, transistor) == pytest.approx(30.0)


def test_delay_error_is_relative_to_the_transistors():
    # a model twice as slow is 100 %, half as slow is 50 %
    assert delay_error({"rise": 2.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0}) == pytest.approx(100)
    assert delay_error({"rise": 0.5, "fall": 1.0}, {"rise": 1.0, "fall": 1.0}) == pytest.approx(50)


def test_delay_error_refuses_missing_or_garbled_delays():
    with pytest.raises(FitError, match="no fall delay"):
        delay_error({"rise": 1.0}, {"rise": 1.0, "fall": 1.0})
    with pytest.raises(FitError, match="positive and finite"):
        delay_error({"rise": math.nan, "fall": 1.0}, {"rise": 1.0, "fall": 1.0})
    with pytest.raises(FitError, match="positive and finite"):
        delay_error({"rise": 1.0, "fall": 1.0}, {"rise": -1.0, "fall": 1.0})


# model card
def test_model_card_holds_every_parameter():
    values = {key: index + 1.0 for index, key in enumerate(PARAMETERS)}
    card = model_card("fitted", values)
    assert card.startswith(".model fitted radial_trip_model ")
    for key in PARAMETERS:
        assert f" {key}={values[key]:.6g}" in card


def test_model_card_carries_the_supply_currents():
    values = {key: 1.0 for key in PARAMETERS}
    values.update(iq=4.4823e-4, istandby=3.4202e-11)
    card = model_card("fitted", values)
    assert " iq=0.00044823" in card
    assert " istandby=3.4202e-11" in card
    # read back as check_card does
    assert float(card.split(" istandby=")[1].split()[0]) == pytest.approx(3.4202e-11)


def test_model_card_refuses_a_missing_or_garbled_value():
    values = {key: 1.0 for key in PARAMETERS}
    del values["pole2"]
    with pytest.raises(FitError, match="pole2"):
        model_card("fitted", values)
    values["pole2"] = math.inf
    with pytest.raises(FitError, match="pole2"):
        model_card("fitted", values)
    values["pole2"] = 1.0
    del values["istandby"]
    with pytest.raises(FitError, match="istandby"):
        model_card("fitted", values)
    values["istandby"] = math.nan
    with pytest.raises(FitError, match="istandby"):
        model_card("fitted", values)
