"""Block benches of the model: their decks, their runs and the parameters they give."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from foyfront.ramp import falling_edges
from foyfront.rawfile import RawFileError, read_raw, vector

TICK_S = 6.25e-9
CONVERSION_S = 100e-9
FIRST_S = 221.875e-9
# the bridge's delay and edge, as in the whole-circuit benches
EDGE_DELAY_S = 30e-12
EDGE_S = 100e-12
# phi2 rise to the bank's top release, a2 rise to the fall of be_sample, and
# phi1 rise to the release of the summing node
AMPLIFY1_S = 6.5 * TICK_S
AMPLIFY2_S = 6.5 * TICK_S
SAMPLE_S = 6.5 * TICK_S
# grid of the recovery's time constant and slew rate (the kick in the input's volts)
RECOVERY_TAUS = tuple(np.geomspace(0.5e-9, 20e-9, 20))
RECOVERY_SLEWS = tuple(np.geomspace(2e6, 300e6, 24))
# readings just ahead of the edges that end each phase
BEFORE_S = 0.3e-9
INPUT_BEFORE_S = 1e-9
WARMUP = 3
MEASURED = 32
SCHEDULE_SEED = 27
# residues kept inside the OTA output ranges, differential
RESIDUE_LIMIT = 0.58
STEP_LIMIT = 0.3
SLEW_SAMPLE = (0.6, -1, -1)
FULL_SCALE_V = 0.6
# Full-scale steps and over-range conversions for the recovery terms, each
# over-range conversion followed by an in-range one of the opposite digit, on
# both banks. Digits are those that the comparators would give.
RECOVERY = (
    (0.53, 1, 1), (-0.51, -1, -1), (0.47, 1, 1), (0.95, 1, 1), (-0.45, -1, -1),
    (-0.85, -1, -1), (0.42, 1, 1), (0.05, 0, 0), (0.75, 1, 1), (-0.2, -1, 1),
    (-1.0, -1, -1), (0.35, 1, 0), (-0.05, 0, 0), (0.58, 1, 1), (-0.57, -1, -1),
)

CONTROLS = ["phi1", "phi1e", "phi2", "a1t", "a1b", "a2", "ar", "b1t", "b1b", "b2", "br", "az2",
            "rs2", "pre", "sel1p", "sel10", "sel1n", "sel2p", "sel20", "sel2n"]
# first three bits of the container's other vector, each the inverse of its phase
INVERTED = ["lat1b", "lat2b", "beb"]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR_LINE = re.compile(r"^\s*(error\b|.*simulation interrupted|.*timestep too small|.*aborted)",
                        re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(?P<name>[a-z0-9_]+)\s*=\s*(?P<value>\S+)\s*$", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    vin: float
    d1: int
    d2: int


# decks and runs

def prepare_deck(source, header, netlist):
    """A bench deck with the corner's header and the cells' netlist in place of its own includes.

    A seed of the deck's own goes ahead of the header, because ngspice keeps
    the first seed that it reads."""
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise BlockError(f"{source} is empty")
    lines = lines[:1] + inline_benches(lines[1:], Path(source))
    seeds = [line for line in lines[1:] if line.lower().startswith(".option seed")]
    kept = [line for line in lines[1:]
            if not line.lower().startswith(".include circuits/") and line not in seeds]
    return "\n".join([lines[0], *seeds, f".include {header}", f".include {netlist}", *kept]) + "\n"


def inline_benches(lines, source):
    """The text of each `.include benches/...` in place, as signoff does, because
    the deck runs in its own folder."""
    root = next((folder.parent for folder in source.resolve().parents if folder.name == "benches"), None)
    result = []
    for line in lines:
        if line.lower().startswith(".include benches/"):
            if root is None:
                raise BlockError(f"{source} includes {line.split()[1]} but lies outside benches/")
            included = root / line.split()[1]
            if not included.is_file():
                raise BlockError(f"{source}: {included} is missing")
            result += included.read_text().splitlines()
        else:
            result.append(line)
    return result


def simulate(text, name, folder):
    """Run one deck in batch mode; return its log, or fail on any error."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if ERROR_LINE.match(line):
            raise BlockError(f"{name}: {line.strip()}")
    return log


