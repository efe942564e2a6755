#!/usr/bin/env python3
"""HEISS transistor lane"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane_measure  # noqa: E402
import training  # noqa: E402
import neighbours  # noqa: E402
from lane_decks import (PAIR, UI, Corner, LaneError, Options, lane_deck, lane_registration, lane_timelines,  # noqa: E402
                        log, slice_deck, start_ladder, termination_deck)
from model import measure  # noqa: E402
from model.link import ModelError  # noqa: E402
from model.spice import SpiceError, read_raw  # noqa: E402


# the typical corner's strobe path fit in 12.4 fixed point, and 40 and 64 codes, at the unused addresses 8 and 9
OTHER_REGISTERS = {"typical": [[8, 517], [9, 1292]], "reset": [[8, 640], [9, 1024]]}
OTHER_REGISTERS_CORNER = "slow"


def lane_codes(corner, pool, read, options):
    """Codes that the logic trained on the corner's model, and the read termination at them."""
    model, registers, failures, settings = training.train(corner)
    if failures:
        raise LaneError(f"training failed ({', '.join(failures)}), so the lane has no codes")
    termination = pool.submit(corner.simulate, "termination", termination_deck(corner, read, settings, options),
                              ladder=start_ladder(options))

    # the trained strobe path, for the record
    delay = model.delay_ui(settings["delay_code"]) * UI
    settings["strobe_ps"] = delay * 1e12
    settings["vref_mv"] = model.vref_v[settings["vref_code"]] * 1e3
    log(f"delay code {settings['delay_code']} ({settings['strobe_ps']:.0f} ps in the model), word phase"
        f" {settings['word_phase']}, Vref code {settings['vref_code']} ({settings['vref_mv']:.1f} mV)")

    # read eye at the pad, for the plots
    termination.result()
    record = read_raw(corner.folder / "termination.raw")
    pad = (record["time"], record["v(pad_dq)"])
    window = (read.read_start, read.read_end + 1e-9)
    zero, available = measure.locate_stream(*pad, read.read_bits, *window, UI)
    eye = measure.stream_eye(*pad, read.read_bits, zero, available, UI)
    log(f"read levels at the pad {eye['low'] * 1e3:.0f} to {eye['high'] * 1e3:.0f} mV")
    return SimpleNamespace(settings=settings, model=model, registers=registers, termination=record,
                           read_zero=zero, read_eye=eye)


def other_register_codes(corner, settings):
    """Codes that the logic trains on the corner's model after each case of writes to addresses 8 and 9.

    A case whose codes equal those of an earlier read, the lane's own first, takes
    that read's transient. Every other case gets a read transient of its own.
    """
    cases = {}
    for case, writes in OTHER_REGISTERS.items():
        registers = training.train_on_model(training.model_file(corner), corner.folder / f"logic_other_{case}", writes)
        failures = training.failed_steps(registers)
        codes = training.trained_settings(registers)
        log(f"other registers {case} {writes}: logic trained codes {codes} in {registers['clocks']} word clocks,"
            f" failed steps: {', '.join(failures) or 'none'}")

        # reuse an earlier read with the same codes
        earlier = {"read": settings} | {found.transient: found.settings for found in cases.values()}
        transient = next((name for name, before in earlier.items() if same_codes(codes, before)), f"read_other_{case}")
        if transient == "read":
            log(f"other registers {case}: the codes equal the lane's own, so the lane's own read transient is"
                " this case's read")
        elif transient != f"read_other_{case}":
            log(f"other registers {case}: the codes equal those of {transient}, so that transient is this case's read")
        else:
            log(f"other registers {case}: the codes differ from the lane's own, so {transient} runs with them on"
                " the lane's read timeline with the neighbour tables and termination record of the lane's own codes")
        cases[case] = SimpleNamespace(writes=writes, settings=codes, failures=failures, transient=transient)
    return cases


def same_codes(first, second):
    return all(first[name] == second[name] for name in training.CODES)


def tables_for(slice_record, write, timeline, termination=None):
    """Neighbour tables with every source's mean checked against the slice's own."""
    grid, tables = neighbours.neighbour_tables(slice_record, write, timeline, termination)
    for name, neighbour, own in neighbours.source_means(grid, tables, slice_record, write, timeline, termination):
        log(f"neighbour {name}: {neighbour * 1e3:.4f} mA each, slice {own * 1e3:.4f} mA")
    neighbours.check_means(neighbours.source_means(grid, tables, slice_record, write, timeline, termination))
    return grid, tables


def write_figures(data, corner, write, grid, tables, rails):
    """Eye, rails over `rails`, energy and the current balance of one write transient."""
    window = (write.burst_start, write.burst_start + neighbours.replay_period(write.burst_bits))
    leads, pins = neighbours.current_balance(data, grid, tables, *window)
    log(f"write current balance: leads {leads * 1e3:.3f} mA, pins {pins * 1e3:.3f} mA")
    neighbours.check_balance(leads, pins)
    eye = lane_measure.write_eye(data, write)
    vddq, vss = lane_measure.rail_noise(data, *rails)
    bits = round((window[1] - window[0]) / UI)
    byte, pin = lane_measure.write_energy(data, corner.vdd, corner.vddq, *window, bits)
    return {"eye": eye, "vddq": vddq, "vss": vss, "byte": byte, "pin": pin}


