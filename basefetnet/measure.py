import numpy as np

SETTLE_FRACTION = 1e-3   # of the supply, for the end of an energy window


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


def _arrays(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError(f"a waveform needs matching 1-D time and value arrays of two samples or more, "
                           f"got shapes {time.shape} and {wave.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time does not increase")
    return time, wave


def value_at(time, wave, when):
    """The waveform at one time, interpolated linearly between samples."""
    time, wave = _arrays(time, wave)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.6g} s lies outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(when, time, wave))


# CROSSINGS

def crossing(time, wave, level, edge, start=None):
    """The first time at or after `start` at which the waveform passes `level` in the direction `edge`.

    A rising crossing is the first sample pair with the earlier sample below the level and the
    later one at or above it, and the time is interpolated linearly between them. A waveform that
    already sits past the level at `start` must first return before it can cross.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, wave = _arrays(time, wave)
    if start is not None:
        if start > time[-1]:
            raise MeasureError(f"search start {start:.6g} s lies after the last sample {time[-1]:.6g} s")
        if start > time[0]:
            first = np.searchsorted(time, start, side="right")
            wave = np.concatenate(([np.interp(start, time, wave)], wave[first:]))
            time = np.concatenate(([start], time[first:]))
    offset = wave - level if edge == "rise" else level - wave
    found = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    if found.size == 0:
        after = "" if start is None else f" after {start:.6g} s"
        raise MeasureError(f"the waveform never {'rises' if edge == 'rise' else 'falls'} through "
                           f"{level:.6g} V{after} (range {wave.min():.6g} to {wave.max():.6g} V)")
    k = found[0]
    share = -offset[k] / (offset[k + 1] - offset[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def delay(time, input_wave, output_wave, input_level, output_level, input_edge, output_edge):
    """Output crossing less input crossing, each the first one in its direction."""
    t_in = crossing(time, input_wave, input_level, input_edge)
    t_out = crossing(time, output_wave, output_level, output_edge)
    return t_out - t_in


def transition(time, wave, lower, upper, edge, start=None):
    """Time between the lower and the upper level (in volts), in the direction of the edge.

    The first level the edge meets is found from `start` on, and the second one after it.
    """
    if not lower < upper:
        raise MeasureError(f"lower level {lower:.6g} V is not below upper level {upper:.6g} V")
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    t_first = crossing(time, wave, first, edge, start)
    t_second = crossing(time, wave, second, edge, t_first)
    return t_second - t_first


def ramp_time(slew, lower, upper, derate=1.0):
    """Full swing time of a straight ramp whose Liberty slew is `slew`.

    Liberty slews times the derate are the times between the slew thresholds (given here as
    fractions of the swing), so the ramp covers the whole swing in slew * derate / (upper - lower).
    """
    if not 0.0 <= lower < upper <= 1.0:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not fractions with lower < upper")
    if slew <= 0 or derate <= 0:
        raise MeasureError(f"slew {slew} and derate {derate} must be positive")
    return slew * derate / (upper - lower)


def settle_time(time, wave, target, tolerance):
    """The time after which the waveform stays within `tolerance` of `target` to the last sample.

    The crossing into the band is interpolated linearly. A waveform that is outside the band at
    its last sample has not settled, which is an error.
    """
    time, wave = _arrays(time, wave)
    outside = np.abs(wave - target) > tolerance
    if outside[-1]:
        raise NotSettled(f"the waveform has not settled within {tolerance:.3g} V of {target:.6g} V "
                           f"by {time[-1]:.6g} s (last value {wave[-1]:.6g} V)")
    if not outside.any():
        return float(time[0])
    k = np.nonzero(outside)[0][-1]
    edge = target + np.sign(wave[k] - target) * tolerance
    share = (wave[k] - edge) / (wave[k] - wave[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]))


# ENERGY AND CHARGE

def integral(time, values, start, end):
    """Trapezoidal integral of sampled values from `start` to `end`, with the ends interpolated."""
    time, values = _arrays(time, values)
    if not time[0] <= start <= end <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s lies outside the waveform "
                           f"({time[0]:.6g} to {time[-1]:.6g} s) or is reversed")
    inner = (time > start) & (time < end)
    t = np.concatenate(([start], time[inner], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner], [np.interp(end, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def supply_energy(time, current, voltage, start, end):
    """Energy a DC source of `voltage` delivers over a window.

    The current has the SPICE sign (into the source's positive terminal), so a source that
    drives the circuit carries a negative current.
    """
    return -voltage * integral(time, current, start, end)


def energy_from_charge(time, charge, voltage, start, end):
    """Energy a DC source of `voltage` delivers over a window, from the running integral of its
    SPICE-sign current (the charge into its positive terminal since the start)."""
    return -voltage * (value_at(time, charge, end) - value_at(time, charge, start))


def charge_over_swing(time, current, wave, start, end):
    """Capacitance seen by a source: charge it delivers over a window, divided by its swing."""
    swing = value_at(time, wave, end) - value_at(time, wave, start)
    if abs(swing) < 1e-6:
        raise MeasureError(f"the source swings only {swing:.3g} V between {start:.6g} and {end:.6g} s")
    return -integral(time, current, start, end) / swing


def static_power(voltages, currents):
    """Power that DC sources deliver, from their voltages and SPICE-sign currents."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape:
        raise MeasureError(f"{voltages.size} voltages for {currents.size} currents")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a supply current is not finite")
    return float(-np.sum(voltages * currents))


def energy_window(time, input_wave, output_wave, ramp_start, ramp_end, output_target, vdd):
    """Start and end of the energy window of one edge.

    The window opens when the input ramp starts. It closes when the ramp has ended, the input has
    settled within SETTLE_FRACTION of the supply around its last value and the output around its
    final level.
    """
    band = SETTLE_FRACTION * vdd
    settled_input = settle_time(time, input_wave, float(np.asarray(input_wave)[-1]), band)
    settled_output = settle_time(time, output_wave, output_target, band)
    return ramp_start, max(ramp_end, settled_input, settled_output)


def leakage_energy(start, end, switch, before, after):
    """Leakage energy over a window: the start state's leakage power up to the output's switching
    time and the end state's after it."""
    if not start <= end:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s is reversed")
    switch = min(max(switch, start), end)
    return before * (switch - start) + after * (end - switch)


def internal_energy(supply, leakage, load, vdd):
    """Internal energy of one output edge.

    This is the supply energy over the edge's window, less the leakage energy over the window and
    less half of C_load * Vdd^2, so that rise plus fall is the cycle's supply energy less
    C_load * Vdd^2.
    """
    return supply - leakage - 0.5 * load * vdd * vdd
