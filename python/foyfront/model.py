"""The model bench: block benches on the cells at one corner, then the real-number model."""

import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from foyfront import blocks, budget, capacitors, linearity, spectrum
from foyfront.ramp import Step, ideal_code, output_code, write_table
from foyfront.steps import PATTERN, in_range

DISCARDED = 4
RAMP_STEPS = 64
SINE_POINTS = 4096
SINE_BIN = 409
SINE_DBFS = -1.0
RATE_HZ = 1e7
SLOW_CONVERSIONS = 32768
# coherent bins of the SNDR sweep, from about 1 MHz to just under half the rate
SWEEP_BINS = (409, 819, 1229, 1639, 2047)
MODEL_SEED = 1
COLUMNS = ["conversion", "time_ns", "vin_v", "residue_v", "vref_v", "d1", "d2", "coarse", "code", "bank"]

MODEL_SOURCES = ["rtl/sequencer.sv", "rtl/subadc_logic.sv", "model/subadc_model.sv",
                 "model/mdac1_model.sv", "model/mdac2_model.sv", "model/back_end.sv",
                 "model/foyfront_model.sv", "benches/model/model_tb.sv"]
TIMELINE_SOURCES = ["rtl/sequencer.sv", "rtl/subadc_logic.sv", "rtl/sequencer_cosim.sv",
                    "benches/model/timeline_tb.sv"]


class ModelError(RuntimeError):
    pass


# the model's own runs

