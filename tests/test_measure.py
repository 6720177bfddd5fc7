import numpy as np
import pytest

from basefetnet import measure
from basefetnet.measure import MeasureError


# CROSSINGS

def test_rising_crossing_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = [0.0, 0.2, 1.0, 1.8]
    # 0.9 V lies 0.7 of the way from 0.2 V to 1.0 V
    assert measure.crossing(time, wave, 0.9, "rise") == pytest.approx(1.875)


def test_falling_crossing_between_samples():
    time = [0.0, 1e-12, 3e-12]
    wave = [1.8, 1.5, 0.3]
    assert measure.crossing(time, wave, 0.9, "fall") == pytest.approx(2e-12)


def test_crossing_takes_the_first_in_its_direction():
    time = [0, 1, 2, 3, 4]
    wave = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossing(time, wave, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing(time, wave, 0.5, "fall") == pytest.approx(1.5)
    assert measure.crossing(time, wave, 0.5, "rise", start=1.2) == pytest.approx(2.5)


def test_crossing_from_a_start_between_samples():
    # From 0.5 on the wave starts at 0.5 V, below 0.6 V, and reaches it at 0.6
    assert measure.crossing([0, 1], [0, 1], 0.6, "rise", start=0.5) == pytest.approx(0.6)
    # Already past the level at the start, so a rising crossing is never found
    with pytest.raises(MeasureError, match="never rises"):
        measure.crossing([0, 1], [0, 1], 0.4, "rise", start=0.5)


def test_waveform_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never falls through 0.9"):
        measure.crossing([0, 1, 2], [1.8, 1.2, 0.95], 0.9, "fall")


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError, match="not finite"):
        measure.crossing([0, 1], [0, np.nan], 0.5, "rise")
    with pytest.raises(MeasureError, match="does not increase"):
        measure.crossing([0, 1, 1], [0, 0.5, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="matching"):
        measure.crossing([0, 1], [0, 0.5, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="edge"):
        measure.crossing([0, 1], [0, 1], 0.5, "up")


# DELAY AND SLEW

def test_delay_of_an_inverting_edge():
    time = np.array([0, 10, 20, 30, 40]) * 1e-12
    vin = [0.0, 0.9, 1.8, 1.8, 1.8]
    vout = [1.8, 1.8, 1.2, 0.6, 0.0]
    # Input crosses 0.9 V at 10 ps, output at 25 ps
    assert measure.delay(time, vin, vout, 0.9, 0.9, "rise", "fall") == pytest.approx(15e-12)


def test_negative_delay_is_kept():
    time = [0, 1, 2, 3]
    vin = [0, 0, 0.5, 1.0]
    vout = [0, 0.6, 1.0, 1.0]
    assert measure.delay(time, vin, vout, 0.5, 0.5, "rise", "rise") == pytest.approx(5 / 6 - 2)


def test_transition_of_rising_and_falling_edges():
    time = [0.0, 1.0, 2.0]
    rising = [0.0, 0.9, 1.8]
    falling = [1.8, 0.9, 0.0]
    # 0.36 V and 1.44 V are 20% and 80% of 1.8 V: 0.4 and 1.6 on a straight edge
    assert measure.transition(time, rising, 0.36, 1.44, "rise") == pytest.approx(1.2)
    assert measure.transition(time, falling, 0.36, 1.44, "fall") == pytest.approx(1.2)
    with pytest.raises(MeasureError, match="not below"):
        measure.transition(time, rising, 1.44, 0.36, "rise")


def test_transition_that_stops_short_fails():
    with pytest.raises(MeasureError, match="never rises through 1.44"):
        measure.transition([0, 1, 2], [0, 0.9, 1.2], 0.36, 1.44, "rise")


def test_ramp_time_from_slew():
    assert measure.ramp_time(0.6e-9, 0.2, 0.8) == pytest.approx(1e-9)
    assert measure.ramp_time(0.6e-9, 0.2, 0.8, derate=0.5) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        measure.ramp_time(0.6e-9, 0.8, 0.2)
    with pytest.raises(MeasureError):
        measure.ramp_time(0.0, 0.2, 0.8)


def test_settle_time_interpolates_into_the_band():
    time = [0, 1, 2, 3]
    wave = [0.0, 1.0, 1.7, 1.8]
    # Band 1.8 +- 0.18 V is entered between 1 and 2, where the wave passes 1.62 V
    assert measure.settle_time(time, wave, 1.8, 0.18) == pytest.approx(1 + 0.62 / 0.7)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(time, [0, 1, 1.7, 1.5], 1.8, 0.18)


def test_settle_time_after_overshoot():
    time = [0, 1, 2, 3, 4]
    wave = [0.0, 2.2, 1.75, 1.8, 1.8]
    # Leaves the band on the way up at 2.2 V, back inside at 1.98 V between 1 and 2
    assert measure.settle_time(time, wave, 1.8, 0.18) == pytest.approx(1 + 0.22 / 0.45)


# ENERGY AND CHARGE

def test_energy_of_a_known_current():
    time = np.linspace(0, 2e-9, 201)
    current = -1e-3 * np.ones_like(time)          # 1 mA out of the positive terminal
    assert measure.supply_energy(time, current, 1.8, 0.5e-9, 1.5e-9) == pytest.approx(1.8e-12)


def test_energy_of_a_triangle_with_window_ends_between_samples():
    time = [0.0, 1.0, 2.0]
    current = [0.0, -2.0, 0.0]
    # Integral of the triangle from 0.5 to 2: 2 - 0.25
    assert measure.supply_energy(time, current, 1.0, 0.5, 2.0) == pytest.approx(1.75)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(time, current, 0.5, 2.5)
    with pytest.raises(MeasureError, match="reversed"):
        measure.integral(time, current, 1.5, 0.5)


def test_charge_over_swing_rise_and_fall():
    time = np.linspace(0, 1e-9, 101)
    capacitance = 20e-15
    rising = 1.8 * time / 1e-9
    current = -capacitance * np.gradient(rising, time)
    assert measure.charge_over_swing(time, current, rising, 0, 1e-9) == pytest.approx(capacitance)
    falling = 1.8 - rising
    current = -capacitance * np.gradient(falling, time)
    assert measure.charge_over_swing(time, current, falling, 0, 1e-9) == pytest.approx(capacitance)
    with pytest.raises(MeasureError, match="swings only"):
        measure.charge_over_swing(time, current, np.zeros_like(time), 0, 1e-9)


def test_static_power():
    # VPWR at 1.8 V delivers 5 nA, VGND at 0 V takes it back
    assert measure.static_power([1.8, 0.0], [-5e-9, 5e-9]) == pytest.approx(9e-9)
    with pytest.raises(MeasureError):
        measure.static_power([1.8], [-5e-9, 5e-9])
    with pytest.raises(MeasureError):
        measure.static_power([1.8], [np.inf])


def test_energy_window_ends_when_the_output_settles():
    time = np.linspace(0, 10, 1001)
    vin = np.clip(time, 0, 1) * 1.8
    vout = 1.8 * np.exp(-time)
    start, end = measure.energy_window(time, vin, vout, 0.0, 1.0, 0.0, 1.8)
    assert start == 0.0
    # exp(-t) falls below 1e-3 at t = ln(1000)
    assert end == pytest.approx(np.log(1000), abs=2e-3)
    fast = np.where(time < 0.5, 1.8, 0.0)
    assert measure.energy_window(time, vin, fast, 0.0, 1.0, 0.0, 1.8)[1] == 1.0
    # An input that creeps to its level after the ramp's end holds the window open
    creeping = 1.8 * (1 - np.exp(-time / 0.5))
    assert measure.energy_window(time, creeping, fast, 0.0, 1.0, 0.0, 1.8)[1] == \
        pytest.approx(0.5 * np.log(1000), abs=2e-3)
    with pytest.raises(measure.NotSettled):
        measure.energy_window(time, vin, 1.8 - vout, 0.0, 1.0, 0.0, 1.8)


def test_leakage_energy_switches_state_at_the_crossing():
    assert measure.leakage_energy(0.0, 4.0, 1.0, 2.0, 3.0) == pytest.approx(2.0 + 9.0)
    assert measure.leakage_energy(0.0, 4.0, 9.0, 2.0, 3.0) == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        measure.leakage_energy(4.0, 0.0, 1.0, 2.0, 3.0)


def test_internal_energy_of_a_cycle_sums_to_supply_less_cv2():
    load, vdd = 10e-15, 1.8
    rise_supply, fall_supply = 40e-15, 3e-15
    rise = measure.internal_energy(rise_supply, 1e-18, load, vdd)
    fall = measure.internal_energy(fall_supply, 2e-18, load, vdd)
    assert rise + fall == pytest.approx(rise_supply + fall_supply - 3e-18 - load * vdd ** 2)


def test_energy_from_a_running_charge():
    time = [0.0, 1.0, 2.0]
    charge = [0.0, -1.0, -4.0]
    # The source delivers 3.5 C between 0.5 and 2 at 2 V
    assert measure.energy_from_charge(time, charge, 2.0, 0.5, 2.0) == pytest.approx(7.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.energy_from_charge(time, charge, 2.0, 0.5, 3.0)
