"""Synthetic stage records with known answers."""

import numpy as np

VDD = 1.8
PERIOD = 6.25e-9
CONVERSION = 8 * PERIOD


def stage_record(vds, residues, signs, t0=10e-9, extra_ready=(), step=0.05e-9, late_settle=None):
    # lay out track, stack, ready and sign as the sequencer drives them
    count = len(vds)
    stop = t0 + count * CONVERSION + 2e-9
    time = np.arange(0, stop, step)
    trk = np.zeros_like(time)
    stack = np.zeros_like(time)
    ready = np.zeros_like(time)
    sign = np.zeros_like(time)
    clk = np.where(((time - t0) % PERIOD) < PERIOD / 2, VDD, 0.0)
    src = np.zeros_like(time)
    residue = np.zeros_like(time)
    for k, (vd, r, d1) in enumerate(zip(vds, residues, signs)):
        start = t0 + k * CONVERSION
        inside = (time >= start) & (time < start + CONVERSION)
        trk[(time >= start) & (time < start + 3 * PERIOD)] = VDD
        stack[(time >= start + 5 * PERIOD + 0.2e-9) & (time < start + CONVERSION)] = VDD
        ready[(time >= start + 6 * PERIOD) & (time < start + CONVERSION)] = VDD
        sign[(time >= start + 4 * PERIOD) & (time < start + CONVERSION)] = VDD if d1 > 0 else 0.0
        src[inside] = vd
        held = (time >= start + 5 * PERIOD) & inside
        edge = start + 5 * PERIOD
        if late_settle is not None:
            amplitude, tau = late_settle[k]
            residue[held] = r + amplitude * np.exp(-(time[held] - edge) / tau)
        else:
            residue[held] = r
        # a wrong value after the read instant catches a late read
        residue[(time >= start + CONVERSION - 0.3e-9) & inside] = r + 0.5
    for when in extra_ready:
        ready[(time >= when) & (time < when + 1e-9)] = VDD
    return {"time": time, "src_p": 0.9 + src / 2, "src_n": 0.9 - src / 2, "out_p": 0.9 + residue / 2,
            "out_n": 0.9 - residue / 2, "trk": trk, "ready": ready, "sign": sign, "clk": clk, "stack": stack}


def write_table(path, table):
    # write a record the way wrdata does
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
