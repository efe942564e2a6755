"""Block characterisation for the link model"""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import lane_sweeps  # noqa: E402
from lane_decks import DRAM_EDGE, SOURCE_OHMS, UI, LaneError, log  # noqa: E402
from model.spice import figures, read_raw  # noqa: E402

READ_TERMINATION = 50.0
DRAM_OHMS = 50.0
AC_STEP = 20e6
AC_STOP = 20e9
# the sampler's required resolution, taken as given rather than measured
SAMPLER_RESOLUTION = 2e-3
PARALLEL = 2
STAGGER_TABLE = Path(__file__).resolve().parents[1] / "tests" / "cases" / "model_stagger.json"
TRIM_KEYS = ("pu_ohm", "pd_ohm", "zq_pin_v", "node_v", "divider_v", "trip_v_straight", "trip_v_swapped", "vddq")


# Trim
def zq_trim(corner, vddq=None):
    """ZQ replica and driver data from the ZQ block's own deck."""
    try:
        import zq_decks
    except ImportError as exc:
        raise LaneError("bench/zq_decks.py is missing, so the corner has no trim data") from exc
    return zq_decks.characterise_trim(corner, vddq=vddq)


def checked_trim(trim):
    """The trim dict as plain lists, with every key and size the model reads."""
    missing = [key for key in TRIM_KEYS if key not in trim]
    if missing:
        raise LaneError(f"trim data lacks {', '.join(missing)}")
    out = {key: np.asarray(trim[key], dtype=float).tolist() for key in TRIM_KEYS}
    codes = lane_sweeps.CODES + 1
    if len(out["pu_ohm"]) != codes or len(out["pd_ohm"]) != codes or len(out["zq_pin_v"]) != codes:
        raise LaneError(f"trim data must hold {codes} codes a side")
    if np.shape(out["node_v"]) != (codes, codes):
        raise LaneError(f"node_v must be {codes} by {codes}")
    return out


# Read transfer
def sweep_read_transfer(corner):
    """Pad voltage per volt of the DRAM source, through the channel into the pad and a 50 ohm termination."""
    points = int(round(AC_STOP / AC_STEP))
    body = "\n".join([
        corner.preamble("HEISS read transfer"),
        "Vq vddq_die 0 {vddq}",
        "Vsource dram_source 0 dc 0 ac 1",
        "Xdram dram dram_source heiss_dram",
        "Xchannel pad dram heiss_channel",
        "Xpad pad vddq_die 0 heiss_pad",
        f"Rterm pad 0 {READ_TERMINATION:g}",
        ".control", "set num_threads=1",
        f"ac lin {points} {AC_STEP:g} {AC_STOP:g}",
        "write read_transfer.raw v(pad)",
        ".endc", ".end", ""])
    corner.simulate("read_transfer", body)
    record = read_raw(corner.folder / "read_transfer.raw")
    freq = np.real(record["frequency"])
    transfer = record["v(pad)"]
    if freq.size != points or not np.all(np.isfinite(transfer)):
        raise LaneError("read transfer sweep is incomplete")
    gain = abs(transfer[0])
    if not 0.3 < gain < 0.55:
        raise LaneError(f"read transfer has a low-frequency gain of {gain:.3f}, not about 0.5")
    return {"freq_hz": freq.tolist(), "re": np.real(transfer).tolist(), "im": np.imag(transfer).tolist(),
            "source_ohm": DRAM_OHMS, "termination_ohm": READ_TERMINATION, "edge_s": DRAM_EDGE}