def main():
    parser = argparse.ArgumentParser(description="HEISS training and transistor lane at the signoff corner")
    parser.add_argument("bench", nargs="?", choices=("train", "lane"), default="lane",
                        help="train: blocks, model and logic only; lane: the same, then the transistor lane")
    arguments = parser.parse_args()
    try:
        return run_training() if arguments.bench == "train" else run_lane()
    except (LaneError, SpiceError, measure.MeasureError, ModelError) as exc:
        print(f"lane: failed: {exc}", file=sys.stderr, flush=True)
        return 1


def model_error_pct(model, transistors):
    """Model eye height against the transistor lane's, in percent of the lane's."""
    if transistors <= 0:
        raise LaneError(f"the transistor write eye is closed ({transistors * 1e3:.1f} mV)")
    return abs(model - transistors) / transistors * 100


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def run_training():
    corner = Corner()
    log(f"corner {corner.name}, VDD {corner.vdd} V, VDDQ {corner.vddq} V, work in {corner.folder}")
    model, registers, failures, settings = training.train(corner)
    results = training.figures(model, registers, failures, settings)
    results["train_cpu_s"] = sum(usage["cpu_s"] for usage in corner.usage.values())
    show(results)
    return 0


def write_modes(options):
    """De-emphasis modes of the write, off only where `make lane-emph-off` asks for it."""
    return {"on": 1, "off": 0} if options.emph_off else {"on": 1}


