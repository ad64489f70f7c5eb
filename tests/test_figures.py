import numpy as np
import pytest

from kavos.figures import node_margin, sampled_noise, settling_error, settling_tau, snr_db, supply_power
from kavos.waves import WaveError


def ramp_table():
    time = np.linspace(0, 100e-9, 10001)
    return {"time": time}


def test_settling_error_of_exponential():
    print("exponential settling read at 5 ns")
    table = ramp_table()
    time = table["time"]
    edges = [20e-9, 60e-9]
    out = np.zeros_like(time)
    for edge, amplitude in zip(edges, (0.1, 0.3)):
        after = (time >= edge) & (time < edge + 40e-9)
        out[after] = 0.5 + amplitude * np.exp(-(time[after] - edge) / 1e-9)
    table["out_p"], table["out_n"] = out, np.zeros_like(out)
    worst, errors = settling_error(table, edges, [55e-9, 95e-9])
    assert errors == pytest.approx([0.1 * np.exp(-5), 0.3 * np.exp(-5)], rel=1e-3)
    assert worst == pytest.approx(0.3 * np.exp(-5), rel=1e-3)
    worst_swapped, _ = settling_error(table, edges[::-1], [95e-9, 55e-9])
    assert worst_swapped == pytest.approx(0.3 * np.exp(-5), rel=1e-3)


def settling_table(amplitudes, taus, edges):
    table = ramp_table()
    time = table["time"]
    out = np.zeros_like(time)
    for edge, amplitude, tau in zip(edges, amplitudes, taus):
        after = (time >= edge) & (time < edge + 40e-9)
        out[after] = 0.5 + amplitude * np.exp(-(time[after] - edge) / tau)
    table["out_p"], table["out_n"] = out, np.zeros_like(out)
    return table


def test_settling_tau_takes_the_slowest_large_step():
    print("time constants 0.3 and 0.45 ns, in both orders, and a step too small to count")
    edges, reads = [10e-9, 50e-9, 90e-9], [45e-9, 85e-9, 99e-9]
    table = settling_table([0.2, -0.4, 1e-4], [0.3e-9, 0.45e-9, 2e-9], edges)
    assert settling_tau(table, edges, reads) == pytest.approx(0.45e-9, rel=1e-3)
    table = settling_table([0.4, -0.2, 1e-4], [0.45e-9, 0.3e-9, 2e-9], edges)
    assert settling_tau(table, edges, reads) == pytest.approx(0.45e-9, rel=1e-3)


def test_settling_tau_fails_without_a_decay():
    print("a residue that stays put until the read, and one with no large step")
    edges, reads = [10e-9, 50e-9], [45e-9, 85e-9]
    table = settling_table([0.2, 0.2], [0.3e-9, 0.3e-9], edges)
    stuck = (table["time"] >= 50e-9) & (table["time"] < 85e-9)
    table["out_p"][stuck] = 0.7
    with pytest.raises(WaveError):
        settling_tau(table, edges, reads)
    with pytest.raises(WaveError):
        settling_tau(settling_table([1e-5, 1e-5], [0.3e-9, 0.3e-9], edges), edges, reads)


def test_node_margin_picks_the_closest_rail_in_either_order():
    print("node margin, two nodes in both orders")
    table = ramp_table()
    table["a"] = np.full_like(table["time"], 0.2)
    table["b"] = np.full_like(table["time"], 1.9)
    assert node_margin(table, ["a", "b"], 1.8, 0) == pytest.approx((0.2, "b"))
    assert node_margin(table, ["b", "a"], 1.8, 0) == pytest.approx((0.2, "b"))
    table["a"][5000] = -0.35
    assert node_margin(table, ["b", "a"], 1.8, 0)[0] == pytest.approx(-0.05)
    with pytest.raises(WaveError):
        node_margin(table, ["c"], 1.8, 0)


def test_supply_power_sign_and_size():
    print("1 mA from a 1.8 V source")
    table = ramp_table()
    table["vdd"] = np.full_like(table["time"], 1.8)
    table["i_vdd"] = np.full_like(table["time"], -1e-3)
    assert supply_power(table, "vdd", "i_vdd", 10e-9, 90e-9) == pytest.approx(1.8e-3)
    with pytest.raises(WaveError):
        supply_power(table, "vdd", "i_vdd", 10e-9, 200e-9)


def test_sampled_noise_and_snr():
    print("kT/C of 4, 4 and 8 pF at 85 C")
    noise = sampled_noise([4e-12, 4e-12, 8e-12] * 2, 85)
    assert noise == pytest.approx(2 * 1.380649e-23 * 358.15 * 6.25e11)
    with pytest.raises(ValueError):
        sampled_noise([4e-12, 0.0], 85)
    assert snr_db(0.8, 1.88, noise) == pytest.approx(82.6, abs=0.1)
    assert snr_db(0.8, 1.88, 2 * noise) == pytest.approx(82.6 - 3.01, abs=0.1)