# Sampler
def sweep_sampler(corner):
    """Input offset and aperture of one read sampler at Vref = VDDQ/4.

    The offset is the input level at which the decision on the third clock edge
    flips. The aperture is the spread of the bisected crossing times of a 40 mV
    step at levels 16 mV either side of that threshold, and its centre is taken
    against the clock's mid crossing.
    """
    clock_edge = 35e-12
    clock_mid = 3e-9 + clock_edge / 2
    lines = [
        corner.preamble("HEISS read sampler offset and aperture"),
        "Vdd vdd 0 {vdd}", "Vq vddq 0 {vddq}",
        f"Vck ckd 0 pulse(0 {{vdd}} 1n {clock_edge:g} {clock_edge:g} {UI - clock_edge:g} {2 * UI:g})",
        f"Rck ckd clk {SOURCE_OHMS}",
        "Vlevel pinl 0 dc {vddq/4}",
        "Vstep pins pinl dc 0 pulse(0 0 10n 20p 20p 1n 20n)",
        "Rpin pins inp 25",
        "Xpad inp vddq 0 heiss_pad",
        "Vref inn 0 {vddq/4}",
        "Xdut inp inn clk q qb vdd 0 heiss_sampler",
        "* deserialiser input and wire",
        "Cq q 0 7f", "Cqb qb 0 7f",
        ".control", "set num_threads=1",
    ]
    # bisect the threshold against a static input
    # Each tran makes a new plot, so the search state is kept in shell variables.
    lines += [
        "op",
        "let reference = v(inn)", "set vinn = \"$&reference\"",
        "let midway = v(vdd) / 2", "set half = \"$&midway\"",
        "let bound = reference - 0.03", "set low = \"$&bound\"",
        "let bound = reference + 0.03", "set high = \"$&bound\"",
        "repeat 12",
        "  let middle = ($low + $high) / 2",
        "  set middle = \"$&middle\"",
        "  alter vlevel dc = $middle",
        "  tran 2p 3.5n",
        "  meas tran decision find v(q) at=3.49n",
        "  if decision > $half",
        "    set high = $middle",
        "  else",
        "    set low = $middle",
        "  end",
        "end",
        "let threshold = ($low + $high) / 2",
        "set threshold = \"$&threshold\"",
        "let offset = $threshold - $vinn",
        "echo \"sampler_offset_v = $&offset\"",
    ]
    # bisect the crossing time of a 40 mV step around the threshold
    for name, shift in (("above", 0.016), ("centre", 0.0), ("below", -0.016)):
        lines += [
            f"let level = $threshold + {shift}",
            "alter vlevel dc = $&level",
            "set early = 2.85e-9", "set late = 3.15e-9",
            "repeat 9",
            "  let middle = ($early + $late) / 2",
            "  set middle = \"$&middle\"",
            "  let start = $middle - 10e-12",
            "  alter @vstep[pulse] = [ -0.02 0.02 $&start 20p 20p 10n 20n ]",
            "  tran 2p 3.5n",
            "  meas tran decision find v(q) at=3.49n",
            "  if decision > $half",
            "    set early = $middle",
            "  else",
            "    set late = $middle",
            "  end",
            "end",
            f"let found = ($early + $late) / 2 - {clock_mid:g}",
            f"echo \"sampler_crossing_{name}_s = $&found\"",
        ]
    lines += [".endc", ".end", ""]
    found = figures(corner.simulate("sampler_aperture", "\n".join(lines)))
    try:
        offset = found["sampler_offset_v"]
        above, centre, below = (found[f"sampler_crossing_{name}_s"] for name in ("above", "centre", "below"))
    except KeyError as exc:
        raise LaneError(f"sampler deck lost {exc}") from exc

    # reject a bisection that ran into its search bounds
    if abs(offset) > 0.029:
        raise LaneError(f"sampler threshold search hit its bound ({offset * 1e3:.1f} mV)")
    if max(abs(above), abs(below), abs(centre)) > 0.145e-9:
        raise LaneError("sampler aperture search hit its bound")
    return {"offset_v": offset, "aperture_s": abs(above - below), "aperture_centre_s": centre,
            "resolution_v": SAMPLER_RESOLUTION}


# Strobe path
def sweep_strobe_path(corner):
    """Unwrapped rising and falling strobe path delays at the coarse codes."""
    rise, fall = lane_sweeps.sweep_strobe(corner, lane_sweeps.COARSE_CODES, "sweep_strobe")
    coarse = dict(zip(lane_sweeps.COARSE_CODES, zip(rise, fall)))
    codes, rise, fall = lane_sweeps.strobe_plan(coarse, {})
    if np.any(np.diff(rise) <= 0) or np.any(np.diff(fall) <= 0):
        raise LaneError("strobe path delay does not rise with the code")
    return {"codes": codes.tolist(), "rise_s": rise.tolist(), "fall_s": fall.tolist()}


