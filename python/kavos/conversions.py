"""Conversions found in a transient record of the whole stage."""

from dataclasses import dataclass

import numpy as np

from .waves import WaveError, crossings, value_at

READ_BEFORE_READY_FALL = 0.5e-9
MIN_TRACK = 12.5e-9


@dataclass
class Conversion:
    sample_time: float
    read_time: float
    vd: float
    residue: float
    d1: int
    ready_pulses: int


def find_conversions(table, vdd):
    # take each sample where track falls at the samplers
    time = table["time"]
    half = vdd / 2
    track_rises = crossings(time, table["trk"], half, "rise")
    track_falls = crossings(time, table["trk"], half, "fall")
    ready_rises = crossings(time, table["ready"], half, "rise")
    ready_falls = crossings(time, table["ready"], half, "fall")

    # Skip track pulses shorter than two periods. The flip-flops power up in an
    # unknown state and may pulse track during the supply ramp, before reset acts.
    samples = []
    for fall in track_falls:
        rises = track_rises[track_rises < fall]
        if len(rises) and fall - rises[-1] >= MIN_TRACK:
            samples.append(fall)
    samples = np.array(samples)
    if len(samples) == 0:
        raise WaveError("track never falls after a whole track phase")

    # read each residue 0.5 ns before the last ready pulse of its window ends
    found = []
    for index, sample in enumerate(samples):
        end = samples[index + 1] if index + 1 < len(samples) else time[-1]
        falls = ready_falls[(ready_falls > sample) & (ready_falls <= end)]
        if len(falls) == 0:
            continue
        read = falls[-1] - READ_BEFORE_READY_FALL
        pulses = int(np.count_nonzero((ready_rises > sample) & (ready_rises <= end)))
        vd = float(value_at(table, "src_p", sample) - value_at(table, "src_n", sample))
        residue = float(value_at(table, "out_p", read) - value_at(table, "out_n", read))
        d1 = 1 if value_at(table, "sign", read) > half else -1
        found.append(Conversion(float(sample), float(read), vd, residue, d1, pulses))
    return found


def stack_edges(table, vdd, conversions):
    # take the clock edge that begins stack in each conversion
    time = table["time"]
    half = vdd / 2
    clock = crossings(time, table["clk"], half, "rise")
    stacks = crossings(time, table["stack"], half, "rise")
    edges = []
    for conversion in conversions:
        mine = stacks[(stacks > conversion.sample_time) & (stacks < conversion.read_time)]
        if len(mine) != 1:
            raise WaveError(f"conversion at {conversion.sample_time:.4g} s has {len(mine)} stack edges")
        before = clock[clock <= mine[0]]
        if len(before) == 0:
            raise WaveError("no clock edge before stack")
        edges.append(float(before[-1]))
    return edges
