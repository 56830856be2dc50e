# Datasheet plots

import argparse
import io
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator
from PIL import Image

from .converter import ROOT
from .model import FIGURES as MODEL_FORMS
from .model import RAMP_PER_CODE, SINE_COUNT, SINE_CYCLES, SINE_DBFS, WEIGHT_NAMES, model_records
from .model_blocks import SIGN, TRIM_BITS
from .model_figures import CODES, FULL_SCALE, LSB, FigureError, enob, largest, linearity, ramp_inputs, sndr
from .model_icarus import REAL_PARAMETERS, ModelError
from .runs import SAMPLE, LogError, bench_logs, figure, held_thresholds
from .session import NUMBER

DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "sar10.limits.toml"
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
PALETTE = 128
BOTTOM = 0.22
SAMPLE_RATE = 1e6
TREE = "comparator core extracted, arrays and sampler schematic"
FIGURES = ("model", "trim", "offset")
FILES = {
    "transfer": "datasheet-transfer.png",
    "linearity": "datasheet-linearity.png",
    "spectrum": "datasheet-spectrum.png",
    "trim": "datasheet-trim.png",
    "offset": "datasheet-offset.png",
}
MODEL_FIGURES = ("sndr_db", "enob", "inl_lsb", "dnl_lsb")

MODEL_HEADER = re.compile(rf"(?m)^model: corner (\S+?),(?: seed \S+,)? vdd ({NUMBER}) V")
MODEL_TRIM = re.compile(r"(?m)^model: seed (\d+): trim word (\d+)$")
MODEL_SEED = re.compile(rf"(?m)^model: seed (\d+): sndr_db ({NUMBER}), enob ({NUMBER}), "
                        rf"inl_lsb ({NUMBER}), dnl_lsb ({NUMBER})$")
MODEL_WORST = re.compile(r"(?m)^model: worst seeds: (.+)$")
STAND_INS = re.compile(rf"attenuation ({NUMBER}) \(stand-ins ({NUMBER})\)")
WORDS = re.compile(r"(?m)^comparator: first decisions through the array stand-ins at trim words ([\d ]+)$")
BRACKETS = re.compile(rf"(?m)^comparator: vdda ({NUMBER}) V, pass (\d+), brackets in mV: (.+)$")
BRACKET = re.compile(rf"({NUMBER})\.\.({NUMBER})")
DECK_THRESHOLD = re.compile(rf"(?m)^point (\d),? pass (\d),? code (\d): threshold ({NUMBER}) V\s*$")
DECK_SPAN = re.compile(rf"(?m)^span_mv\s*=\s*({NUMBER})\s*$")

# The trim testbench steps through these signed codes in this order
DECK_CODES = (0, 1, 31, -31)
STEP_WINDOW_MV = (0.75, 1.1)
SPAN_TOLERANCE_MV = 0.01
MODEL_TOLERANCE_MV = 0.005
HELD_TOLERANCE_MV = 0.0015


@dataclass
class ModelLog:
    path: Path
    corner: str
    text: str
    values: dict
    printed: dict
    trim_word: int
    seed: int


@dataclass
class Thresholds:
    path: Path
    corner: str
    codes: list
    mv: list


def where(run):
    """The folder above spec/: the configuration's own in a signoff run, the run itself for signoff sim."""
    run = Path(run)
    for folder in (run / "sar10", run):
        if (folder / "spec").is_dir():
            return folder
    raise LogError(f"{run} holds neither sar10/spec nor spec, so it is no signoff run folder")


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LogError(f"{path} is empty")
    return text


def logged(text, name, path):
    try:
        return figure(text, name)
    except LogError as error:
        raise LogError(f"{path}: {error}") from None


def limits():
    return tomllib.loads(LIMITS.read_text())