def run_lane():
    corner = Corner()
    options = Options()
    write, read = lane_timelines(options.burst_words)
    log(f"corner {corner.name}, VDD {corner.vdd} V, VDDQ {corner.vddq} V, work in {corner.folder}")
    log(f"max step {options.max_step:.3g} s, bypass {options.bypass}, reltol {options.reltol:g},"
        f" {options.burst_words} burst words")
    modes = write_modes(options)

    # check the rail windows before any transient runs
    write_rails, read_rails = write.rail_window(), read.rail_window()
    log(f"rail windows: write {write_rails[0] * 1e9:.2f} to {write_rails[1] * 1e9:.2f} ns,"
        f" read {read_rails[0] * 1e9:.2f} to {read_rails[1] * 1e9:.2f} ns")

    with lane_registration(), ThreadPoolExecutor(max_workers=PAIR) as pool:
        picks = lane_codes(corner, pool, read, options)
        settings = picks.settings

        # record the slice in each mode
        slices = {mode: pool.submit(corner.simulate, f"slice_emph_{mode}",
                                    slice_deck(corner, write, dict(settings, emph=value), f"slice_emph_{mode}", options),
                                    ladder=start_ladder(options))
                  for mode, value in modes.items()}

        # train again after writes to addresses 8 and 9 while the slice records run
        others = other_register_codes(corner, settings) if corner.name == OTHER_REGISTERS_CORNER else {}
        for job in slices.values():
            job.result()
        records = {mode: read_raw(corner.folder / f"slice_emph_{mode}.raw") for mode in modes}

        # build the neighbours and check the PWL tables against grid tables
        write_tables = {mode: tables_for(records[mode], write, write) for mode in modes}
        read_tables = tables_for(records["on"], write, read, picks.termination)
        grid, tables = write_tables["on"]
        for copy in ("pwl", "table"):
            corner.simulate(f"source_check_{copy}",
                            neighbours.source_check_deck(corner, grid, tables, write.burst_start, copy))
        source_difference = lane_measure.source_difference(read_raw(corner.folder / "source_check_pwl.raw"),
                                                           read_raw(corner.folder / "source_check_table.raw"))
        log(f"PWL against grid tables: {source_difference * 1e3:.2f} mV at most")

        # run the write and read transients, two at a time
        jobs = {f"write_emph_{mode}": (write, dict(settings, emph=value), write_tables[mode])
                for mode, value in modes.items()}
        jobs["read"] = (read, settings, read_tables)
        for case in others.values():
            if case.transient not in jobs:
                jobs[case.transient] = (read, case.settings, read_tables)
        order = ["write_emph_on", "read"] + [name for name in jobs if name not in ("write_emph_on", "read")]
        running = {name: pool.submit(corner.simulate, name,
                                     lane_deck(corner, jobs[name][0], jobs[name][1],
                                               neighbours.table_sources(*jobs[name][2]), name, options),
                                     whole_lane=True, ladder=start_ladder(options))
                   for name in order}
        for job in running.values():
            job.result()

    # measure the writes
    writes = {}
    for mode in modes:
        data = read_raw(corner.folder / f"write_emph_{mode}.raw")
        writes[mode] = write_figures(data, corner, write, *write_tables[mode], write_rails)
        if mode == "on":
            write_data = data
    main_write = writes["on"]

    # measure the read
    data = read_raw(corner.folder / "read.raw")
    leads, pins = neighbours.current_balance(data, *read_tables, *read_rails)
    log(f"read current balance: leads {leads * 1e3:.3f} mA, pins {pins * 1e3:.3f} mA")
    neighbours.check_balance(leads, pins)
    read_vddq, read_vss = lane_measure.rail_noise(data, *read_rails)
    read_errors, read_count, best = lane_measure.read_back(data, read, corner.vdd)

    # measure the reads after writes to addresses 8 and 9
    other_reads = {}
    for case, found in others.items():
        if found.transient not in other_reads:
            other_reads[found.transient] = (lane_measure.read_back(read_raw(corner.folder / f"{found.transient}.raw"),
                                                                   read, corner.vdd, found.transient)
                                            if found.transient != "read" else (read_errors, read_count, best))
        errors, count, offset = other_reads[found.transient]
        log(f"other registers {case}: {errors} of {count} read bits wrong in {found.transient}, fewest errors"
            f" {offset[1]} at {offset[0]:+d} bits from the frame")

    slice_record = records["on"]
    slope_window = (write.burst_start, write.burst_start + neighbours.replay_period(write.burst_bits))
    slope = measure.peak_slope_ratio(slice_record["time"], slice_record["i(vpin_dq)"], *slope_window)
    np.savez_compressed(corner.folder / "eyes.npz", time=write_data["time"], dram_dq=write_data["v(dram_dq)"],
                        pad_dq=write_data["v(pad_dq)"], write_centre=main_write["eye"]["centre"],
                        read_zero=picks.read_zero, read_centre=picks.read_eye["centre"],
                        slice_time=picks.termination["time"], slice_pad=picks.termination["v(pad_dq)"], write_bits=write.bits[-write.burst_bits:],
                        read_bits=read.read_bits, ui=UI)

    eye = main_write["eye"]
    model_eye = picks.model.write_eye()["height_v"]
    results = {
        "write_errors": eye["errors"],
        "write_bits": eye["bits"],
        "write_eye_bits": eye["folded"],
        "read_errors": read_errors,
        "read_bits": read_count,
        "write_eye_height_mv": eye["height"] * 1e3,
        "model_write_eye_height_mv": model_eye * 1e3,
        "eye_model_error_pct": model_error_pct(model_eye, eye["height"]),
        "write_eye_width_ui": eye["width"],
        "write_eye_width_at_110mv_ui": eye["width_at"],
        "vddq_noise_mv": lane_measure.worse(main_write["vddq"], read_vddq) * 1e3,
        "vss_noise_mv": lane_measure.worse(main_write["vss"], read_vss) * 1e3,
        "vddq_noise_write_mv": main_write["vddq"] * 1e3,
        "vss_noise_write_mv": main_write["vss"] * 1e3,
        "vddq_noise_read_mv": read_vddq * 1e3,
        "vss_noise_read_mv": read_vss * 1e3,
        "write_energy_pj": main_write["byte"] * 1e12,
        "write_energy_pin_pj": main_write["pin"] * 1e12,
        "peak_slope_ratio": slope,
        "neighbour_source_diff_mv": source_difference * 1e3,
        "pu_code": settings["pu_code"], "pd_code": settings["pd_code"],
        "pu_code_ohm": picks.model.pu_ohm(settings["pu_code"]), "pd_code_ohm": picks.model.pd_ohm(settings["pd_code"]),
        "stagger_code": settings["stagger"],
        "vref_code": settings["vref_code"], "delay_code": settings["delay_code"],
        "strobe_delay_ps": settings["strobe_ps"], "word_phase": settings["word_phase"],
        "read_best_offset": best[0], "read_best_offset_errors": best[1], "emph": settings["emph"],
    }
    if others:
        case_reads = {case: other_reads[found.transient] for case, found in others.items()}
        results["read_errors_other_registers"] = max(errors for errors, _, _ in case_reads.values())
        results["read_bits_other_registers"] = min(count for _, count, _ in case_reads.values())
        for case, found in others.items():
            errors, _, offset = case_reads[case]
            results[f"read_errors_other_{case}"] = errors
            results[f"read_best_offset_other_{case}"] = offset[0]
            results[f"training_failures_other_{case}"] = len(found.failures)
            results[f"delay_code_other_{case}"] = found.settings["delay_code"]
            results[f"word_phase_other_{case}"] = found.settings["word_phase"]
    for mode in modes:
        if len(modes) > 1:
            results[f"write_eye_height_emph_{mode}_mv"] = writes[mode]["eye"]["height"] * 1e3
            results[f"write_eye_width_emph_{mode}_ui"] = writes[mode]["eye"]["width"]
            results[f"write_eye_width_at_110mv_emph_{mode}_ui"] = writes[mode]["eye"]["width_at"]
    results["lane_cpu_s"] = sum(usage["cpu_s"] for usage in corner.usage.values())
    results["lane_peak_mb"] = max(usage["peak_mb"] for usage in corner.usage.values())
    for name in running:
        results[f"{name}_cpu_s"] = corner.usage[name]["cpu_s"]
        results[f"{name}_peak_mb"] = corner.usage[name]["peak_mb"]
    show(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
