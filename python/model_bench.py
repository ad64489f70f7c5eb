#!/usr/bin/env python3
"""kavos model bench."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kavos import model  # noqa: E402
from kavos.aperture import fit_memory, input_slopes  # noqa: E402
from kavos.benches import residue_noise  # noqa: E402
from kavos.conversions import find_conversions  # noqa: E402
from kavos.netlist import NetlistError  # noqa: E402
from kavos.ngspice import simulate  # noqa: E402
from kavos.noise_deck import fill, write_deck  # noqa: E402
from kavos.waves import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STAGE_TEMPLATE = ROOT / "benches" / "model.sp"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
NOISE_TEMPLATE = ROOT / "benches" / "noise.sp"
APERTURE_DECK = ROOT / "benches" / "aperture.sp"
APERTURE_CONVERSIONS = 25
COMPARATOR = "spice/strongarm.spice"
OFFSET_INCLUDE = f".include {COMPARATOR}"
# schematics that the decks include themselves; the standard cells inside them come from the netlist
STAGE_FILES = ("spice/kavos.spice", COMPARATOR, "spice/nonoverlap.spice", "build/sequencer.spice",
               "benches/stage.inc")
SEED = 1


class BenchError(Exception):
    """A step of the bench that failed."""


def check_cells(name, deck, netlist_text, files=()):
    # stop before ngspice if the deck or the project's files use a subcircuit that nothing defines
    defined, used = model.subcircuit_names(deck)
    for text in [netlist_text, *((ROOT / path).read_text() for path in files)]:
        more_defined, more_used = model.subcircuit_names(text)
        defined |= more_defined
        if text is not netlist_text:
            used |= more_used
    missing = sorted(cell for cell in used - defined if not cell.startswith("sky130_fd_pr__"))
    if missing:
        raise BenchError(f"{name}: the simulated netlist lacks {', '.join(missing)}; list them in the bench's cell")


def run_deck(folder, deck, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    if problems := simulate(folder, temperature):
        raise BenchError(f"ngspice failed in {folder / 'run.log'}: {'; '.join(problems[:3])}")
    return (folder / "run.log").read_text(errors="replace")


def comparator_offset(folder, header, netlist, netlist_text, temperature):
    # benches/offset.sp itself, on this run's kit and netlist
    deck = OFFSET_DECK.read_text()
    if deck.count(OFFSET_INCLUDE) != 1:
        raise BenchError(f"{OFFSET_DECK} no longer holds the line {OFFSET_INCLUDE!r}")
    deck = deck.replace(OFFSET_INCLUDE, f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT / COMPARATOR}"')
    check_cells("offset", deck, netlist_text, (COMPARATOR,))
    return model.read_offset(run_deck(folder, deck, temperature)) * 1e-3


def sampled_noise(folder, header, netlist, netlist_text, temperature):
    # kT/C of C1, C2 and CX plus the worse direction's hold noise, as the noise bench sums them
    deck, _ = write_deck(NOISE_TEMPLATE.read_text(), netlist, header)
    check_cells("noise", deck, netlist_text, (COMPARATOR,))
    run_deck(folder, deck, temperature)
    frozen, hold, _ = residue_noise(folder, temperature)
    return (frozen + hold) ** 0.5


def on_netlist(deck, header, netlist):
    """A stage deck of benches/ on this run's kit and netlist.

    The includes of the project's own files point at the project, and those of the cells the
    netlist holds give way to the header and the netlist, once, where the first of them stood.
    """
    lines, placed = [], False
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = fields[1].strip('"')
            if path in STAGE_FILES:
                lines.append(f'.include "{ROOT / path}"')
                continue
            if path.startswith("spice/"):
                if not placed:
                    lines += [f'.include "{header}"', f'.include "{netlist}"']
                    placed = True
                continue
            raise BenchError(f"the deck includes {path}, which is neither a cell nor one of {', '.join(STAGE_FILES)}")
        lines.append(line)
    if not placed:
        raise BenchError("the deck includes no cell of the netlist")
    return "\n".join(lines) + "\n"


def aperture_terms(folder, header, netlist, netlist_text, vdd, temperature):
    # benches/aperture.sp: the residue's terms in D1' and the input slope
    deck = on_netlist(APERTURE_DECK.read_text(), header, netlist)
    check_cells("aperture", deck, netlist_text, STAGE_FILES)
    run_deck(folder, deck, temperature)
    table = read_table(folder / "waves.txt")
    conversions = find_conversions(table, vdd)
    if len(conversions) != APERTURE_CONVERSIONS:
        raise BenchError(f"aperture: found {len(conversions)} conversions, the deck makes {APERTURE_CONVERSIONS}")
    slopes = input_slopes(table, conversions)
    return fit_memory([c.residue for c in conversions], [c.d1 for c in conversions], slopes, [c.vd for c in conversions])


def stage_conversions(folder, header, netlist, netlist_text, vdd, temperature, count):
    # the whole stage on transistors, up to the given number of conversions
    fields = model.deck_fields(model.STAGE, count)
    fields.update({"HEADER": str(header), "NETLIST": str(netlist), "ROOT": str(ROOT)})
    deck = fill(STAGE_TEMPLATE.read_text(), fields)
    check_cells("stage", deck, netlist_text, STAGE_FILES)
    run_deck(folder, deck, temperature)
    conversions = find_conversions(read_table(folder / "waves.txt"), vdd)
    if len(conversions) != count:
        raise BenchError(f"stage: found {len(conversions)} conversions, the deck makes {count}")
    return conversions


def block_decks(folder, header, netlist, netlist_text, vdd, temperature, corner):
    # measure the blocks alone
    print(f"offset: strongarm alone by benches/offset.sp at {corner}")
    offset = comparator_offset(folder / "offset", header, netlist, netlist_text, temperature)
    print(f"noise: .noise of the held network and kT/C at {temperature:g} C")
    noise = sampled_noise(folder / "noise", header, netlist, netlist_text, temperature)
    print(f"aperture: benches/aperture.sp, ramps through vd = 0 under every pair of forced signs after "
          f"vd = 0 and +/-0.7 V at {corner}")
    memory = aperture_terms(folder / "aperture", header, netlist, netlist_text, vdd, temperature)
    errors = memory.errors
    print(f"aperture: m1 {memory.previous * 1e3:.4f} mV, m2 {memory.pair * 1e3:.4f} mV, "
          f"k {memory.slope * 1e3:.3f} +/- {errors['slope'] * 1e3:.3f}, "
          f"k1 {memory.slope_previous * 1e3:.3f} +/- {errors['slope_previous'] * 1e3:.3f}, "
          f"k0 {memory.slope_present * 1e3:.3f} +/- {errors['slope_present'] * 1e3:.3f} mV per V/ns, "
          f"k2 {memory.slope_square * 1e3:.3f} +/- {errors['slope_square'] * 1e3:.3f} mV per V^2 V/ns "
          f"(standard errors from {memory.freedom} degrees of freedom, residuals {memory.sigma * 1e6:.1f} uV rms)")
    print(f"aperture: not used by the model: S {memory.shift * 1e3:.4f} mV, offset {memory.offset * 1e3:.4f} mV, "
          f"gain {memory.gain:.5f}, |vd| term {memory.even * 1e3:.4f} mV/V, vd dvd/dt term "
          f"{memory.slope_level * 1e3:.3f} mV per V V/ns, |dvd/dt| term {memory.slope_size * 1e3:.3f} mV per V/ns, "
          f"previous input {memory.previous_input * 1e3:.4f} +/- {errors['previous_input'] * 1e3:.4f} mV/V and "
          f"times dvd/dt {memory.slope_previous_input * 1e3:.3f} +/- {errors['slope_previous_input'] * 1e3:.3f} "
          f"mV per V V/ns")

    return offset, noise, memory


def main(argv=None):
    parser = argparse.ArgumentParser(description="kavos model bench")
    parser.add_argument("--part", choices=("full", "characterise"), default=os.environ.get("KAVOS_MODEL_PART", "full"),
                        help="characterise leaves out the transistor sine record (default from KAVOS_MODEL_PART, else full)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    netlist, header = Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve()
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    full = arguments.part == "full"

    try:
        netlist_text = netlist.read_text()
        count = model.STAGE.conversions if full else model.STAGE.first_sine
        with ThreadPoolExecutor(max_workers=1) as pool:
            # start the whole stage first
            # Its record is the bench's longest deck, so it runs beside the block decks, one ngspice
            # process each, and the corner takes the time of the longest deck alone.
            print(f"stage: {count} conversions on transistors{'' if full else ', no sine record'}")
            staged = pool.submit(stage_conversions, folder / "stage", header, netlist, netlist_text, vdd, temperature, count)
            offset, noise, memory = block_decks(folder, header, netlist, netlist_text, vdd, temperature, corner)
            stage = staged.result()

        # fit the model from the stage's DC conversions and fold
        for conversion in stage[:model.STAGE.first_sine]:
            print(f"stage: vd {conversion.vd:8.4f} V  residue {conversion.residue:8.4f} V  D1 {conversion.d1:+d}")
        fit = model.characterise(stage, model.STAGE)
        free = model.characterise(stage, model.STAGE, free_shift=True)
        print(f"stage: for comparison only, S fitted with the rest gives G {free.gain:.5f}, S {free.shift * 1e3:.4f} mV, "
              f"offset {free.offset * 1e3:.4f} mV, a3 {free.cubic:.6f} V/V^3")
        print(f"model parameters from the transistor runs: G {fit.gain:.5f}, S {fit.shift * 1e3:.4f} mV, "
              f"offset {fit.offset * 1e3:.4f} mV, a3 {fit.cubic:.6f} V/V^3, comparator offset {offset * 1e3:.3f} mV, "
              f"noise {noise * 1e3:.4f} mV rms")

        # run the model on the same record, noise off, and check it got its parameters
        print("model: Icarus on the stage record, noise off")
        quiet = model.parameters(fit, offset, 0.0, SEED, memory=memory, record=model.STAGE)
        own = model.run_model(folder / "model_32", quiet, model.STAGE, ROOT)
        model.check_parameters(model.characterise(own, model.STAGE), fit)
        _, model_record, model_figures = model.sine_figures(own, model.STAGE)
        model.write_record(folder / "model_32.txt", f"model rebuilt vd in V at {corner}, {model.STAGE.points} points, "
                           f"{model.STAGE.cycles} cycles at 20 MS/s, noise off", model_record)

        # run the model's 1024-point record with noise through the ideal quantizer
        print(f"model: Icarus on {model.SNDR.points} points, {model.SNDR.cycles} cycles, noise on, "
              f"{model.QUANTIZER_BITS}-bit quantizer over +/-{model.QUANTIZER_SPAN:g} V")
        noisy = model.parameters(fit, offset, noise, SEED, memory=memory, record=model.STAGE)
        long = model.run_model(folder / "model_1024", noisy, model.SNDR, ROOT)
        rebuilt, clipped, sndr = model.quantized_figures(long, model.SNDR, fit)
        model.write_record(folder / "model_1024.txt", f"model rebuilt vd in V at {corner}, {model.SNDR.points} points, "
                           f"{model.SNDR.cycles} cycles at 20 MS/s, noise on, {model.QUANTIZER_BITS}-bit quantizer", rebuilt)
        print(f"model: {clipped} of {model.SNDR.points + model.SNDR.lead_in} residues clipped by the quantizer")

        # measure the transistor sine record as the sfdr bench does
        if full:
            measured, stage_record, stage_figures = model.sine_figures(stage, model.STAGE)
            print(f"stage: G {measured.gain:.5f} from the DC conversions, S {measured.shift * 1e3:.4f} mV from the fold")
            model.write_record(folder / "transistor_32.txt", f"transistor rebuilt vd in V at {corner}, "
                               f"{model.STAGE.points} points, {model.STAGE.cycles} cycles at 20 MS/s", stage_record)
    except (BenchError, NetlistError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # print the figures
    print("model_* figures, comparator_offset_mv and noise_rms_mv are the model's parameters; "
          "model_sfdr_db, model_hd2_dbc, model_hd3_dbc and sndr_db come from the model in Icarus")
    results = {"model_gain": fit.gain, "model_shift_v": fit.shift, "model_offset_mv": fit.offset * 1e3,
               "model_a3": fit.cubic, "comparator_offset_mv": offset * 1e3, "noise_rms_mv": noise * 1e3,
               "model_m1_mv": memory.previous * 1e3, "model_m2_mv": memory.pair * 1e3, "model_k_mv_ns": memory.slope * 1e3,
               "model_k1_mv_ns": memory.slope_previous * 1e3, "model_k0_mv_ns": memory.slope_present * 1e3,
               "model_k2_mv_ns": memory.slope_square * 1e3, "model_k_se_mv_ns": memory.errors["slope"] * 1e3,
               "model_k1_se_mv_ns": memory.errors["slope_previous"] * 1e3,
               "model_k0_se_mv_ns": memory.errors["slope_present"] * 1e3,
               "model_sfdr_db": model_figures["sfdr_db"], "model_hd2_dbc": model_figures["hd2_dbc"],
               "model_hd3_dbc": model_figures["hd3_dbc"], "sndr_db": sndr}
    if full:
        results.update({"transistor_sfdr_db": stage_figures["sfdr_db"], "transistor_hd2_dbc": stage_figures["hd2_dbc"],
                        "transistor_hd3_dbc": stage_figures["hd3_dbc"],
                        "sfdr_error_db": model.sfdr_error_db(model_figures["sfdr_db"], stage_figures["sfdr_db"])})
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