def limit(row, key):
    """A bar of a specification row, as the limits file gives it."""
    rows = [spec for spec in limits().get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or key not in rows[0]:
        raise LogError(f"{LIMITS} gives no {key} for the row {row}")
    return float(rows[0][key])


def corners():
    return [corner["name"] for corner in limits().get("corner", [])]


def corner_of(name):
    """The corner of a run folder's name, such as ss_hot for ss_hot_vdd_1.32."""
    known = [corner for corner in corners() if name == corner or name.startswith(corner + "_")]
    return max(known, key=len) if known else name


def corner_order(name):
    order = corners()
    corner = corner_of(name)
    return (order.index(corner) if corner in order else len(order), name)


# Model bench logs

def read_model_log(path, corner, seed=None):
    """Parameters and figures of one mismatch seed in a model bench log, by default the seed of the largest DNL.

    values holds the block parameters with that seed's bit weights, printed its
    own figures as logged. A stopped, short or foreign log, or worst figures that
    are not the worst of the seeds, stop the plots.
    """
    path = Path(path)
    text = read_log(path)
    if "model: stopped" in text:
        raise LogError(f"{path}: the model bench stopped")
    header = MODEL_HEADER.search(text)
    if not header:
        raise LogError(f"{path}: no line 'model: corner ...'")
    if header[1] != corner:
        raise LogError(f"{path} is a run at {header[1]}, not {corner}")

    # Figures of each seed, and the worst over the seeds
    by_seed = {int(match[1]): dict(zip(MODEL_FIGURES, match.groups()[1:])) for match in MODEL_SEED.finditer(text)}
    if not by_seed:
        raise LogError(f"{path}: no line 'model: seed N: sndr_db ...'")
    worst = {}
    for name in MODEL_FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
        if not found:
            raise LogError(f"{path}: no line '{name} = number'")
        pick = MODEL_FORMS[name][1]
        if float(found[-1]) != pick(float(figures[name]) for figures in by_seed.values()):
            raise LogError(f"{path}: {name} = {found[-1]} is not the worst of the seeds")
        worst[name] = float(found[-1])
    named = MODEL_WORST.findall(text)
    if not named:
        raise LogError(f"{path}: no line 'model: worst seeds: ...'")
    worst_seeds = dict(re.findall(r"(\w+) seed (\d+)", named[-1]))
    if seed is None:
        if "dnl_lsb" not in worst_seeds:
            raise LogError(f"{path}: the worst seeds name none for dnl_lsb")
        seed = int(worst_seeds["dnl_lsb"])
        if seed in by_seed and float(by_seed[seed]["dnl_lsb"]) != worst["dnl_lsb"]:
            raise LogError(f"{path}: seed {seed}, named for dnl_lsb, has {by_seed[seed]['dnl_lsb']}")
    if seed not in by_seed:
        raise LogError(f"{path}: no figures of seed {seed}")

    # Block parameters, then the seed's own weights
    values = {name: logged(text, name, path) for name in REAL_PARAMETERS if name not in WEIGHT_NAMES}
    for name in WEIGHT_NAMES:
        found = re.findall(rf"(?m)^seed {seed}: {name}\s*=\s*({NUMBER})\s*$", text)
        if not found:
            raise LogError(f"{path}: no line 'seed {seed}: {name} = number'")
        values[name] = float(found[-1])
    if values["VDDA_V"] != float(header[2]):
        raise LogError(f"{path}: VDDA_V = {values['VDDA_V']:g} against vdd {header[2]} V of the run")
    trim_word = [word for number, word in MODEL_TRIM.findall(text) if int(number) == seed]
    if not trim_word:
        raise LogError(f"{path}: no line 'model: seed {seed}: trim word N'")
    return ModelLog(path, corner, text, values, by_seed[seed], int(trim_word[-1]), seed)


def model_thresholds(path, name):
    """Thresholds (mV at the converter input) of the model bench's comparator at each trim word that it measured.

    The log gives the brackets at the comparator testbench's stand-ins, so each
    middle is scaled by the ratio of the two attenuations, as the bench does for
    VOS_V and TRIM_Wk_V. Both are then checked against the parameters.
    """
    log = read_model_log(path, corner_of(name))
    path, text = log.path, log.text
    stand_ins, words = STAND_INS.search(text), WORDS.search(text)
    if not stand_ins or not words:
        raise LogError(f"{path}: no attenuation or no trim words of the comparator")
    ratio = float(stand_ins[2]) / float(stand_ins[1])
    words = [int(word) for word in words[1].split()]

    # Take the last pass at the corner's own supply
    vdd = log.values["VDDA_V"]
    passes = [found for found in BRACKETS.finditer(text) if float(found[1]) == vdd]
    if not passes:
        raise LogError(f"{path}: no comparator brackets at vdda {vdd:g} V")
    brackets = [part.strip() for part in passes[-1][3].split(",")]
    pairs = [BRACKET.fullmatch(part) for part in brackets]
    if len(pairs) != len(words) or not all(pairs):
        raise LogError(f"{path}: the last pass holds {brackets}, not a closed bracket for each of {len(words)} words")
    mv = {word: (float(pair[1]) + float(pair[2])) / 2 * ratio for word, pair in zip(words, pairs)}

    # Check the thresholds against the printed parameters
    checks = [("VOS_V", mv.get(0))]
    for bit in range(TRIM_BITS):
        if SIGN | 1 << bit in mv and 1 << bit in mv:
            checks.append((f"TRIM_W{bit}_V", (mv[SIGN | 1 << bit] - mv[1 << bit]) / 2))
    for parameter, value in checks:
        if value is None or abs(value - log.values[parameter] * 1e3) > MODEL_TOLERANCE_MV:
            raise LogError(f"{path}: the brackets give {parameter} {value} mV "
                           f"against {log.values[parameter] * 1e3:.4f} mV")

    codes = [(word & (SIGN - 1)) * (1 if word & SIGN else -1) for word in words]
    order = np.argsort(codes)
    return Thresholds(path, name, [codes[index] for index in order], [mv[words[index]] for index in order])


def rerun_model(log):
    """Run the model bench's Icarus records again from the log's parameters; a difference stops the plots."""
    with tempfile.TemporaryDirectory(prefix="sar10_plots_") as folder:
        records = model_records(log.values, log.values["VDDA_V"], Path(folder), report=lambda line: None)
    sndr_db = sndr(records.sine, SINE_CYCLES)
    dnl, inl = linearity(records.ramp)
    found = {"sndr_db": sndr_db, "enob": enob(sndr_db), "inl_lsb": largest(inl), "dnl_lsb": largest(dnl)}

    # Compare at the log's own precision
    differ = []
    if records.trim.word != log.trim_word:
        differ.append(f"trim word {records.trim.word} against {log.trim_word}")
    for name, text in log.printed.items():
        decimals = len(text.split(".")[1]) if "." in text else 0
        if f"{found[name]:.{decimals}f}" != text:
            differ.append(f"{name} = {found[name]:.{decimals}f} against {text}")
    if differ:
        raise LogError(f"{log.path}: the model run again gives " + ", ".join(differ)
                       + ", so the plots would not show this run")
    return records, found, dnl, inl


# Figures

def new_figure(rows=1):
    figure_ = Figure(figsize=(WIDTH_IN, HEIGHT_IN))
    FigureCanvasAgg(figure_)
    axes = figure_.subplots(rows, 1, sharex=True, squeeze=False)
    return figure_, axes[:, 0]


def caption(figure_, text):
    figure_.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure_, path):
    """Write the figure as a PNG of at most PALETTE colours.

    The dense DNL and spectrum traces come out near 90 kB in full colour, so the
    image is reduced to a palette, which also leaves out the PNG's tool metadata.
    """
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)