# Stagger
def stagger_table():
    """The committed stagger table alone, for a run that does not sweep the bank."""
    if not STAGGER_TABLE.is_file():
        raise LaneError(f"{STAGGER_TABLE} is missing")
    return {"limits": json.loads(STAGGER_TABLE.read_text())["limits"]}


def sweep_stagger_codes(corner, pu_code, pd_code):
    """The corner's worst tap sequence at every stagger code, and the code nearest its target."""
    sequences = lane_sweeps.sweep_stagger(corner, (pu_code, pd_code))
    target = lane_sweeps.stagger_target(pu_code)
    code = lane_sweeps.pick_stagger(sequences, target)
    shown = [float(value) if np.isfinite(value) else None for value in sequences]
    found = {"pu_code": pu_code, "pd_code": pd_code, "target_s": target, "sequences_s": shown, "code": code}

    # take the limits from the committed table, which only all three corners together can give
    if STAGGER_TABLE.is_file():
        limits = stagger_table()["limits"]
        found["limits"] = limits
        found["table_code"] = sum(1 for limit in limits if pu_code < limit)
        if found["table_code"] != code:
            log(f"stagger table gives code {found['table_code']} at pull-up code {pu_code}, the sweep picks {code}")
    else:
        log(f"{STAGGER_TABLE} is missing, so the parameters hold no stagger table")
    return found


# Characterisation
def characterise(corner, vddq_points=(), trim=zq_trim, sweep_stagger=True):
    """The link model's parameters at one corner, from the corner's block decks.

    `trim(corner, vddq=None)` gives the ZQ replica and driver data. Every deck
    runs in the corner's own folder, at most two at once. Training needs only the
    committed stagger table, so it leaves out the sweep of every stagger code.
    """
    log(f"characterising {corner.name} for the link model")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        trim_job = pool.submit(trim, corner)
        vref_job = pool.submit(lane_sweeps.sweep_vref, corner)
        read_job = pool.submit(sweep_read_transfer, corner)
        sampler_job = pool.submit(sweep_sampler, corner)
        strobe_job = pool.submit(sweep_strobe_path, corner)
        extra_jobs = [pool.submit(trim, corner, vddq=float(volts)) for volts in vddq_points]

        # pick the trim codes nearest 50 ohm for the stagger sweep
        trim_data = checked_trim(trim_job.result())
        pu_code = lane_sweeps.nearest_code(trim_data["pu_ohm"])
        pd_code = lane_sweeps.nearest_code(trim_data["pd_ohm"])
        log(f"trim codes nearest 50 ohm: {pu_code} and {pd_code}")
        stagger_job = pool.submit(sweep_stagger_codes, corner, pu_code, pd_code) if sweep_stagger else None

        parameters = {
            "source": f"bench/train_blocks.py characterise at the {corner.name} corner",
            "corner": corner.name,
            "vdd": corner.vdd,
            "vddq": corner.vddq,
            "ui_s": UI,
            "trim": trim_data,
            "trim_at_vddq": [checked_trim(job.result()) for job in extra_jobs],
            "vref_v": vref_job.result().tolist(),
            "strobe": strobe_job.result(),
            "read": read_job.result(),
            "sampler": sampler_job.result(),
            "stagger": stagger_job.result() if stagger_job else stagger_table(),
        }
    check_finite(parameters)
    cpu = sum(usage.get("cpu_s", 0.0) for usage in corner.usage.values())
    log(f"{corner.name} characterised in {cpu:.0f} CPU-s")
    return parameters


def check_finite(value, path="parameters"):
    """Raise on any NaN or infinity, which JSON can't carry."""
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{path}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            check_finite(item, f"{path}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise LaneError(f"{path} is not finite")