def compile_model(root, sources, output):
    command = ["iverilog", "-g2012", "-I", str(root / "model"), "-o", str(output)]
    command += [str(root / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog: {result.stdout}{result.stderr}".strip())
    return output


def run_model(compiled, parameters, output, options):
    """One run of the model bench; returns its conversions."""
    command = ["vvp", "-n", str(compiled), f"+out={output}"] + options
    if parameters is not None:
        command.append(f"+params={parameters}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run {' '.join(options)}: vvp exited with {result.returncode}")
    if parameters is not None:
        check_parameters(parameters, result.stdout)
    return read_run(output)


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return path


def check_parameters(path, log):
    """Every name in the parameter file must have been read by the model."""
    read = {line.split()[2] for line in log.splitlines() if line.startswith("model: parameter ")}
    unread = [line.split()[0] for line in Path(path).read_text().splitlines()
              if line.strip() and line.split()[0] not in read]
    if unread:
        raise ModelError(f"the model never reads {', '.join(unread)}")


def read_run(path):
    """Conversions of a model run, one a line, every field checked."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    if not rows or rows[0] != COLUMNS:
        raise ModelError(f"{path}: not a model run (header {rows[0] if rows else 'missing'})")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ModelError(f"{path}: line {number} has {len(row)} fields")
        try:
            record = {
                "conversion": int(row[0]), "time_ns": float(row[1]), "vin": float(row[2]),
                "residue": float(row[3]), "vref": float(row[4]), "d1": int(row[5]),
                "d2": int(row[6]), "coarse": int(row[7]), "code": int(row[8]), "bank": row[9]}
        except ValueError:
            raise ModelError(f"{path}: line {number} is not a conversion: {row}") from None
        if record["conversion"] != len(records):
            raise ModelError(f"{path}: line {number} is conversion {record['conversion']}")
        if not all(np.isfinite([record["vin"], record["residue"], record["vref"]])):
            raise ModelError(f"{path}: line {number} holds a value that is not a number")
        records.append(record)
    return records


def ramp_steps(records, steps):
    """The ramp bench's steps: input at one fall of be_sample, residue and digits at the next."""
    if len(records) < DISCARDED + steps + 1:
        raise ModelError(f"the ramp run holds {len(records)} conversions, too few for {steps} steps")
    result = []
    for index in range(steps):
        taken, held = records[DISCARDED + index], records[DISCARDED + index + 1]
        if held["d1"] not in (-1, 0, 1) or held["d2"] not in (-1, 0, 1):
            raise ModelError(f"step {index}: an illegal digit code")
        vin, vref = taken["vin"], taken["vref"]
        ideal = 4 * vin - 2 * held["d1"] * vref - held["d2"] * vref
        result.append(Step(
            index=index, vin=vin, vref=vref, d1=held["d1"], d2=held["d2"], coarse=held["coarse"],
            bank=held["bank"], residue=held["residue"], ideal_residue=ideal,
            error_mv=1e3 * (held["residue"] - ideal) / 4,
            code=output_code(held["residue"], vref, held["d1"], held["d2"]),
            ideal_code=ideal_code(vin, vref)))
    return result


def codes_of(records, count):
    """Codes of the samples taken after the discarded conversions, each read one conversion later."""
    if len(records) < DISCARDED + count + 1:
        raise ModelError(f"the run holds {len(records)} conversions, too few for {count} samples")
    return np.array([records[DISCARDED + index + 1]["code"] for index in range(count)])


def ramp_density(records, count):
    """Samples a code of the slow ramp, from its slope and the reference."""
    first, last = records[DISCARDED], records[DISCARDED + count - 1]
    slope = (last["vin"] - first["vin"]) / (count - 1)
    if slope <= 0:
        raise ModelError("the slow ramp does not rise")
    return 2 * first["vref"] / 1024 / slope


# the command

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set; the model bench runs under signoff")
        values[name] = os.environ[name]
    return values


def measure(root, folder, header, netlist, vdd):
    """Every block bench once, and the model's parameters from them."""
    decks = root / "benches"
    vref = 0.6

    threshold_log = blocks.simulate(blocks.prepare_deck(decks / "subadc.sp", header, netlist),
                                    "model_thresholds", folder)
    mismatch_log = blocks.simulate(blocks.prepare_deck(decks / "model/comparators.sp", header, netlist),
                                   "model_comparators", folder)
    comparators = blocks.comparator_figures(threshold_log, mismatch_log, vref)
    ratios = capacitors.cell_ratios(netlist, comparators["cap_unit_pf"])

    loops_log = blocks.simulate(blocks.prepare_deck(decks / "model/loops.sp", header, netlist),
                                "model_loops", folder)
    loops = blocks.figures(loops_log, ["s1_gain", "s1_beta", "s1_unity_hz", "s1_loop_db",
                                       "s2_gain", "s2_beta", "s2_unity_hz", "s2_loop_db"], "loops")
    ranges_log = blocks.simulate(blocks.prepare_deck(decks / "model/ranges.sp", header, netlist),
                                 "model_ranges", folder)
    ranges = blocks.output_ranges(ranges_log)

    noise_log = blocks.simulate(blocks.prepare_deck(decks / "noise.sp", header, netlist),
                                "model_noise", folder)
    noise = blocks.figures(noise_log, ["sample1_uvrms", "amplify1_uvrms", "storage2_uvrms",
                                       "amplify2_uvrms", "input_uvrms"], "noise")

    samples = blocks.schedule()
    timeline = compile_model(root, TIMELINE_SOURCES, folder / "model_timeline.vvp")
    states = blocks.control_timeline(samples, folder, timeline)
    (folder / "schedule.inc").write_text(blocks.schedule_include(samples, states, vdd))
    blocks.simulate(blocks.prepare_deck(decks / "model/stages.sp", header, netlist), "model_stages", folder)
    readings, slews, raw = blocks.read_stage_run(folder / "stages.raw", samples)
    waves = blocks.settling_waves(raw, samples, readings, blocks.RESIDUE_LIMIT)
    timing = blocks.settling(waves, slews, ranges)
    stages = blocks.fit_stages(readings, loops, ratios, timing)

    parameters = blocks.model_parameters(loops, noise, comparators, stages, timing, ratios)
    measured = {
        "loops": loops, "noise": noise, "comparators": comparators,
        "slew_v_per_us": list(slews), "range_v": list(ranges),
        "capacitors_ff": {bank: {name: 1e15 * value for name, value in found["farads"].items()}
                          for bank, found in ratios.items()},
        "fit_residual_uv": {"stage1": 1e6 * stages["stage1_residual"], "stage2": 1e6 * stages["stage2_residual"]},
        "fit_rows": {"stage1": stages["stage1_rows"], "stage2": stages["stage2_rows"]},
        "readings": [reading.__dict__ for reading in readings],
    }
    return parameters, measured


# the model's figures

def steps_inputs(pattern):
    """Inputs of every conversion of the steps pattern, the discarded ones on its first value."""
    return [pattern[0]] * DISCARDED + list(pattern)


def write_inputs(values, path):
    Path(path).write_text("".join(f"{value:.9f}\n" for value in values))
    return path


def pattern_steps(records, pattern):
    """Each conversion of a pattern run: input at one fall of be_sample, residue and digits at the next."""
    if len(records) < DISCARDED + len(pattern) + 1:
        raise ModelError(f"the run holds {len(records)} conversions, too few for {len(pattern)} inputs")
    result = ramp_steps(records, len(pattern))
    for step, expected in zip(result, pattern):
        if abs(step.vin - expected) > 1e-6:
            raise ModelError(f"conversion {step.index} took {step.vin:.6f} V where the pattern has {expected} V")
    return result


def step_error(steps, pattern):
    """Worst residue error of an in-range conversion, referred to the input."""
    kept = [step for step, vin in zip(steps, pattern) if in_range(vin)]
    if not kept:
        raise ModelError("the pattern has no in-range conversion")
    return max(abs(step.error_mv) for step in kept)


def sndr_sweep(compiled, parameters, folder, bins=SWEEP_BINS):
    """SNDR of the -1 dBFS sine at each bin, with noise and mismatch as the SNDR row."""
    result = []
    for bin_number in bins:
        records = run_model(compiled, parameters, folder / f"model_sine_{bin_number}.csv",
                            [f"+sine={bin_number}", f"+points={SINE_POINTS}", f"+amplitude_dbfs={SINE_DBFS}",
                             "+noise", "+mismatch", f"+seed={MODEL_SEED}"])
        codes = codes_of(records, SINE_POINTS)
        result.append((bin_number, bin_number * RATE_HZ / SINE_POINTS, spectrum.sndr_db(codes, bin_number)))
        (folder / f"model_sine_{bin_number}.csv").unlink()
    return result


def write_sweep(sweep, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "freq_hz", "sndr_db"])
        for bin_number, frequency, sndr in sweep:
            writer.writerow([bin_number, f"{frequency:.1f}", f"{sndr:.4f}"])


def main(argv=None):
    root = Path.cwd()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        parameters, measured = measure(root, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)

        with open(folder / "model_params.json", "w") as handle:
            json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
                       "measured": measured}, handle, indent=1)
        parameter_file = write_parameters(parameters, folder / "model_params.txt")

        compiled = compile_model(root, MODEL_SOURCES, folder / "foyfront_model.vvp")

        # ramp, no noise and no mismatch, as the transistor ramp
        records = run_model(compiled, parameter_file, folder / "model_ramp.csv", [f"+ramp={RAMP_STEPS}"])
        steps = ramp_steps(records, RAMP_STEPS)
        write_table(steps, folder / "model_ramp_steps.csv")
        ramp_error = max(abs(step.error_mv) for step in steps)
        code_errors = sum(abs(step.code - step.ideal_code) > 1 for step in steps)

        # budget: the ramp again with each effect off
        without = {}
        for effect in budget.EFFECTS:
            path = write_parameters(budget.switched_off(parameters, effect), folder / f"model_params_{effect}.txt")
            without[effect] = ramp_steps(run_model(compiled, path, folder / "model_budget_ramp.csv",
                                                   [f"+ramp={RAMP_STEPS}"]), RAMP_STEPS)
        shares = budget.shares(steps, without)
        budget.write_budget(shares, folder / "model_budget.csv")

        # steps pattern, which no fit has seen
        inputs = write_inputs(steps_inputs(PATTERN), folder / "model_steps_inputs.txt")
        records = run_model(compiled, parameter_file, folder / "model_steps.csv", [f"+inputs={inputs}"])
        pattern = pattern_steps(records, PATTERN)
        write_table(pattern, folder / "model_steps_table.csv")
        pattern_error = step_error(pattern, PATTERN)

        # sine with noise and mismatch, fixed seed
        records = run_model(compiled, parameter_file, folder / "model_sine.csv",
                            [f"+sine={SINE_BIN}", f"+points={SINE_POINTS}", f"+amplitude_dbfs={SINE_DBFS}",
                             "+noise", "+mismatch", f"+seed={MODEL_SEED}"])
        codes = codes_of(records, SINE_POINTS)
        spectrum.write_spectrum(codes, RATE_HZ, folder / "model_spectrum.csv")
        sndr = spectrum.sndr_db(codes, SINE_BIN)
        sweep = sndr_sweep(compiled, parameter_file, folder)
        write_sweep(sweep, folder / "model_sndr_frequency.csv")

        # slow ramp, no noise
        records = run_model(compiled, parameter_file, folder / "model_slow.csv",
                            [f"+slow={SLOW_CONVERSIONS}"])
        codes, dnl, inl = linearity.code_density(codes_of(records, SLOW_CONVERSIONS),
                                                 ramp_density(records, SLOW_CONVERSIONS))
        linearity.write_linearity(codes, dnl, inl, folder / "model_linearity.csv")
    except (ModelError, blocks.BlockError, capacitors.CapacitorError, budget.BudgetError,
            spectrum.SpectrumError, linearity.LinearityError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in measured["fit_residual_uv"].items():
        print(f"{name}_fit_uv = {value:.3g}")
    print(f"noise_uvrms = {measured['noise']['input_uvrms']:.6g}")
    for line in budget.printed(shares):
        print(line)
    for bin_number, frequency, value in sweep:
        print(f"sndr_{bin_number}_db = {value:.4f}")
    print(f"ramp_code_errors = {code_errors}")
    print(f"ramp_error_mv = {ramp_error:.6g}")
    print(f"step_error_mv = {pattern_error:.6g}")
    print(f"sndr_db = {sndr:.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