def figures(log, names, source):
    """The "name = number" lines of a log, every one of names present and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] in names:
            try:
                found[match["name"]] = float(match["value"])
            except ValueError:
                raise BlockError(f"{source}: {match['name']} is {match['value']!r}") from None
    for name in names:
        if name not in found:
            raise BlockError(f"{source}: no value for {name}")
        if not math.isfinite(found[name]):
            raise BlockError(f"{source}: {name} is not finite")
    return found


def indexed(log, word, count, width, source):
    """Values of the lines "word index v1 .. vwidth", index 0 to count - 1,
    as an array of count rows (a flat array when width is 1)."""
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 2 + width and parts[0] == word:
            try:
                values[int(parts[1])] = [float(part) for part in parts[2:]]
            except ValueError:
                raise BlockError(f"{source}: unreadable line {line!r}") from None
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise BlockError(f"{source}: no {word} for {missing}")
    result = np.array([values[index] for index in range(count)])
    if not np.all(np.isfinite(result)):
        raise BlockError(f"{source}: a {word} is not finite")
    return result[:, 0] if width == 1 else result


def listed(log, word, count, source):
    """Values of the lines "word index value", index 0 to count - 1."""
    return indexed(log, word, count, 1, source)


# comparators and capacitors

def comparator_figures(threshold_log, mismatch_log, vref):
    """Systematic offsets from the corner run, and sigmas from the mismatch run."""
    thresholds = figures(threshold_log, ["thr_hi_mv", "thr_lo_mv"], "thresholds")
    if abs(thresholds["thr_hi_mv"]) > 1000 or abs(thresholds["thr_lo_mv"]) > 1000:
        raise BlockError("thresholds: a threshold lies outside its ramp")
    levels = listed(mismatch_log, "threshold", 16, "comparators")
    units = listed(mismatch_log, "unit", 32, "comparators")
    offsets = np.concatenate([levels[:8] - vref / 4, levels[8:] + vref / 4])
    if np.any(np.abs(offsets) > 0.06):
        raise BlockError("comparators: a threshold sits at the end of its search window")
    if np.any(units <= 0):
        raise BlockError("comparators: a unit capacitor reads no charge")
    return {
        "high_offset_mv": thresholds["thr_hi_mv"] - 250 * vref,
        "low_offset_mv": thresholds["thr_lo_mv"] + 250 * vref,
        "sigma_mv": 1e3 * float(np.std(offsets, ddof=1)),
        "cap_unit_sigma": float(np.std(units, ddof=1) / np.mean(units)),
        "cap_unit_pf": 1e12 * float(np.mean(units)),
    }


# stage transfers with forced digits

def schedule(measured=MEASURED, seed=SCHEDULE_SEED):
    """Warm-up samples, then inputs and digits drawn with a fixed seed, then the slew sample.

    Digits are forced, and every sample keeps both residues within
    RESIDUE_LIMIT. The draws walk: the input moves by at most STEP_LIMIT and
    D1 by at most one from the sample before, as a 1 MHz full-scale sine
    does, while the previous sample's input and digits still vary apart from
    the present sample's."""
    rng = np.random.default_rng(seed)
    samples = [Sample(0.0, 0, 0)] * WARMUP
    while len(samples) < WARMUP + measured:
        before = samples[-1]
        vin = round(float(rng.uniform(max(-0.58, before.vin - STEP_LIMIT),
                                      min(0.58, before.vin + STEP_LIMIT))), 4)
        firsts = [d for d in (-1, 0, 1)
                  if abs(2 * vin - 0.6 * d) <= RESIDUE_LIMIT and abs(d - before.d1) <= 1]
        if not firsts:
            continue
        d1 = int(rng.choice(firsts))
        residue = 2 * vin - 0.6 * d1
        seconds = [d for d in (-1, 0, 1) if abs(2 * residue - 0.6 * d) <= RESIDUE_LIMIT]
        samples.append(Sample(vin, d1, int(rng.choice(seconds))))
    samples += [Sample(*sample) for sample in RECOVERY]
    # a residue far past the output range, for the slew of both stages
    samples.append(Sample(*SLEW_SAMPLE))
    samples.append(Sample(0.0, 0, 0))
    return samples


