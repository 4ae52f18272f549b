"""Synthetic wrdata tables for the measurement tests."""

import numpy as np


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


def square(time, start, end, period, high):
    """A square wave of the given period, high first, between start and end; zero elsewhere."""
    phase = np.mod(time - start, period) < period / 2
    return np.where((time >= start) & (time < end) & phase, high, 0.0)


def step(time, start, end, value):
    return np.where((time >= start) & (time < end), value, 0.0)


def trapezoids(time, intervals, high, transition=1e-9):
    """High between each (start, end), with linear edges of the given transition centred on start and end."""
    wave = np.zeros_like(time)
    for start, end in intervals:
        corners = [start - transition / 2, start + transition / 2, end - transition / 2, end + transition / 2]
        wave += np.interp(time, corners, [0.0, high, high, 0.0], left=0.0, right=0.0)
    return wave


def steering_phase(preset, cycles):
    """Edges of one phase as the driver makes them: STEER at the pre-set, the low side 102 ns later,
    S1's first rising edge 151 ns after the pre-set and the sink's release half a cycle after S1's last rise."""
    first = preset + 150.8e-9
    return {
        "preset": preset,
        "low": preset + 102e-9,
        "first": first,
        "release": first + cycles * 100e-9 - 49.8e-9,
        "s1": [(first + number * 100e-9, first + number * 100e-9 + 49.2e-9) for number in range(cycles)],
    }


def steering_columns(time, phases, vdd, vcas, current, load_ohm=1000.0):
    """The columns of the bias figures for a cathodic and an anodic phase made by steering_phase."""
    cathodic, anodic = phases["cathodic"], phases["anodic"]
    return {
        "time": time,
        "v(xdut.vcas)": vcas,
        "v(xdut.steer)": trapezoids(time, [(phase["preset"], phase["release"]) for phase in (cathodic, anodic)],
                                    vdd),
        "v(xdut.s1)": trapezoids(time, cathodic["s1"] + anodic["s1"], vdd),
        "v(xdut.lss)": trapezoids(time, [(cathodic["low"], cathodic["release"] + 200e-9)], vdd),
        "v(xdut.lsr)": trapezoids(time, [(anodic["low"], anodic["release"] + 200e-9)], vdd),
        "v(e_ret)": 2.0 + current * load_ohm,
        "v(load_mid)": np.full_like(time, 2.0),
    }


def bias_waves(time, phases, peaks, bumps, magnitudes):
    """VCAS and the load current of a cathodic and an anodic phase made by steering_phase.

    Each phase has a VCAS reference of its own before its pre-set and a dip and a current error that end
    before the measured span. VCAS then sits 2 mV off its reference, but for a peak of the given size 400 ns
    after the first edge, and the current carries a zero-mean sawtooth of 1.5% on each half-period and a
    bump of the given fraction for 25 ns on either side of the rising edge 400 ns after the first edge.
    """
    vcas = np.full_like(time, 1.600)
    current = np.zeros_like(time)
    references = {"cathodic": 1.600, "anodic": 1.590}
    for kind, sign in (("cathodic", 1), ("anodic", -1)):
        phase, reference = phases[kind], references[kind]
        first, release, preset = phase["first"], phase["release"], phase["preset"]

        # enable lift, pre-set dip, offset, peak and the level after the phase
        vcas[(time >= preset - 400e-9) & (time < preset - 60e-9)] = reference + 0.020
        vcas[(time >= preset - 60e-9) & (time < preset + 2e-9)] = reference
        vcas[(time >= preset + 2e-9) & (time < first + 190e-9)] = reference - 0.040
        vcas[(time >= first + 190e-9) & (time < release + 2e-9)] = reference - sign * 0.002
        vcas[(time >= first + 400e-9) & (time < first + 420e-9)] = reference + peaks[kind]
        vcas[time >= release + 2e-9] = references["anodic"]

        # setting, ramp ripple, early error and bump
        inside = (time >= first) & (time < release)
        ripple = 0.015 * (1 - 2 * np.mod(time - first, 50e-9) / 50e-9)
        early = 0.05 * ((time >= first) & (time < first + 190e-9))
        bump = bumps[kind] * (np.abs(time - (first + 400e-9)) < 25e-9)
        current += np.where(inside, sign * magnitudes[kind] * (1 + ripple + early + bump), 0.0)
    return vcas, current


def bump_deviation_pct(bump, periods):
    """Deviation of each of the two periods that share a bump from the mean of all periods, in %."""
    return abs(bump / 4 - bump / (2 * periods)) / (1 + bump / (2 * periods)) * 100
