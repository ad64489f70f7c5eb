"""Settling, node range, supply power and sampled noise."""

import numpy as np

from .waves import WaveError, value_at

BOLTZMANN = 1.380649e-23
NODE_LIMIT = 0.3


def settling_error(table, edges, read_times, delay=5e-9):
    # compare the residue 5 ns after each stack edge with its final value
    if len(edges) != len(read_times) or not edges:
        raise WaveError("settling needs one stack edge for each read")
    residue = lambda when: value_at(table, "out_p", when) - value_at(table, "out_n", when)
    errors = [abs(residue(edge + delay) - residue(read)) for edge, read in zip(edges, read_times)]
    return float(max(errors)), [float(error) for error in errors]


def settling_tau(table, edges, read_times, start=2.5e-9, stop=4e-9, least=1e-3):
    # time constant from the error at two instants after each stack edge
    # Only conversions whose error at start exceeds least count, so a small step's
    # numerical floor gives no figure; the slowest of them is returned.
    if len(edges) != len(read_times) or not edges:
        raise WaveError("the time constant needs one stack edge for each read")
    residue = lambda when: value_at(table, "out_p", when) - value_at(table, "out_n", when)
    taus = []
    for edge, read in zip(edges, read_times):
        final = residue(read)
        early, late = residue(edge + start) - final, residue(edge + stop) - final
        if abs(early) < least:
            continue
        if early * late <= 0 or abs(late) >= abs(early):
            raise WaveError(f"the residue after the stack edge at {edge:.4g} s does not decay")
        taus.append((stop - start) / np.log(early / late))
    if not taus:
        raise WaveError(f"no conversion has {least * 1e3:g} mV of error {start * 1e9:g} ns after its stack edge")
    return float(max(taus))


def node_margin(table, nodes, vdd, start):
    # least distance of any node to -0.3 V or VDD + 0.3 V after start
    if not nodes:
        raise WaveError("no node to judge")
    window = table["time"] >= start
    if np.count_nonzero(window) < 2:
        raise WaveError("the window holds no samples")
    worst = None
    for node in nodes:
        if node not in table:
            raise WaveError(f"node {node} is not in the record")
        voltage = table[node][window]
        margin = float(min(voltage.min() + NODE_LIMIT, vdd + NODE_LIMIT - voltage.max()))
        if worst is None or margin < worst[0]:
            worst = (margin, node)
    return worst


def supply_power(table, voltage, current, start, stop):
    # average power a source delivers between two instants
    time = table["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError("the power window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    power = -value_at(table, voltage, points) * value_at(table, current, points)
    return float(np.trapezoid(power, points) / (stop - start))


def sampled_noise(capacitances, temperature_c):
    # frozen kT/C of every sampling capacitor, both sides
    if not capacitances or any(value <= 0 for value in capacitances):
        raise ValueError("every capacitance must be positive")
    kelvin = temperature_c + 273.15
    return BOLTZMANN * kelvin * sum(1 / value for value in capacitances)


def snr_db(full_scale_amplitude, gain, output_noise):
    # refer the output noise to the input with the gain
    if gain <= 0 or output_noise <= 0:
        raise ValueError("gain and noise must be positive")
    signal = full_scale_amplitude**2 / 2
    return float(10 * np.log10(signal / (output_noise / gain**2)))
