"""Figures of each stage bench, from the records its deck writes."""

import numpy as np

from . import figures, overstress
from .conversions import READ_BEFORE_READY_FALL, find_conversions, stack_edges
from .fit import fit_transfer, fold_transfer, half_gains, reconstruct
from .spectrum import harmonic_dbc, sfdr_db
from .waves import WaveError, read_table

GOOD_ERROR = 0.05
GAIN_RANGE = (1.6, 2.1)
SHIFT_RANGE = (0.5, 0.9)
SFDR_DC = 4
SFDR_FOLD = 2
SFDR_LEAD_IN = 1
SFDR_POINTS = 32
SFDR_SIGNAL_BIN = 15
FULL_SCALE = 0.8
POWER_LEAD_IN = 1
POWER_POINTS = 8
POWER_BLOCKS = ("core", "drivers", "sequencer", "comparator")
POWER_SUPPLIES = POWER_BLOCKS + ("next", "vcm", "vhalf")
SWING_STEPS = 4
SWING_SINE = 1
STACK_NODES = [f"{plate}_{side}" for side in "pn" for plate in ("t1", "b1", "t2", "b2", "xp", "xn")]


def _expect(conversions, count):
    # refuse a record with a missing or extra conversion
    if len(conversions) != count:
        raise WaveError(f"found {len(conversions)} conversions, the deck makes {count}")


def _arrays(conversions):
    return (np.array([c.vd for c in conversions]), np.array([c.residue for c in conversions]),
            np.array([c.d1 for c in conversions]))


def function(table, vdd, report):
    conversions = find_conversions(table, vdd)
    _expect(conversions, 16)
    vd, residue, d1 = _arrays(conversions)
    transfer = fit_transfer(vd, residue, d1)
    slopes = half_gains(vd, residue, d1)
    trusted = GAIN_RANGE[0] <= transfer.gain <= GAIN_RANGE[1] and SHIFT_RANGE[0] <= transfer.shift <= SHIFT_RANGE[1]
    rebuilt = reconstruct(residue, d1, transfer)

    # count the conversions that keep every rule
    report(f"{'vd_v':>8} {'residue_v':>10} {'d1':>3} {'ready':>5} {'rebuilt_v':>10} {'error_mv':>9}")
    good = 0
    for conversion, value in zip(conversions, rebuilt):
        error = value - conversion.vd
        right = conversion.d1 == (1 if conversion.vd > 0 else -1)
        ok = trusted and right and conversion.ready_pulses == 1 and abs(error) <= GOOD_ERROR
        good += ok
        report(f"{conversion.vd:8.4f} {conversion.residue:10.4f} {conversion.d1:3d} {conversion.ready_pulses:5d} "
               f"{value:10.4f} {error * 1e3:9.2f} {'good' if ok else 'bad'}")
    return {"fit_gain": transfer.gain, "fit_shift_v": transfer.shift, "good": good,
            "gain": [slopes["positive"], slopes["negative"]], "shift_v": transfer.shift,
            "offset_mv": transfer.offset * 1e3}


def sfdr_record(table, vdd, report):
    conversions = find_conversions(table, vdd)
    _expect(conversions, SFDR_DC + SFDR_FOLD + SFDR_LEAD_IN + SFDR_POINTS)
    vd, residue, d1 = _arrays(conversions)

    # take G from the DC conversions and S from vd = 0 forced both ways
    dc = slice(0, SFDR_DC)
    fold = slice(SFDR_DC, SFDR_DC + SFDR_FOLD)
    measured = fold_transfer(vd[dc], residue[dc], d1[dc], vd[fold], residue[fold], d1[fold])
    slopes = half_gains(vd[dc], residue[dc], d1[dc])
    report(f"G {measured.gain:.5f} (halves {slopes['positive']:.5f}, {slopes['negative']:.5f}), "
           f"S {measured.shift * 1e3:.4f} mV, offset {measured.offset * 1e3:.4f} mV")

    # rebuild the sine record
    sine = slice(SFDR_DC + SFDR_FOLD + SFDR_LEAD_IN, None)
    return conversions[sine], reconstruct(residue[sine], d1[sine], measured), measured


def sfdr(table, vdd, report):
    sine, rebuilt, measured = sfdr_record(table, vdd, report)

    # measure the spectrum and the supply power over the sine
    start = sine[0].sample_time - 50e-9
    stop = sine[-1].sample_time
    power = figures.supply_power(table, "v_supply", "i_supply", start, stop)
    references = figures.supply_power(table, "v_vcm", "i_vcm", start, stop) + \
        figures.supply_power(table, "v_vhalf", "i_vhalf", start, stop)
    return {"sfdr_db": sfdr_db(rebuilt, SFDR_SIGNAL_BIN), "hd2_dbc": harmonic_dbc(rebuilt, SFDR_SIGNAL_BIN, 2),
            "hd3_dbc": harmonic_dbc(rebuilt, SFDR_SIGNAL_BIN, 3),
            "gain_dc": measured.gain, "shift_v": measured.shift, "power_mw": power * 1e3, "ref_power_mw": references * 1e3}