def model_caption(log):
    return (f"Real-number model (model/sar10_model.sv) in Icarus, parameters measured at {log.corner}, "
            f"capacitor mismatch seed {log.seed}\n"
            f"on the blocks, {TREE}, from {Path(*log.path.parts[-3:])}")


def plot_transfer(log, records, path):
    inputs = ramp_inputs(RAMP_PER_CODE)
    codes = np.asarray(records.ramp)
    ideal = np.clip(np.floor(inputs / LSB) + CODES // 2, 0, CODES - 1)
    figure_, (axis,) = new_figure()
    axis.plot(inputs, ideal, color="0.6", lw=2.5, label="ideal")
    axis.plot(inputs, codes, color="C0", lw=0.8, label="model")
    axis.set_xlim(inputs[0], inputs[-1])
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("output code")
    axis.set_title(f"Transfer at {log.corner}, ramp of {RAMP_PER_CODE} conversions an LSB, noise on", fontsize=10)
    axis.grid(lw=0.3)
    axis.legend(loc="upper left", fontsize=9)

    # Zoom on eight codes around mid-scale
    inset = axis.inset_axes([0.6, 0.14, 0.36, 0.36])
    near = np.abs(inputs) <= 4 * LSB
    inset.plot(inputs[near] * 1e3, ideal[near], color="0.6", lw=2.5)
    inset.plot(inputs[near] * 1e3, codes[near], ".", color="C0", ms=1.5)
    inset.set_xlabel("input (mV)", fontsize=7, labelpad=1)
    inset.yaxis.set_major_locator(MaxNLocator(nbins=5, integer=True))
    inset.tick_params(labelsize=7)
    inset.grid(lw=0.3)
    figure_.subplots_adjust(bottom=BOTTOM)
    caption(figure_, model_caption(log))
    save(figure_, path)


def plot_linearity(log, found, dnl, inl, path):
    codes = np.arange(1, CODES - 1)
    figure_, (top, bottom) = new_figure(rows=2)
    top.plot(codes, dnl, color="C0", lw=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Linearity at {log.corner}: largest DNL {found['dnl_lsb']:.2f} LSB, "
                  f"largest INL {found['inl_lsb']:.2f} LSB", fontsize=10)
    bottom.plot(codes, inl, color="C1", lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("output code")
    bottom.set_xlim(0, CODES - 1)
    for axis in (top, bottom):
        axis.axhline(0, color="0.5", lw=0.5)
        axis.grid(lw=0.3)
    figure_.subplots_adjust(bottom=BOTTOM, hspace=0.1)
    caption(figure_, model_caption(log) + f"\nRamp histogram, {RAMP_PER_CODE} conversions an LSB, "
            "end-point line, codes 0 and 1023 left out")
    save(figure_, path)


def harmonic_bins(cycles, count, orders=range(2, 6)):
    """Bins of the harmonics of a tone at bin cycles, folded into the first Nyquist zone."""
    bins = {}
    for order in orders:
        folded = (order * cycles) % count
        bins[order] = min(folded, count - folded)
    return bins


def plot_spectrum(log, found, records, path):
    codes = np.asarray(records.sine, dtype=float)
    count = codes.size
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean()))[1:] / count
    dbfs = 20 * np.log10(np.maximum(amplitude, 1e-12) / (FULL_SCALE / LSB))
    kilohertz = np.arange(1, amplitude.size + 1) * SAMPLE_RATE / count / 1e3
    figure_, (axis,) = new_figure()
    axis.plot(kilohertz, dbfs, color="C0", lw=0.6)

    # Keep the tone, 2 kHz below Nyquist, clear of the frame
    axis.set_xlim(0, SAMPLE_RATE / 2e3 * 1.03)
    axis.set_ylim(-140, 15)

    # Mark the tone and its folded harmonics
    tone = SINE_CYCLES - 1
    axis.plot(kilohertz[tone], dbfs[tone], "v", color="C3", ms=6)
    axis.annotate("tone", (kilohertz[tone], dbfs[tone]), xytext=(-4, 6), textcoords="offset points",
                  ha="right", fontsize=8, color="C3")
    for order, bin_ in harmonic_bins(SINE_CYCLES, count).items():
        index = bin_ - 1
        axis.plot(kilohertz[index], dbfs[index], "v", color="C1", ms=5)
        axis.annotate(f"H{order}", (kilohertz[index], dbfs[index]), xytext=(0, 6), textcoords="offset points",
                      ha="center", fontsize=8, color="C1")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Spectrum at {log.corner}, {SINE_DBFS:g} dBFS sine at "
                   f"{SINE_CYCLES * SAMPLE_RATE / SINE_COUNT / 1e3:.1f} kHz, {SAMPLE_RATE / 1e6:g} MS/s", fontsize=10)
    axis.text(0.3, 0.93, f"SNDR {found['sndr_db']:.2f} dB\nENOB {found['enob']:.2f} bits\n"
              "H2 to H5 folded below Nyquist",
              transform=axis.transAxes, va="top", fontsize=9, bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.grid(lw=0.3)
    figure_.subplots_adjust(bottom=BOTTOM)
    caption(figure_, model_caption(log) + f"\n{SINE_COUNT} conversions, coherent, no window, noise on")
    save(figure_, path)


def plot_trim(deck, model, path):
    figure_, (axis,) = new_figure()
    corners = sorted({item.corner for item in deck + model}, key=corner_order)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for item in (item for item in deck if item.corner == corner):
            order = np.argsort(item.codes)
            axis.plot(np.asarray(item.codes)[order], np.asarray(item.mv)[order], "o-", color=color, lw=0.6, ms=5,
                      label=f"{corner}, trim bench")
        for item in (item for item in model if item.corner == corner):
            axis.plot(item.codes, item.mv, "s", color=color, mfc="none", ms=5, mew=0.9,
                      label=f"{corner}, model bench")
    axis.axhline(0, color="0.5", lw=0.5)
    axis.axvline(0, color="0.5", lw=0.5)
    axis.set_xlim(-33, 33)
    axis.set_xlabel("trim code, positive with trim[5] set")
    axis.set_ylabel("threshold at the converter input (mV)")
    axis.set_title("Comparator threshold against the trim code, measured points only", fontsize=10)
    axis.grid(lw=0.3)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))

    # Zoom on the first step against its window
    inset = axis.inset_axes([0.08, 0.56, 0.3, 0.38])
    inset.axhspan(STEP_WINDOW_MV[0], STEP_WINDOW_MV[1], color="0.85", lw=0)
    inset.text(0.05, 0.5 * sum(STEP_WINDOW_MV), "step window", fontsize=7, va="center", color="0.35")
    for index, corner in enumerate(corners):
        for item in (item for item in deck if item.corner == corner):
            codes = dict(zip(item.codes, item.mv))
            inset.plot([0, 1], [0, codes[1] - codes[0]], "o-", color=f"C{index}", lw=0.8, ms=4)
    inset.set_xlim(-0.2, 1.2)
    inset.set_xticks([0, 1])
    inset.set_xlabel("trim code", fontsize=7, labelpad=1)
    inset.set_ylabel("from code 0 (mV)", fontsize=7, labelpad=1)
    inset.tick_params(labelsize=7)
    inset.grid(lw=0.3)
    figure_.subplots_adjust(right=0.7, bottom=BOTTOM)
    caption(figure_, f"Transistor testbenches at each corner, {TREE}.\n"
            "Trim bench (benches/trim.sp) at codes 0, +1, +31 and -31, model bench at code 0 and at each\n"
            "magnitude bit with either sign, referred from the array stand-ins to the arrays. The step\n"
            "window applies at 27 C and 1.2 V; the points are at each corner's own supply and temperature.")
    figure_.subplots_adjust(bottom=BOTTOM + 0.06)
    save(figure_, path)


