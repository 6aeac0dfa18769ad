"""The model bench, run by signoff at each corner as a command bench."""

import math
import resource
import os
import sys
from pathlib import Path

import numpy as np

from . import bitline, decks, failure, mismatch, parameters, spice

SUPPLIES = (1.6, 1.8, 1.95)
# periphery mismatch samples of the timing deck, seeds 1 to TIMING_SAMPLES
TIMING_SAMPLES = 10


def supply_label(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise spice.SimulationError(f"{path}: missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def cell_sigmas(header_text, netlist_text):
    """Threshold sigmas of the access device and pull-down that conduct in each read."""
    devices = mismatch.devices(netlist_text, "bitcell", "xcell")
    out = {}
    for read, spec in decks.READS.items():
        side = spec["falling"]
        access = mismatch.pick(devices, "nfet_01v8", ("wl",), channel=(side,))
        if len(access) != 1:
            raise spice.SimulationError(f"bitcell: no single access device on {side}")
        drain, _, source, _ = access[0].nets
        low = source if drain == side else drain
        pull_down = [d for d in devices if d.model.endswith("nfet_01v8") and d is not access[0]
                     and {d.nets[0], d.nets[2]} == {low, "vss"}]
        if len(pull_down) != 1:
            raise spice.SimulationError(f"bitcell: no single pull-down on {low}")
        out[read] = {name: mismatch.sigma_vt(header_text, d.model, d.w, d.l)
                     for name, d in (("access", access[0]), ("pull_down", pull_down[0]))}
    return out


def amplifier_devices(netlist_text):
    devices = mismatch.devices(netlist_text, "column_slice", "xslice")
    pair = mismatch.pick(devices, "nfet_01v8", ("dl", "dlb"), channel=("y", "yb"))
    latch = mismatch.pick(devices, "pfet_01v8", ("y", "yb"), channel=("vdd",))
    completion = mismatch.pick(devices, "nfet_01v8", ("y", "yb"), channel=("y", "yb"))
    # the drawn slice holds dummies on vss, which none of these picks match
    if len(pair) != 4 or len(latch) != 2 or len(completion) != 2:
        raise spice.SimulationError(f"column_slice: found {len(pair)} pair fingers, {len(latch)} latch "
                                    f"and {len(completion)} completion devices, expected 4, 2 and 2")
    return pair, latch, completion


def timing_load_devices(netlist_text):
    """ngspice names of every kit device in the blocks that load the timing deck's control path."""
    return [device.vector for cell, top in decks.timing_loads()
            for device in mismatch.devices(netlist_text, cell, top)]


def supply_runs(folder, header, netlist, vdd, cell_sigma, probe=()):
    """Model differentials and their cell-current sigmas at one supply, and the timing run's log."""
    tag = supply_label(vdd)
    cells_log = spice.run(decks.cells(header, netlist, vdd, tag), f"cells_{tag}", folder)
    capacitance_log = spice.run(decks.capacitance(header, netlist, vdd), f"capacitance_{tag}", folder)
    timing_log = spice.run(decks.timing(header, netlist, vdd, tag, probe=probe), f"timing_{tag}", folder)
    reads = parameters.reads(folder, vdd, tag, cells_log, capacitance_log, timing_log)
    out = {}
    for name, entry in reads.items():
        read = entry["read"]
        sigmas = cell_sigma[name]
        nominal = bitline.differential(read)
        # access device: a threshold shift is a shift of the wordline
        access = bitline.differential(read, wordline_shift=-sigmas["access"])
        # pull-down: the table with its gate raised, scaled to one sigma
        raised = entry["raised"]
        scale = sigmas["pull_down"] / decks.PULL_DOWN_STEP

        def weaker(v_bl, v_wl):
            base = read.cell(v_bl, v_wl)
            return base - scale * (raised(v_bl, v_wl) - base)

        pull_down = bitline.differential(read, cell_current=weaker)
        out[name] = {"dv": nominal, "sigma": math.hypot(access - nominal, pull_down - nominal),
                     "read": read}
    return out, timing_log


def sample_sigma(values, source):
    """Standard deviation of mismatch samples. Samples that cannot differ void the run."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise spice.SimulationError(f"{source}: {values.size} samples, at least 2 needed")
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{source}: samples that are not finite")
    if np.ptp(values) == 0:
        raise spice.SimulationError(f"{source}: every sample is the same, so no mismatch was drawn")
    return float(np.std(values, ddof=1))


def timing_runs(folder, header_text, netlist, vdd, reads, thresholds):
    """Differentials of the nominal reads along the wordline and sae of each timing sample.

    Each sample draws the kit's mismatch with its own seed, and the blocks that load
    the control path are set back to their nominal thresholds, so the periphery alone
    moves the timing.
    """
    devices = list(thresholds)
    out = {name: [] for name in reads}
    timing = []
    for seed in range(1, TIMING_SAMPLES + 1):
        tag = f"{supply_label(vdd)}_sample_{seed}"
        header = folder / f"header_sample_{seed}.spice"
        header.write_text(spice.header_with_mismatch(header_text, seed))
        deck = decks.timing(header, netlist, vdd, tag, probe=devices, thresholds=thresholds)
        log = spice.run(deck, f"timing_{tag}", folder)
        held = parameters.thresholds(log, devices)
        moved = [device for device in devices if not math.isclose(held[device], thresholds[device],
                                                                    rel_tol=1e-6, abs_tol=1e-9)]
        if moved:
            raise spice.SimulationError(f"timing sample {seed}: {len(moved)} load devices kept their mismatch, "
                                        f"first {moved[0]}")
        sample = parameters.retimed(reads, folder / f"wordline_{tag}.txt", log)
        for name, read in sample.items():
            out[name].append(bitline.differential(read))
        timing.append({name: (read.t_start, read.t_sae) for name, read in sample.items()})
    return {name: np.array(values) for name, values in out.items()}, timing


def offset_runs(folder, header, netlist, vdd, header_text, netlist_text):
    pair, latch, completion = amplifier_devices(netlist_text)
    shifted = {"latch": latch[0].vector, "completion": completion[0].vector}
    log = spice.run(decks.offset(header, netlist, vdd, shifted), "offset", folder)
    names = ["lower_reads_one", "upper_reads_one", "offset_nominal", "offset_nominal_lower",
             "offset_nominal_upper"]
    for name in shifted:
        names += [f"offset_{name}", f"offset_{name}_lower", f"offset_{name}_upper"]
    values = spice.figures(log, names, "offset run")
    if values["lower_reads_one"] != 0 or values["upper_reads_one"] != 1:
        raise spice.SimulationError("offset run: the ends of the bracket do not decide 0 and 1")
    nominal = values["offset_nominal"]
    for name in shifted:
        ends = (values[f"offset_{name}_lower"], values[f"offset_{name}_upper"])
        bracket = (nominal - decks.SENSITIVITY_BRACKET, nominal + decks.SENSITIVITY_BRACKET)
        if np.isclose(ends[0], bracket[0], atol=1e-9) or np.isclose(ends[1], bracket[1], atol=1e-9):
            raise spice.SimulationError(f"offset run: the {name} search ended at its bracket")

    sensitivities = {name: abs(values[f"offset_{name}"] - nominal) / decks.SENSITIVITY_SHIFT for name in shifted}
    # each finger carries half of its side, so it moves the offset by half its shift
    terms = [(0.5, d) for d in pair]
    terms += [(sensitivities["latch"], d) for d in latch]
    terms += [(sensitivities["completion"], d) for d in completion]
    sigma = math.sqrt(sum((s * mismatch.sigma_vt(header_text, d.model, d.w, d.l)) ** 2 for s, d in terms))
    return nominal, sigma, sensitivities


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu time: {sum(u.ru_utime + u.ru_stime for u in used):.1f} s, model and simulations", file=sys.stderr)


def read_only(folder, header, netlist, vdd, sigmas):
    """The model's two reads at the corner's own supply, from its cell, capacitance
    and timing runs alone."""
    own, _ = supply_runs(folder, header, netlist, vdd, sigmas)
    model_mv = {name: 1e3 * entry["dv"] for name, entry in own.items()}
    smaller = min(own, key=lambda name: own[name]["dv"])
    report({"bl_diff_model_mv": model_mv[smaller],
            "read0_model_mv": model_mv["read0"],
            "read1_model_mv": model_mv["read1"],
            "sigma_cell_mv": 1e3 * own[smaller]["sigma"]})


def main(argv):
    folder, header, netlist, corner_vdd = environment()
    header_text = header.read_text()
    netlist_text = netlist.read_text()
    sigmas = cell_sigmas(header_text, netlist_text)
    if argv == ["--read"]:
        read_only(folder, header, netlist, corner_vdd, sigmas)
        return
    if argv:
        raise spice.SimulationError(f"unknown arguments {' '.join(argv)}; the one option is --read")

    load_devices = timing_load_devices(netlist_text)
    supplies = sorted(set(SUPPLIES) | {corner_vdd})
    results = {}
    for vdd in supplies:
        if math.isclose(vdd, corner_vdd):
            results[vdd], timing_log = supply_runs(folder, header, netlist, vdd, sigmas, probe=load_devices)
            nominal_thresholds = parameters.thresholds(timing_log, load_devices)
        else:
            # a second .param line does not override the first in ngspice
            supply_header = folder / f"header_{supply_label(vdd)}.spice"
            supply_header.write_text(spice.header_at_supply(header_text, vdd))
            results[vdd], _ = supply_runs(folder, supply_header, netlist, vdd, sigmas)

    # periphery timing, at the corner's own supply and used at all three
    own = results[corner_vdd]
    timing_dv, timing_windows = timing_runs(folder, header_text, netlist, corner_vdd,
                                            {name: entry["read"] for name, entry in own.items()},
                                            nominal_thresholds)
    sigma_timing = {name: sample_sigma(values, f"timing samples of {name}") for name, values in timing_dv.items()}

    # transistor reference
    log = spice.run(decks.column(header, netlist), "column", folder)
    column = spice.figures(log, ["true_read0", "comp_read0", "true_read1", "comp_read1", "bl_diff_mv"], "column run")
    transistors = {"read0": 1e3 * (column["comp_read0"] - column["true_read0"]),
                   "read1": 1e3 * (column["true_read1"] - column["comp_read1"])}

    offset_mean, offset_sigma, sensitivities = offset_runs(folder, header, netlist, corner_vdd, header_text, netlist_text)
    log = spice.run(decks.noise(header, netlist), "noise", folder)
    noise = 1e-6 * spice.figures(log, ["vn_uv_rms"], "noise run")["vn_uv_rms"]

    model_mv = {name: 1e3 * own[name]["dv"] for name in own}
    model_min = min(model_mv.values())
    smaller = min(own, key=lambda name: own[name]["dv"])
    transistor_min = column["bl_diff_mv"]
    # a read that fails in the column bench leaves a negative reference, which still
    # compares, but a zero one does not
    if abs(transistor_min) < 1e-3:
        raise spice.SimulationError(f"column run: bl_diff_mv = {transistor_min}, no reference")

    figures = {
        "bl_diff_error_pct": 100 * abs(model_min - transistor_min) / abs(transistor_min),
        "bl_diff_model_mv": model_min,
        "bl_diff_transistor_mv": transistor_min,
        "read0_model_mv": model_mv["read0"],
        "read1_model_mv": model_mv["read1"],
        "read0_transistor_mv": transistors["read0"],
        "read1_transistor_mv": transistors["read1"],
        "sigma_cell_mv": 1e3 * own[smaller]["sigma"],
        "sigma_timing_mv": 1e3 * sigma_timing[smaller],
        "sigma_dv_mv": 1e3 * math.hypot(own[smaller]["sigma"], sigma_timing[smaller]),
        "offset_mean_mv": 1e3 * offset_mean,
        "offset_sigma_mv": 1e3 * offset_sigma,
        "noise_uv_rms": 1e6 * noise,
    }
    for vdd in SUPPLIES:
        runs = results[vdd]
        label = supply_label(vdd)
        args = (runs["read0"]["dv"], runs["read1"]["dv"], runs["read0"]["sigma"], runs["read1"]["sigma"],
                offset_mean, offset_sigma, noise, sigma_timing["read0"], sigma_timing["read1"])
        per_read = max(failure.log_read_failure(*args))
        figures[f"bl_diff_model_mv_{label}"] = 1e3 * min(r["dv"] for r in runs.values())
        figures[f"sigma_cell_mv_{label}"] = 1e3 * min(runs.values(), key=lambda r: r["dv"])["sigma"]
        figures[f"fail_read_log10_{label}"] = failure.log10(per_read)
        figures[f"fail_macro_log10_{label}"] = failure.log10(failure.log_macro_failure(*args))

    summary = [f"{name} {value:.6g}" for name, value in figures.items()]
    summary += [f"sigma_vt_{read}_{name}_mv {1e3 * value:.6g}" for read in sigmas for name, value in sigmas[read].items()]
    summary += [f"offset_sensitivity_{name} {value:.6g}" for name, value in sensitivities.items()]
    summary += [f"sigma_timing_{name}_mv {1e3 * value:.6g}" for name, value in sigma_timing.items()]
    summary.append(f"timing_read_correlation {np.corrcoef(timing_dv['read0'], timing_dv['read1'])[0, 1]:.4g}")
    for k, window in enumerate(timing_windows):
        summary.append(f"timing_sample_{k + 1} " + " ".join(
            f"{name}_mv {1e3 * timing_dv[name][k]:.6g} {name}_t_start_ns {1e9 * window[name][0]:.6g} "
            f"{name}_t_sae_ns {1e9 * window[name][1]:.6g}" for name in timing_dv))
    for vdd in supplies:
        for name, entry in results[vdd].items():
            read = entry["read"]
            top = read.loads.matrix(np.full(bitline.SIZE, vdd))
            summary.append(f"{name}_{supply_label(vdd)} c_bl_read_ff {1e15 * top[0, 0]:.4g} "
                           f"c_dl_read_ff {1e15 * top[1, 1]:.4g} r_mux_kohm {1e-3 / read.loads.conductance(vdd):.4g} "
                           f"t_start_ns {1e9 * read.t_start:.4g} t_sae_ns {1e9 * read.t_sae:.4g}")
    (folder / "model_figures.txt").write_text("\n".join(summary) + "\n")
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, bitline.ModelInputError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