def control_timeline(samples, folder, compiled):
    """Control states of the sequencer, with its comparators forced to each sample's digits."""
    folder = Path(folder)
    digits = folder / "model_digits.txt"
    digits.write_text("".join(f"{s.d1} {s.d2}\n" for s in samples))
    result = subprocess.run(["vvp", "-n", str(compiled), f"+digits={digits}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"timeline: vvp exited with {result.returncode}: {result.stdout[-300:]}")
    states = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) != 4 or parts[1].startswith("VCD") or "$finish" in line:
            continue
        try:
            when = float(parts[0]) * 1e-9
        except ValueError:
            continue
        if len(parts[1]) != 20 or len(parts[2]) != 20 or len(parts[3]) != 11:
            raise BlockError(f"timeline: unreadable line {line!r}")
        states[when] = parts[1] + parts[2] + parts[3][:3]
    needed = FIRST_S + len(samples) * CONVERSION_S
    if not states or max(states) < needed - CONVERSION_S:
        raise BlockError("timeline: the sequencer run ends before the last sample")
    return states


def control_sources(states, vdd):
    """One PWL source a driver input, with the bridge's delay and edge."""
    names = ([f"seq_{name}" for name in CONTROLS] + [f"seq_{name}b" for name in CONTROLS]
             + [f"seq_{name}" for name in INVERTED])
    times = sorted(states)
    lines = []
    for position, name in enumerate(names):
        level = None
        points = []
        for when in times:
            bit = states[when][position]
            # unknown bits before the first clock edge start low
            value = vdd if bit == "1" else 0.0
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points.append((when + EDGE_DELAY_S, level))
                points.append((when + EDGE_DELAY_S + EDGE_S, value))
            level = value
        lines.append(pwl_source(f"V{name}", name, points))
    return lines


def input_sources(samples):
    """The differential input, each sample's level from tick 9 of the conversion before."""
    plus = [(0.0, 0.0), (20e-9, 0.9 + samples[0].vin / 2)]
    level = samples[0].vin
    for index, sample in enumerate(samples[1:], start=1):
        when = FIRST_S + (index - 1) * CONVERSION_S + 9 * TICK_S
        plus.append((when, 0.9 + level / 2))
        plus.append((when + 0.5e-9, 0.9 + sample.vin / 2))
        level = sample.vin
    minus = [(when, 0.0 if when == 0.0 else 1.8 - value) for when, value in plus]
    return [pwl_source("Vinp", "vinpsrc", plus), pwl_source("Vinn", "vinnsrc", minus)]


def pwl_source(name, node, points):
    words = [f"{when:.10g} {value:.10g}" for when, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for word in words:
        if len(lines[-1]) > 180:
            lines.append("+")
        lines[-1] += ("" if lines[-1].endswith("(") or lines[-1] == "+" else " ") + word
    lines[-1] += ")"
    return "\n".join(lines)


def schedule_include(samples, states, vdd):
    stop = FIRST_S + len(samples) * CONVERSION_S + 15e-9
    lines = ["* generated by foyfront.blocks from the sequencer's timeline"]
    lines += control_sources(states, vdd)
    lines += input_sources(samples)
    lines.append(f".param tstop={stop:.10g}")
    return "\n".join(lines) + "\n"


@dataclass
class Reading:
    index: int
    bank: str
    vin: float
    vref: float
    d1: int
    d2: int
    residue1: float
    residue2: float


def bank_voltage(at, bank, when):
    """Differential voltage across a bank, top plate against the mean of its halves."""
    path = "xmdac1.bk" + bank.lower()
    return ((at(f"{path}_tp", when) - 0.5 * (at(f"{path}_fp", when) + at(f"{path}_dp", when)))
            - (at(f"{path}_tn", when) - 0.5 * (at(f"{path}_fn", when) + at(f"{path}_dn", when))))


def stage_readings(raw, samples):
    """What each sample left on its bank and, one conversion later, on the back end."""
    time = vector(raw, "time")
    logic_high = float(np.max(vector(raw, "be_sample")))
    if logic_high < 1.0:
        raise BlockError("stages: be_sample never reaches a logic high")
    falls = falling_edges(time, vector(raw, "be_sample"), logic_high / 2)

    def at(name, when):
        if when > time[-1]:
            raise BlockError(f"stages: the run ends before {when * 1e9:.1f} ns")
        return float(np.interp(when, time, vector(raw, name)))

    readings = []
    for index, sample in enumerate(samples[:-2]):
        start = FIRST_S + index * CONVERSION_S
        bank_a = at("a1t", start + 10 * TICK_S) > logic_high / 2
        bank_b = at("b1t", start + 10 * TICK_S) > logic_high / 2
        if bank_a == bank_b:
            raise BlockError(f"stages: no single bank in stage 1 in conversion {index}")
        bank = "A" if bank_a else "B"
        sampled = start + 6.5 * TICK_S
        held = [fall for fall in falls if start + CONVERSION_S < fall < start + 2 * CONVERSION_S]
        if len(held) != 1:
            raise BlockError(f"stages: be_sample does not fall once in conversion {index + 1}")
        taken = held[0] - BEFORE_S

        readings.append(Reading(
            index=index, bank=bank,
            vin=at("vinpsrc", sampled - INPUT_BEFORE_S) - at("vinnsrc", sampled - INPUT_BEFORE_S),
            vref=at("refpsrc", sampled) - at("refnsrc", sampled),
            d1=sample.d1, d2=sample.d2,
            # the bank's top plate sits on the summing node, so its voltage is minus the residue
            residue1=-bank_voltage(at, bank, start + 14.5 * TICK_S - BEFORE_S),
            residue2=((at("betp", taken) - at("bebp", taken)) - (at("betn", taken) - at("bebn", taken)))))
    return readings


def slew_rates(raw, samples):
    """Slew rate of each stage's differential output on the slew sample, V/us.

    That sample drives both outputs past their range. The rate is the
    steepest 1 ns slope while the output lies between 40% and 80% of where
    it ends, which leaves out the feedthrough of the DAC step at the start and
    the bend into the rail at the end."""
    time = vector(raw, "time")
    index = len(samples) - 2
    start = FIRST_S + index * CONVERSION_S

    def rate(plus, minus, begin):
        grid = np.arange(begin, begin + 6 * TICK_S, 0.05e-9)
        if grid[-1] > time[-1]:
            raise BlockError("stages: the run ends before the slew sample settles")
        wave = np.interp(grid, time, vector(raw, plus)) - np.interp(grid, time, vector(raw, minus))
        final = wave[-1] - wave[0]
        # A stage too slow to cross its range in the window still gives its
        # rate from the part that it covers; less than 0.2 V is no slewing.
        if abs(final) < 0.2:
            raise BlockError(f"stages: the slew sample moves {plus} by {final:.3f} V only")
        share = (wave - wave[0]) / final
        slope = (wave[20:] - wave[:-20]) / (grid[20:] - grid[:-20])
        inside = (share[:-20] >= 0.4) & (share[20:] <= 0.8)
        if not np.any(inside):
            raise BlockError(f"stages: {plus} jumps across 40% to 80% of its swing")
        return 1e-6 * float(np.max(np.abs(slope[inside])))

    return (rate("out1p", "out1n", start + 8 * TICK_S),
            rate("resp", "resn", start + CONVERSION_S))


def least_squares(rows, values, source):
    matrix = np.array(rows, dtype=float)
    target = np.array(values, dtype=float)
    if len(target) < 2 * matrix.shape[1]:
        raise BlockError(f"{source}: {len(target)} samples for {matrix.shape[1]} terms")
    if np.linalg.cond(matrix) > 1e4:
        raise BlockError(f"{source}: the samples do not separate the terms")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    return solution, residual


def named_fit(rows, values, source):
    """Least squares over rows of named terms; a term that no row exercises is zero."""
    names = list(dict.fromkeys(name for row in rows for name in row))
    used = [name for name in names if any(abs(row.get(name, 0.0)) > 0 for row in rows)]
    solution, residual = least_squares([[row.get(name, 0.0) for name in used] for row in rows],
                                       values, source)
    terms = dict.fromkeys(names, 0.0)
    terms.update({name: float(value) for name, value in zip(used, solution)})
    return terms, residual


# settling and range

def settling_waves(raw, samples, readings, limit):
    """Late part of each stage's step, for its time constant.

    Stage 1 is read across the bank from the middle of the amplify phase to
    its release, stage 2 at its output from the middle of its phase to the
    back end's sample, for every conversion whose residue stays in range."""
    time = vector(raw, "time")
    logic_high = float(np.max(vector(raw, "be_sample")))
    falls = falling_edges(time, vector(raw, "be_sample"), logic_high / 2)
    paths = {bank: "xmdac1.bk" + bank.lower() for bank in "AB"}
    waves1, waves2 = [], []
    for reading in readings:
        if reading.index < WARMUP or abs(reading.residue1) > limit or abs(reading.residue2) > 2 * limit:
            continue
        start = FIRST_S + reading.index * CONVERSION_S
        grid = np.arange(0.5 * AMPLIFY1_S, AMPLIFY1_S - BEFORE_S, 0.25e-9)
        path = paths[reading.bank]

        def wave(name):
            return np.interp(start + 8 * TICK_S + grid, time, vector(raw, name))

        across = ((wave(f"{path}_tp") - 0.5 * (wave(f"{path}_fp") + wave(f"{path}_dp")))
                  - (wave(f"{path}_tn") - 0.5 * (wave(f"{path}_fn") + wave(f"{path}_dn"))))
        waves1.append((grid, -across))
        held = [fall for fall in falls if start + CONVERSION_S < fall < start + 2 * CONVERSION_S]
        if len(held) != 1:
            raise BlockError(f"stages: be_sample does not fall once in conversion {reading.index + 1}")
        begin = start + CONVERSION_S
        grid2 = np.arange(0.5 * (held[0] - begin), held[0] - begin - BEFORE_S, 0.25e-9)
        output = (np.interp(begin + grid2, time, vector(raw, "resp"))
                  - np.interp(begin + grid2, time, vector(raw, "resn")))
        waves2.append((grid2, output))
    return waves1, waves2


def fit_time_constant(waves, source, shortest=0.1e-9, longest=500e-9):
    """Common time constant of single-pole tails v(t) = R - B exp(-t/tau), each with its own R and B."""
    if len(waves) < 3:
        raise BlockError(f"{source}: {len(waves)} steps are too few for a time constant")

    def misfit(tau):
        total = 0.0
        for grid, wave in waves:
            matrix = np.column_stack([np.ones_like(grid), -np.exp(-grid / tau)])
            solution, *_ = np.linalg.lstsq(matrix, wave, rcond=None)
            total += float(np.sum((matrix @ solution - wave) ** 2))
        return total

    candidates = np.geomspace(shortest, longest, 80)
    errors = [misfit(tau) for tau in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise BlockError(f"{source}: the best time constant lies at the end of the search, "
                         f"{candidates[best] * 1e9:.2f} ns")
    # golden section between the neighbours, on a log scale
    low, high = math.log(candidates[best - 1]), math.log(candidates[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(math.exp(first)) < misfit(math.exp(second)):
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    if not all(np.all(np.isfinite(wave)) for _, wave in waves):
        raise BlockError(f"{source}: a waveform is not finite")
    return tau


def output_ranges(log, fraction=0.1):
    """Differential output of each OTA at which its gain from its own input falls to fraction.

    Each OTA walks from zero up to 1.7 V in seven steps, then from zero down
    to -1.7 V in seven steps (the ranges bench reads zero once). The range on
    a side is where the gain of a step, against the gain of the first step on
    that side, crosses fraction, interpolated in log gain between the steps'
    middles; the range of the OTA is the smaller side."""
    result = []
    for stage in (1, 2):
        values = listed_pairs(log, f"level{stage}", 15, "ranges")
        sides = []
        for levels in (values[:8], np.vstack([values[:1], values[8:]])):
            outputs, inputs = levels[:, 0], levels[:, 1]
            # the summing node drives the inverting input, so the gain is read in size
            gains = np.abs(np.diff(outputs) / np.diff(inputs))
            middles = np.abs(0.5 * (outputs[1:] + outputs[:-1]))
            if not gains[0] > 0 or not np.all(np.isfinite(gains)):
                raise BlockError(f"ranges: OTA{stage} has no gain from its input near zero")
            share = gains / gains[0]
            below = np.nonzero(share < fraction)[0]
            if len(below) == 0:
                raise BlockError(f"ranges: the gain of OTA{stage} never falls to {fraction:g} of its own")
            step = below[0]
            if step == 0:
                raise BlockError(f"ranges: OTA{stage} has no gain past its first step")
            before, after = math.log(share[step - 1]), math.log(max(share[step], 1e-9))
            place = (math.log(fraction) - before) / (after - before)
            sides.append(float(middles[step - 1] + place * (middles[step] - middles[step - 1])))
        result.append(min(sides))
    return tuple(result)


def listed_pairs(log, word, count, source):
    """Values of the lines "word index first second", index 0 to count - 1."""
    result = indexed(log, word, count, 2, source)
    # a failed measure reads 1e9 in the deck
    if np.any(np.abs(result) > 10):
        raise BlockError(f"{source}: a {word} is not a voltage")
    return result


def settle(start, target, elapsed, tau, slew):
    """The model's single pole with a slew limit (model/settling.svh), in Python."""
    step = target - start
    size = abs(step)
    direction = -1.0 if step < 0 else 1.0
    if tau <= 0:
        return target
    if slew <= 0 or size <= slew * tau:
        return target - step * math.exp(-elapsed / tau)
    slewing = (size - slew * tau) / slew
    if elapsed <= slewing:
        return start + direction * slew * elapsed
    return target - direction * slew * tau * math.exp(-(elapsed - slewing) / tau)


def unsettle(value, elapsed, tau, slew):
    """The target from which the model's settling ends at value, after elapsed, from zero."""
    if tau <= 0:
        return value
    low, high = -2.0 * abs(value) - 1.0, 2.0 * abs(value) + 1.0
    if not settle(0.0, low, elapsed, tau, slew) <= value <= settle(0.0, high, elapsed, tau, slew):
        raise BlockError(f"no target settles to {value:.4f} V in {elapsed * 1e9:.1f} ns")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if settle(0.0, middle, elapsed, tau, slew) < value:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def clip(value, limit, beta=None):
    """What a stage holds of an output past its range, and by how far it was driven past.

    Stage 1 (with beta) holds its residue on the bank as charge: with the OTA
    stopped at the limit, the summing node takes the rest through the
    feedback factor, so the bank holds (1 - beta) limit + beta value.
    Stage 2 holds its output."""
    if limit <= 0 or abs(value) <= limit:
        return value, 0.0
    sign = 1.0 if value > 0 else -1.0
    held = sign * limit if beta is None else sign * ((1 - beta) * limit + beta * abs(value))
    return held, value - sign * limit


# stage transfers

def stage1_ideal(reading, factor1, ratios):
    """g1 [2 (1 + eps_in) Vs - (1 + eps_dac) D1 Vref] of the model, with the capacitors' ratios."""
    bank = ratios[reading.bank.lower()]
    return factor1 * (2 * (1 + bank["s1_ratio_in"]) * reading.vin
                      - (1 + bank["s1_ratio_dac"]) * reading.d1 * reading.vref)


def stage2_ideal(reading, factor2, ratios):
    bank = ratios[reading.bank.lower()]
    return factor2 * ((2 + bank["s2_ratio"]) * (1 + bank["s2_transfer"]) * reading.residue1
                      - (1 + bank["s2_ratio"]) * reading.d2 * reading.vref)


def recovery_residual(kick, tau, slew, elapsed=SAMPLE_S):
    """Share of the kick that OTA1 has not taken back when the summing node is released.

    OTA1 recovers in unity feedback as a single pole with a slew limit, from
    the kick (2 Vs - D1' Vref, in the input's volts) toward zero."""
    return settle(kick, 0.0, elapsed, tau, slew)


def fit_stages(readings, loops, ratios, timing, first=WARMUP):
    """The fitted terms of both stages, each at its cause.

    Stage 1: its target is the capacitors' transfer with OTA1's gain plus
    terms fitted here: the slow tail of the step that the amplifier still owes
    at the release (a share of the whole step), the autozero switch's charge
    against the input, the recovery of OTA1 in unity feedback from the kick of
    the Cs1 bottom plates when sampling starts (a linear share, and what a
    single pole with a slew limit leaves of it, whose time constant and slew
    rate are searched for) and from an over-range conversion before, all
    common to both banks; then each bank's offset and its couplings to the
    residue and the DAC2 level of the conversion before. Stage 2 alike: its
    tail, its recovery from an output past its range before, and each bank's
    offset and couplings to the next input and to its D1 level. Held values
    are taken back through the fast pole and slew of the model, so the terms
    are those of its equations."""
    gain1, beta1 = loops["s1_gain"], loops["s1_beta"]
    gain2, beta2 = loops["s2_gain"], loops["s2_beta"]
    factor1 = (1 + 1 / gain1) / (1 + 1 / (beta1 * gain1))
    factor2 = 1 / (1 + 1 / (beta2 * gain2))
    tau1, tau2 = timing["tau"]
    slew1, slew2 = timing["slew"]
    range1, range2 = timing["range"]
    by_index = {reading.index: reading for reading in readings}

    rows1, values1, kicks, rows2, values2 = [], [], [], [], []
    for reading in readings:
        before = by_index.get(reading.index - 1)
        after = by_index.get(reading.index + 1)
        if reading.index < first or before is None or abs(reading.vin) > FULL_SCALE_V:
            continue
        ideal1 = stage1_ideal(reading, factor1, ratios)
        bank = reading.bank
        kicks.append(2 * reading.vin - before.d1 * before.vref)
        rows1.append({
            "tail": -ideal1,
            "injection_gain": reading.vin,
            "recovery_kick": kicks[-1],
            "recovery_over": clip(stage1_ideal(before, factor1, ratios), range1, beta1)[1],
            f"offset_{bank}": 1.0,
            f"memory_residue_{bank}": before.residue1,
            f"memory_dac2_{bank}": before.d2 * before.vref,
        })
        values1.append(unsettle(reading.residue1, AMPLIFY1_S, tau1, slew1) - ideal1)

        ideal2 = stage2_ideal(reading, factor2, ratios)
        if after is None or abs(ideal2) > range2:
            continue
        rows2.append({
            "tail": -ideal2,
            "recovery_over": clip(stage2_ideal(before, factor2, ratios), range2)[1],
            f"offset_{bank}": 1.0,
            f"coupling_dac1_{bank}": reading.d1 * reading.vref,
            f"coupling_input_{bank}": after.vin,
        })
        values2.append(unsettle(reading.residue2, AMPLIFY2_S, tau2, slew2) - ideal2)

    # the recovery's time constant and slew rate, searched on a grid
    best = None
    for tau in RECOVERY_TAUS:
        for slew in RECOVERY_SLEWS:
            rows = [dict(row, recovery_slew=recovery_residual(kick, tau, slew)) for row, kick in zip(rows1, kicks)]
            try:
                terms, residual = named_fit(rows, values1, "stage 1")
            except BlockError:
                continue
            if best is None or residual < best[1]:
                best = (terms, residual, tau, slew)
    if best is None:
        raise BlockError("stage 1: no recovery time constant and slew rate separate the terms")
    stage1, residual1, recovery_tau, recovery_slew = best
    stage2, residual2 = named_fit(rows2, values2, "stage 2")
    return {"stage1": stage1, "stage1_residual": residual1, "stage1_rows": len(rows1),
            "recovery_tau": recovery_tau, "recovery_slew": recovery_slew,
            "stage2": stage2, "stage2_residual": residual2, "stage2_rows": len(rows2)}


def settling(waves, slews, ranges):
    """Time constant, slew rate and output range of each stage."""
    tau1 = fit_time_constant(waves[0], "stage 1 settling")
    tau2 = fit_time_constant(waves[1], "stage 2 settling")
    return {"tau": (tau1, tau2), "slew": (1e6 * slews[0], 1e6 * slews[1]), "range": tuple(ranges)}


def model_parameters(loops, noise, comparators, stages, timing, ratios):
    """Parameters of the model's equations from the block figures."""
    tau1, tau2 = timing["tau"]
    slew1, slew2 = timing["slew"]
    range1, range2 = timing["range"]
    stage1, stage2 = stages["stage1"], stages["stage2"]
    parameters = {
        "s1_gain": loops["s1_gain"], "s1_beta": loops["s1_beta"],
        "s1_tau_ns": 1e9 * tau1, "s1_slew_v_per_us": 1e-6 * slew1, "s1_tail": stage1["tail"],
        "s1_range_v": range1, "s1_injection_gain": stage1["injection_gain"],
        "s1_recovery_kick": stage1["recovery_kick"], "s1_recovery_slew": stage1["recovery_slew"],
        "s1_recovery_tau_ns": 1e9 * stages["recovery_tau"],
        "s1_recovery_slew_v_per_us": 1e-6 * stages["recovery_slew"],
        "s1_recovery_over": stage1["recovery_over"],
        "s1_sample_noise_uv": noise["sample1_uvrms"], "s1_amplify_noise_uv": noise["amplify1_uvrms"],
        "s2_gain": loops["s2_gain"], "s2_beta": loops["s2_beta"],
        "s2_tau_ns": 1e9 * tau2, "s2_slew_v_per_us": 1e-6 * slew2, "s2_tail": stage2["tail"],
        "s2_range_v": range2, "s2_recovery_over": stage2["recovery_over"],
        "s2_storage_noise_uv": noise["storage2_uvrms"], "s2_amplify_noise_uv": noise["amplify2_uvrms"],
    }
    for bank in "AB":
        name = bank.lower()
        parameters[f"s1_ratio_in_{name}"] = ratios[name]["s1_ratio_in"]
        parameters[f"s1_ratio_dac_{name}"] = ratios[name]["s1_ratio_dac"]
        parameters[f"s1_offset_{name}_mv"] = 1e3 * stage1[f"offset_{bank}"]
        parameters[f"s1_memory_residue_{name}"] = stage1.get(f"memory_residue_{bank}", 0.0)
        parameters[f"s1_memory_dac2_{name}"] = stage1.get(f"memory_dac2_{bank}", 0.0)
        parameters[f"s2_ratio_{name}"] = ratios[name]["s2_ratio"]
        parameters[f"s2_transfer_{name}"] = ratios[name]["s2_transfer"]
        parameters[f"s2_offset_{name}_mv"] = 1e3 * stage2[f"offset_{bank}"]
        parameters[f"s2_coupling_input_{name}"] = stage2.get(f"coupling_input_{bank}", 0.0)
        parameters[f"s2_coupling_dac1_{name}"] = stage2.get(f"coupling_dac1_{bank}", 0.0)
    for stage in ("sub1", "sub2"):
        parameters[f"{stage}_high_offset_mv"] = comparators["high_offset_mv"]
        parameters[f"{stage}_low_offset_mv"] = comparators["low_offset_mv"]
    parameters["comparator_sigma_mv"] = comparators["sigma_mv"]
    parameters["cap_unit_sigma"] = comparators["cap_unit_sigma"]
    return parameters


def read_stage_run(path, samples):
    try:
        raw = read_raw(path)
    except (RawFileError, OSError) as error:
        raise BlockError(f"stages: {error}") from None
    readings = stage_readings(raw, samples)
    return readings, slew_rates(raw, samples), raw