def plot_offset(seeds, corner, limit_mv, path):
    figure_, (axis,) = new_figure()
    numbers = sorted(seeds)
    labels = [label for label, _ in seeds[numbers[0]][1]]
    axis.plot(numbers, [seeds[seed][0] for seed in numbers], "x", color="k", ms=8, mew=1.5, label="untrimmed")
    for index, label in enumerate(labels):
        shift = (index - (len(labels) - 1) / 2) * 0.07
        axis.plot(np.asarray(numbers) + shift, [seeds[seed][1][index][1] for seed in numbers], "o", ms=4,
                  color=f"C{index}", label=f"trimmed, {label}")
    for sign in (1, -1):
        label = f"offset_trimmed, ±{limit_mv:g} mV" if sign > 0 else None
        axis.axhline(sign * limit_mv, color="C3", ls="--", lw=1, label=label)
    axis.axhline(0, color="0.5", lw=0.5)
    axis.set_xticks(numbers)
    axis.set_xlabel(f"mismatch seed ({corner})")
    axis.set_ylabel("threshold at the converter input (mV)")
    axis.set_title("Comparator offset before and after the production trim", fontsize=10)
    axis.grid(lw=0.3)
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure_.subplots_adjust(right=0.7, bottom=BOTTOM)
    caption(figure_, f"Offset bench on transistors, {TREE}.\nTrimmed at 27 C and 1.2 V, "
            "the code then held at each supply and temperature.")
    save(figure_, path)


