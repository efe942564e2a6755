"""Training of the byte logic on a corner's link model"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane_sweeps  # noqa: E402
import logic  # noqa: E402
import train_blocks  # noqa: E402
import train_write  # noqa: E402
from lane_decks import LaneError, log  # noqa: E402
from model.link import LinkModel  # noqa: E402

# status bits of a step that failed
FAILED_STEPS = {"ZQ search": 1 << 2, "ZQ counter": 1 << 3, "read centring": 1 << 4, "sequencer time-out": 1 << 5}
DONE = 1 << 0
EMPHASIS = 1
CODES = ("pu_code", "pd_code", "stagger", "vref_code", "delay_code", "word_phase")
REGISTER_WRITES = "HEISS_REGISTER_WRITES"


def train_on_model(model_path, work, writes=()):
    """Run the logic in Icarus against the model at `model_path` and return its registers.

    `writes` holds (address, value) register writes that follow the model's own
    registers and come before training starts.
    """
    from cocotb_tools.runner import get_runner

    work.mkdir(parents=True, exist_ok=True)
    codes = work / "codes.json"
    results = work / "results.xml"
    for stale in (codes, results):
        stale.unlink(missing_ok=True)
    env = logic.environment(work)
    env["HEISS_MODEL"] = str(model_path)
    env["HEISS_CODES"] = str(codes)
    # The runner lets the caller's environment override its own, so a stray setting would reach every training.
    if REGISTER_WRITES in os.environ:
        raise LaneError(f"{REGISTER_WRITES} is set in the environment, so the training's own register writes"
                        " cannot be given; unset it")
    env[REGISTER_WRITES] = json.dumps([[int(address), int(value)] for address, value in writes])

    # build and train
    runner = get_runner("icarus")
    runner.build(sources=logic.sources(), hdl_toplevel=logic.TOP, build_dir=work / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    try:
        runner.test(test_module="train_case", hdl_toplevel=logic.TOP, build_dir=work / "sim_build", test_dir=work,
                    results_xml=str(results), extra_env=env, seed=1, log_file=work / "train.log")
    except RuntimeError as error:
        raise LaneError(f"the logic simulation stopped: {error}") from None
    tests, failing = logic.read_results(results)
    if failing or not codes.is_file():
        raise LaneError(f"the training run failed ({', '.join(failing) or 'no codes written'}); see {work / 'train.log'}")
    return json.loads(codes.read_text())


def failed_steps(registers):
    """Names of the training steps that failed, with an unfinished training counted as one."""
    status = registers["status"]
    names = [name for name, bit in FAILED_STEPS.items() if status & bit]
    if not status & DONE or not registers.get("train_done"):
        names.append("unfinished")
    if registers.get("train_fail") and not names:
        names.append("flagged")
    return names


def trained_settings(registers):
    """Lane settings from the trained registers, with de-emphasis on."""
    return {"pu_code": registers["pu_code"], "pd_code": registers["pd_code"], "stagger": registers["stagger"],
            "vref_code": registers["vref"], "delay_code": registers["delay"],
            "word_phase": registers["word_phase"], "emph": EMPHASIS}


def model_file(corner):
    return corner.folder / "model.json"


def train(corner, writes=()):
    """Characterise the corner's blocks, build the model, train the logic on it and add the write side."""
    parameters = train_blocks.characterise(corner, sweep_stagger=False)
    model_path = model_file(corner)
    model_path.write_text(json.dumps(parameters) + "\n")
    registers = train_on_model(model_path, corner.folder / "logic", writes)
    failures = failed_steps(registers)
    settings = trained_settings(registers)
    log(f"logic trained codes {settings} in {registers['clocks']} word clocks,"
        f" failed steps: {', '.join(failures) or 'none'}")

    # write side of the model and the tap sequence at the trained codes
    trim = (settings["pu_code"], settings["pd_code"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        write = pool.submit(train_write.characterise_write, corner, *trim, settings["stagger"], EMPHASIS)
        sequence = pool.submit(lane_sweeps.sweep_stagger, corner, trim, [settings["stagger"]])
        parameters["write"] = write.result()
        settings["stagger_seq_s"] = float(sequence.result()[0])
    model_path.write_text(json.dumps(parameters) + "\n")
    return LinkModel.load(model_path), registers, failures, settings


def figures(model, registers, failures, settings):
    """The training bench's figures, model rows tagged in their names."""
    eye = model.write_eye()
    plan = model.rails()
    worst = model.rails(shifts="worst")
    margin, assumed = model.read_margin_ui()
    found = {
        "training_failures": len(failures),
        "training_clocks": registers["clocks"],
        "pu_code": settings["pu_code"], "pd_code": settings["pd_code"],
        "pu_ohm": model.pu_ohm(settings["pu_code"]), "pd_ohm": model.pd_ohm(settings["pd_code"]),
        "stagger_code": settings["stagger"], "stagger_seq_ps": settings["stagger_seq_s"] * 1e12,
        "vref_code": settings["vref_code"],
        "delay_code": settings["delay_code"], "word_phase": settings["word_phase"],
        "read_margin_ui": margin,
        "model_write_eye_height_mv": eye["height_v"] * 1e3,
        "model_write_eye_width_ui": eye["width_ui"],
        "model_vddq_noise_mv": plan["vddq_v"] * 1e3,
        "model_vss_noise_mv": plan["vss_v"] * 1e3,
        "model_vddq_noise_worst_mv": worst["vddq_v"] * 1e3,
        "model_vss_noise_worst_mv": worst["vss_v"] * 1e3,
    }
    for name, value in assumed.items():
        if isinstance(value, (int, float)):
            found[f"read_margin_{name}"] = value
    return found
