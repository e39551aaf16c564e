import math
import re
from pathlib import Path

import numpy as np

BITS = 10
FULL = 1 << BITS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


class MeasureError(Exception):
    """A log that cannot give the figure asked of it."""


# TRANSFER FUNCTION

def lsb(vref):
    return 2.0 * vref / FULL


def threshold(code, vref):
    """Differential input at which the converter moves from code - 1 to code."""
    return vref * (2 * code - (FULL - 1)) / FULL


def code_centre(code, vref):
    return threshold(code, vref) + lsb(vref) / 2


def ideal_code(vdiff, vref):
    code = math.floor((FULL * vdiff / vref + FULL - 1) / 2)
    return min(max(code, 0), FULL - 1)


# LOG READING

def read_values(text, names):
    """The last value printed as 'name = number' for each name; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)} in the log")
    values = {name: found[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"a value is not finite: {values}")
    return values


def code_from_bits(levels, vdd):
    """Offset-binary code from dout[9:0] voltages, MSB first; a level between the rails is no code."""
    if len(levels) != BITS:
        raise MeasureError(f"expected {BITS} bit levels, got {len(levels)}")
    code = 0
    for level in levels:
        if level > 0.8 * vdd:
            bit = 1
        elif level < 0.2 * vdd:
            bit = 0
        else:
            raise MeasureError(f"bit level {level:.3f} V is neither 0 nor 1 at vdd = {vdd} V")
        code = code << 1 | bit
    return code


# FIGURES

def worst_error_lsb(codes, expected):
    """Largest |code - expected| over the cases; both lists in the same order."""
    if not codes or len(codes) != len(expected):
        raise MeasureError("codes and expected codes differ in number, or are empty")
    return max(abs(code - want) for code, want in zip(codes, expected))


def power_uw(supplies):
    """Power in uW from (volts, average source current in A) pairs.

    ngspice gives a source that delivers power a negative current, so the sign
    is turned here; a supply that comes out absorbing power means a swapped node
    or a wrong window and is refused.
    """
    total = 0.0
    for volts, current in supplies:
        delivered = -volts * current
        if delivered < 0:
            raise MeasureError(f"the {volts} V supply absorbs {-delivered * 1e6:.1f} uW")
        total += delivered
    return total * 1e6


def misses(codes, expected):
    """How many codes differ from the codes expected of them; both lists in the same order."""
    if not codes or len(codes) != len(expected):
        raise MeasureError("codes and expected codes differ in number, or are empty")
    return sum(int(code != want) for code, want in zip(codes, expected))


def break_before_make(switch_off, driver_on):
    """Time from the last switch gate turning off to the first driver gate turning on; negative is an overlap."""
    if not switch_off or not driver_on:
        raise MeasureError("break before make needs switch and driver edges")
    return min(driver_on) - max(switch_off)


def correct_decisions(observed, expected):
    if len(observed) != len(expected):
        raise MeasureError("observed and expected decisions differ in number")
    return sum(int(got == want) for got, want in zip(observed, expected))


def decision_from_level(level, vdd):
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise MeasureError(f"test_cmp level {level:.3f} V is neither 0 nor 1")


def analysis_seconds(text):
    match = re.search(rf"Total analysis time \(seconds\) = ({NUMBER})", text)
    if not match:
        raise MeasureError("the log gives no analysis time")
    return float(match[1])


# WAVEFORMS

def read_raw(path):
    """Real vectors of an ngspice binary rawfile, by lower-case name; a missing or cut file fails."""
    try:
        data = Path(path).read_bytes()
        marker = data.index(b"Binary:\n")
        header = data[:marker].decode(errors="replace").splitlines()
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [line.split()[1].lower() for line in header[start:start + count]]
    except (OSError, ValueError, StopIteration, IndexError) as error:
        raise MeasureError(f"{path}: not an ngspice binary rawfile ({error})") from error
    if len(data) - marker - 8 < count * points * 8:
        raise MeasureError(f"{path}: {points} points of {count} vectors announced, fewer stored")
    values = np.frombuffer(data[marker + 8:], dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def largest_difference(waves, pairs, start_s=0.0):
    """Largest v(high) - v(low) over the (high, low) pairs of node names, from start_s on."""
    if not pairs:
        raise MeasureError("no node pairs given")
    window = waves["time"] >= start_s
    if not window.any():
        raise MeasureError(f"no points after {start_s} s")
    worst = -math.inf
    for high, low in pairs:
        for name in (high, low):
            if f"v({name})" not in waves:
                raise MeasureError(f"no vector v({name}) in the waveforms")
        difference = waves[f"v({high})"][window] - waves[f"v({low})"][window]
        if not np.all(np.isfinite(difference)):
            raise MeasureError(f"v({high}) - v({low}) is not finite")
        worst = max(worst, float(difference.max()))
    return worst


def crossings(time, wave, level, rising=True, start_s=0.0):
    """Times at which a waveform passes a level in one direction, linearly interpolated, from start_s on."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise MeasureError("a waveform needs matching, finite time and value vectors")
    above = wave > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    found = []
    for i in index:
        fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
        at = time[i] + fraction * (time[i + 1] - time[i])
        if at >= start_s:
            found.append(float(at))
    return found


def value_at(time, wave, at):
    """A waveform's value at an instant inside its span, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, wave))


def firing_gains(time, fire, amp_diff, top_diff, level, count):
    """Preamplifier gain |amp_diff / top_diff| at each of the first count rising edges of the latch clock."""
    edges = crossings(time, fire, level)
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} firing edges found, {count} expected")
    gains = []
    for at in edges[:count]:
        residue = value_at(time, top_diff, at)
        if residue == 0:
            raise MeasureError(f"no residue at the firing edge at {at:.4g} s")
        gains.append(abs(value_at(time, amp_diff, at) / residue))
    return gains


def largest_spread(values):
    """Largest minus smallest of the values."""
    if not values:
        raise MeasureError("no values to spread")
    return max(values) - min(values)