# Sources of each figure

def model_figures(out, corner, doc):
    log_path = out / "spec" / "model" / corner / "command.log"
    log = read_model_log(log_path, corner)
    print(f"plots: model at {corner}, mismatch seed {log.seed}, parameters from {log_path}, rerunning in Icarus",
          flush=True)
    records, found, dnl, inl = rerun_model(log)
    print("plots: model rerun matches the log: " + ", ".join(f"{name} = {log.printed[name]}" for name in MODEL_FIGURES),
          flush=True)
    for name, draw in (("transfer", lambda path: plot_transfer(log, records, path)),
                       ("linearity", lambda path: plot_linearity(log, found, dnl, inl, path)),
                       ("spectrum", lambda path: plot_spectrum(log, found, records, path))):
        draw(doc / FILES[name])
        print(f"plots: {name} from {log_path} -> {doc / FILES[name]}", flush=True)


def deck_thresholds(path, corner):
    """Thresholds (mV) of the trim testbench at the corner itself, fine pass, codes 0, +1, +31 and -31."""
    path = Path(path)
    text = read_log(path)
    found = {int(code): float(volts) * 1e3 for point, run, code, volts in DECK_THRESHOLD.findall(text)
             if point == "0" and run == "1"}
    if sorted(found) != list(range(len(DECK_CODES))):
        raise LogError(f"{path}: fine thresholds for codes {sorted(found)} at the corner, not for all four")
    span = DECK_SPAN.findall(text)
    if not span:
        raise LogError(f"{path}: no line 'span_mv = number'")
    mv = [found[index] for index in range(len(DECK_CODES))]
    expected = min(abs(mv[2] - mv[0]), abs(mv[3] - mv[0]))
    if abs(expected - float(span[-1])) > SPAN_TOLERANCE_MV:
        raise LogError(f"{path}: span_mv = {span[-1]} against {expected:.3f} mV from the thresholds")
    return Thresholds(path, corner, list(DECK_CODES), mv)


