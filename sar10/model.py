# Model figures from block parameters

import resource
import sys
from dataclasses import dataclass

import numpy as np

from .converter import progress, setup_from_environment
from .model_blocks import MeasurementError, measure_parameters, measure_weights, words_for
from .model_figures import enob, largest, linearity, ramp_inputs, sine_inputs, sndr
from .model_icarus import ModelRun
from .parallel import most_workers, run_tasks
from .trim import TrimResult, trim

SINE_COUNT = 4096
SINE_CYCLES = 2039
SINE_DBFS = -0.5
RAMP_PER_CODE = 64
NOISE_SEED = 1
SUPPLY_SEED = 7

# The specification's ripple, 100 mV p-p, reaches each conversion at a random phase, so
# each conversion sees vdda 50 mV above or below the corner's supply. The model holds
# vdda through a conversion, so only this static share of the ripple acts.
RIPPLE = 0.1

# Figures as printed, and which way each gets worse
FIGURES = {"sndr_db": (".3f", min), "enob": (".3f", min), "inl_lsb": (".4f", max), "dnl_lsb": (".4f", max)}
WEIGHT_NAMES = ("UNIT_F", *(f"BIT_{side}{bit}_F" for side in "PN" for bit in range(10)), "TERM_P_F", "TERM_N_F")


def supplies(count, vdd, seed=SUPPLY_SEED):
    signs = np.random.default_rng(seed).integers(0, 2, count) * 2 - 1
    return vdd + signs * RIPPLE / 2


def model_trim(run, vdd, report):
    """The production trim on the model, noise off: one first decision a step at zero input."""
    def decide(word):
        return run.convert([0.0], [vdd], word)[0] >> 9

    return trim(decide, report=report)


def model_conversions(setup, word, inputs, report=print):
    """Codes of the model, noise off, at the corner's supply and trim word, with parameters measured at this corner.

    Only the trim bits that the word sets are measured, so the other weights, the
    noise and the supply slope, which cannot move these codes, pass as 0.
    """
    report(f"model: parameters for trim word {word}")
    parameters = measure_parameters(setup, words=words_for(word), with_noise=False, with_supply=False, report=report)
    for line in parameters.lines():
        report(f"model parameter {line}")
    run = ModelRun(setup.folder / "icarus", "agreement", parameters.values, noise=False)
    return run.convert(inputs, [setup.point.vdd] * len(inputs), word)


@dataclass(frozen=True)
class Records:
    trim: TrimResult
    sine: list
    ramp: list


def model_records(values, vdd, folder, report=print):
    """The trim word and the sine and ramp codes of the model bench, from one parameter set."""
    # Trim the model as production trims the macro
    quiet = ModelRun(folder, "quiet", values, noise=False)
    result = model_trim(quiet, vdd, report)
    report(f"model: trim word {result.word}" + (" (out of range)" if result.out_of_range else ""))

    # Sine near Nyquist, noise on
    noisy = ModelRun(folder, "noisy", values, noise=True, seed=NOISE_SEED)
    report(f"model: {SINE_COUNT} conversions of a {SINE_DBFS:g} dBFS sine, {SINE_CYCLES} cycles, "
           f"vdda {vdd:g} V with {RIPPLE * 1e3:g} mV p-p ripple")
    sine = noisy.convert(sine_inputs(SINE_COUNT, SINE_CYCLES, SINE_DBFS), supplies(SINE_COUNT, vdd), result.word)

    # Ramp over full scale, noise on
    inputs = ramp_inputs(RAMP_PER_CODE)
    report(f"model: {inputs.size} conversions of a ramp, {RAMP_PER_CODE} an LSB")
    ramp = noisy.convert(inputs, supplies(inputs.size, vdd), result.word)
    return Records(result, sine, ramp)


def record_figures(records):
    sndr_db = sndr(records.sine, SINE_CYCLES)
    dnl, inl = linearity(records.ramp)
    return {"sndr_db": sndr_db, "enob": enob(sndr_db), "inl_lsb": largest(inl), "dnl_lsb": largest(dnl)}


def describe(figures):
    return ", ".join(f"{name} {figures[name]:{form}}" for name, (form, _) in FIGURES.items())


def worst(by_seed):
    """{figure: (seed, value)}, the worst of each figure over the seeds; the first seed wins a tie."""
    if not by_seed:
        raise ValueError("no seed to take the worst of")
    found = {}
    for name, (_, pick) in FIGURES.items():
        value = pick(figures[name] for figures in by_seed.values())
        found[name] = (next(seed for seed, figures in by_seed.items() if figures[name] == value), value)
    return found


def seed_report(seed, report):
    return lambda line: report(line.replace("model: ", f"model: seed {seed}: ", 1))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        setup = setup_from_environment()
        progress(f"model: corner {setup.corner}" + (f", seed {setup.seed}" if setup.seed else "")
                 + f", {setup.point}, work folder {setup.folder}")
        setup.folder.mkdir(parents=True, exist_ok=True)

        # Measure every parameter on the blocks, the bit weights nominal
        parameters = measure_parameters(setup, report=progress)
        for line in parameters.lines():
            print(("nominal: " if line.split()[0] in WEIGHT_NAMES else "") + line, flush=True)
        if parameters.unmeasured:
            raise MeasurementError("unmeasured parameters: " + " ".join(parameters.unmeasured))
        progress("model: NOISE_V is an estimate from .noise, 1 Hz to 1 GHz, latch in reset")

        # Bit weights again under each mismatch seed
        weights = measure_weights(setup, report=progress)
        spice_seconds = child_cpu_seconds()

        # Trim, sine and ramp in Icarus for each seed, the seeds at once, each seed's
        # lines printed together in the seeds' order
        def seed_records(item):
            def run(say):
                for line in item.lines():
                    say(line)
                values = parameters.values | item.values()
                records = model_records(values, setup.point.vdd, setup.folder / "icarus" / f"seed_{item.seed}",
                                        seed_report(item.seed, say))
                figures = record_figures(records)
                say(f"model: seed {item.seed}: {describe(figures)}")
                return figures
            return run

        found = run_tasks([seed_records(item) for item in weights], most_workers(len(weights)), progress)
        by_seed = {item.seed: figures for item, figures in zip(weights, found)}

        model_seconds = child_cpu_seconds() - spice_seconds
        progress(f"model: {spice_seconds / 60:.1f} CPU-minutes in ngspice, {model_seconds / 60:.1f} in Icarus")
        found = worst(by_seed)
        progress("model: worst seeds: " + ", ".join(f"{name} seed {seed}" for name, (seed, _) in found.items()))
        for name, (form, _) in FIGURES.items():
            print(f"{name} = {found[name][1]:{form}}", flush=True)
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"model: stopped: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