def power(table, vdd, report):
    conversions = find_conversions(table, vdd)
    _expect(conversions, POWER_LEAD_IN + POWER_POINTS)

    # average each supply over the whole conversions from the lead-in's sample to the last
    start = conversions[0].sample_time
    stop = conversions[-1].sample_time
    report(f"averaged over {len(conversions) - 1} conversions, {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    blocks = {name: figures.supply_power(table, f"v_{name}", f"i_{name}", start, stop) for name in POWER_BLOCKS}
    references = figures.supply_power(table, "v_vcm", "i_vcm", start, stop) + \
        figures.supply_power(table, "v_vhalf", "i_vhalf", start, stop)
    next_stage = figures.supply_power(table, "v_next", "i_next", start, stop)
    report(f"next stage's comparator {next_stage * 1e6:.4f} uW, left out of the total")

    # total the stage's own supply, as sfdr's power_mw does
    results = {f"power_{name}_mw": value * 1e3 for name, value in blocks.items()}
    results["power_references_mw"] = references * 1e3
    results["power_total_mw"] = sum(blocks.values()) * 1e3
    return results


def settle(table, vdd, report):
    conversions = find_conversions(table, vdd)
    _expect(conversions, 8)
    edges = stack_edges(table, vdd, conversions)
    worst, errors = figures.settling_error(table, edges, [c.read_time for c in conversions])
    for conversion, error in zip(conversions, errors):
        report(f"vd {conversion.vd:8.4f} V  D1 {conversion.d1:+d}  error {error * 1e3:.3f} mV")
    tau = figures.settling_tau(table, edges, [c.read_time for c in conversions])
    return {"error_mv": worst * 1e3, "tau_ns": tau * 1e9}


def swing(table, vdd, report):
    conversions = find_conversions(table, vdd)
    _expect(conversions, SWING_STEPS + SWING_SINE)

    # judge the node range on the steps alone, up to the end of the last one's hold
    steps_end = conversions[SWING_STEPS - 1].read_time + READ_BEFORE_READY_FALL
    margin, node = figures.node_margin(table, STACK_NODES, vdd, conversions[0].sample_time - 18.75e-9, steps_end)
    report(f"closest node {node}")

    # measure how far the sine's feedthrough moves the held residue over ready
    sine = conversions[SWING_STEPS]
    begin, end = figures.ready_window(table, vdd, sine.sample_time, table["time"][-1])
    drift = figures.ready_drift(table, vdd, sine.sample_time, table["time"][-1])
    motion = figures.spread(table, "src_p", "src_n", begin, end)
    share = f" ({100 * drift / motion:.2f} % of it)" if motion > 0 else ""
    report(f"sine conversion: vd {sine.vd:.4f} V, residue {sine.residue:.4f} V; from {begin * 1e9:.3f} to "
           f"{end * 1e9:.3f} ns the input moves {motion * 1e3:.1f} mV and the residue {drift * 1e3:.3f} mV{share}")
    return {"margin_v": margin, "ready_drift_mv": drift * 1e3}


def read_noise(path):
    # read the hold noise, hold gain and capacitor sums the noise deck writes
    if not path.is_file():
        raise WaveError(f"no noise file {path}")
    values, capacitors = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) == 2:
                values[fields[0]] = float(fields[1])
            elif len(fields) == 3 and fields[0] in ("c1", "c2", "cx") and fields[1] in ("p", "n"):
                capacitors.append(float(fields[2]))
            else:
                raise ValueError("unexpected line")
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}: {line!r}") from None
    missing = [name for name in ("hold_down", "hold_up", "gain_hold") if name not in values]
    if missing or len(capacitors) != 6:
        raise WaveError(f"{path} lacks {', '.join(missing) or 'a capacitor sum'}")
    return values, capacitors


def residue_noise(folder, temperature):
    # frozen kT/C, the worse shift direction's hold noise (both V^2 at the output) and the hold gain
    values, capacitors = read_noise(folder / "noise.txt")
    frozen = figures.sampled_noise(capacitors, temperature)
    return frozen, max(values["hold_down"], values["hold_up"]), values["gain_hold"]


def noise(folder, vdd, temperature, report):
    frozen, hold, gain = residue_noise(folder, temperature)
    report(f"estimate from .noise of the held network and kT/C of C1, C2 and CX, gain {gain:.4f}")
    return {"ktc_snr_db": figures.snr_db(FULL_SCALE, gain, frozen),
            "hold_snr_db": figures.snr_db(FULL_SCALE, gain, hold),
            "snr_db": figures.snr_db(FULL_SCALE, gain, frozen + hold)}


def _from_waves(measure, *required):
    # adapt a measurement of the stage record to the run folder
    def run(folder, vdd, temperature, report):
        table = read_table(folder / "waves.txt", required=WAVE_SIGNALS + required)
        return measure(table, vdd, report)
    return run


WAVE_SIGNALS = ("time", "src_p", "src_n", "out_p", "out_n", "trk", "ready", "sign")
BENCHES = {"function": _from_waves(function),
           "sfdr": _from_waves(sfdr, "v_supply", "i_supply", "v_vcm", "i_vcm", "v_vhalf", "i_vhalf"),
           "settle": _from_waves(settle, "clk", "stack"), "swing": _from_waves(swing, *STACK_NODES),
           "power": _from_waves(power, *(f"{kind}_{supply}" for supply in POWER_SUPPLIES for kind in ("v", "i"))),
           "overstress": overstress.bench}