def trim_figure(out, doc):
    deck = [deck_thresholds(log.parent / "run.log", name) for name, log in bench_logs(out, "trim").items()]
    model = []
    if (out / "spec" / "model").is_dir():
        model = [model_thresholds(log, name) for name, log in bench_logs(out, "model").items()]
    path = doc / FILES["trim"]
    plot_trim(deck, model, path)
    read = ", ".join(str(item.path) for item in deck + model)
    print(f"plots: trim from {read} -> {path}", flush=True)


def offset_seeds(out):
    """{seed: (untrimmed mV, [(held point, trimmed mV)])} of every offset run, all at one corner."""
    seeds = {}
    logs = bench_logs(out, "offset")
    if len({corner_of(name) for name in logs}) > 1:
        raise LogError(f"{out / 'spec' / 'offset'} holds runs at more than one corner: {', '.join(logs)}")
    for name, log in logs.items():
        match = SAMPLE.search(name)
        if not match:
            raise LogError(f"{log.parent} is not a mismatch sample")
        text = read_log(log)
        try:
            held = held_thresholds(text)
        except LogError as error:
            raise LogError(f"{log}: {error}") from None
        before, after = logged(text, "offset_before_mv", log), logged(text, "offset_after_mv", log)
        if abs(after - max(abs(mv) for _, mv in held)) > HELD_TOLERANCE_MV:
            raise LogError(f"{log}: offset_after_mv = {after:g} is not the largest held magnitude")
        seeds[int(match[1])] = (before, held)
    return seeds


def offset_figure(out, doc):
    seeds = offset_seeds(out)
    logs = bench_logs(out, "offset")
    path = doc / FILES["offset"]
    plot_offset(seeds, corner_of(next(iter(logs))), limit("offset_trimmed", "max"), path)
    read = ", ".join(str(log) for log in logs.values())
    print(f"plots: offset from {read} -> {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sar10.plots",
        description="Generates the datasheet's PNG plots (" + ", ".join(FILES.values()) + ") from the logs of "
                    "one sign-off run. The model plots rerun the model in Icarus from the parameters in the log.")
    parser.add_argument("run", type=Path, help="signoff run folder, such as build/signoff")
    parser.add_argument("--model-corner", default="ss_hot", help="corner of the model plots (default ss_hot)")
    parser.add_argument("--only", choices=FIGURES, action="append", help="make only these plots (repeatable)")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder of the PNG files (default doc/)")
    args = parser.parse_args(argv)
    try:
        out = where(args.run)
        only = args.only or FIGURES
        if "model" in only:
            model_figures(out, args.model_corner, args.doc)
        if "trim" in only:
            trim_figure(out, args.doc)
        if "offset" in only:
            offset_figure(out, args.doc)
    except (LogError, ModelError, FigureError, OSError, ValueError) as error:
        print(f"plots: stopped: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
