# Real-number model runs in Icarus

import math
import shutil
import struct
import subprocess
from pathlib import Path

from .converter import ROOT

MODEL = ROOT / "model" / "sar10_model.sv"
CONTROL = ROOT / "rtl" / "sar_ctrl.sv"
TOP = "model_bench"
COMPILE_SECONDS = 300
# Icarus takes about 0.5 ms a conversion here; the limit only stops a hung run
RUN_SECONDS_PER_CONVERSION = 0.01
RUN_SECONDS_LEAST = 60

# The testbench is written into each run folder beside its inputs. Every model
# parameter is a top-level parameter, so that iverilog -P sets it without a file.
BENCH = """\
// sar10 model testbench, written by sar10/model_icarus.py

`timescale 1ns / 1ps

module model_bench;

    localparam real CLOCK_NS = 1000.0 / 12.0;
    localparam integer TIMEOUT_CYCLES = 24;

{parameters}
    parameter integer COUNT = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [9:0] code;
    logic       valid;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic       preset;
    logic       track;
    logic       eval;
    logic [5:0] trim;
    real        vin;
    real        vdda;

    logic [63:0] stimulus [0:2*COUNT-1];
    string       inputs_path;
    string       codes_path;
    integer      trim_word;
    integer      codes_file;
    integer      index = 0;
    integer      idle = 0;

    sar_ctrl control (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .code(code),
        .valid(valid),
        .dac_p(dac_p),
        .dac_n(dac_n),
        .preset(preset),
        .track(track),
        .eval(eval)
    );

    sar10_model #(
{overrides}
    ) analog (
        .clk(clk),
        .preset(preset),
        .track(track),
        .eval(eval),
        .dac_p(dac_p),
        .dac_n(dac_n),
        .trim(trim),
        .vin(vin),
        .vdda(vdda),
        .cmp(cmp)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    // Load the inputs and release reset
    initial begin
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path)
                || !$value$plusargs("trim=%d", trim_word))
            $fatal(1, "model_bench: give +inputs=FILE +codes=FILE +trim=WORD");
        $readmemh(inputs_path, stimulus);
        if ((^stimulus[2*COUNT-1]) === 1'bx)
            $fatal(1, "model_bench: %s holds fewer than %0d inputs", inputs_path, COUNT);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_bench: cannot write %s", codes_path);
        trim = trim_word[5:0];
        vin = $bitstoreal(stimulus[0]);
        vdda = $bitstoreal(stimulus[1]);
        #5 rst_n = 1'b0;
        #20 rst_n = 1'b1;
    end

    // Record each code and apply the next input before its sampling instant
    always @(posedge valid) begin
        $fdisplay(codes_file, "%0d", code);
        idle = 0;
        index = index + 1;
        if (index == COUNT) begin
            $fclose(codes_file);
            $finish;
        end
        vin = $bitstoreal(stimulus[2*index]);
        vdda = $bitstoreal(stimulus[2*index+1]);
    end

    // Stop a run that gives no code
    always @(posedge clk) begin
        idle = idle + 1;
        if (idle > TIMEOUT_CYCLES)
            $fatal(1, "model_bench: no code within %0d cycles of conversion %0d", TIMEOUT_CYCLES, index);
    end

endmodule
"""

REAL_PARAMETERS = (
    "VREF_V", "VCM_V", "UNIT_F",
    *(f"BIT_P{bit}_F" for bit in range(10)), *(f"BIT_N{bit}_F" for bit in range(10)), "TERM_P_F", "TERM_N_F",
    "ATTEN_F", "TEMP_C", "VOS_V", *(f"TRIM_W{bit}_V" for bit in range(5)), "NOISE_V", "SUPPLY_SENS", "VDDA_V",
)
INTEGER_PARAMETERS = ("NOISE_ON", "SEED")


class ModelError(RuntimeError):
    pass


def bench_text():
    declared = [f"    parameter real {name} = 0.0;" for name in REAL_PARAMETERS]
    declared += [f"    parameter integer {name} = 0;" for name in INTEGER_PARAMETERS]
    names = (*REAL_PARAMETERS, *INTEGER_PARAMETERS)
    overrides = ",\n".join(f"        .{name}({name})" for name in names)
    return BENCH.format(parameters="\n".join(declared) + "\n", overrides=overrides)


def override_flags(values, noise, seed, count):
    """iverilog -P flags of every model parameter; a missing or non-finite value stops the run."""
    missing = [name for name in REAL_PARAMETERS if name not in values]
    if missing:
        raise ModelError("no value for " + " ".join(missing))
    flags = []
    for name in REAL_PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        flags.append(f"-P{TOP}.{name}={value:.17g}")
    flags += [f"-P{TOP}.NOISE_ON={int(bool(noise))}", f"-P{TOP}.SEED={int(seed)}", f"-P{TOP}.COUNT={int(count)}"]
    return flags


def write_stimulus(path, inputs, supplies):
    """Each conversion's input and supply as two 64-bit words, exact in Icarus's $bitstoreal."""
    if len(inputs) != len(supplies) or not len(inputs):
        raise ModelError(f"{len(inputs)} inputs for {len(supplies)} supply values")
    words = []
    for vin, vdda in zip(inputs, supplies):
        for value in (vin, vdda):
            if not math.isfinite(value):
                raise ModelError(f"input value {value}")
            words.append(struct.pack(">d", float(value)).hex())
    Path(path).write_text("\n".join(words) + "\n")


def read_codes(path, count):
    """The codes that the testbench wrote; a short, garbled or out-of-range list stops the run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no {path.name}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            code = int(line)
        except ValueError:
            raise ModelError(f"{path.name} line {number}: {line!r} is not a code") from None
        if not 0 <= code <= 1023:
            raise ModelError(f"{path.name} line {number}: code {code} lies outside 0 to 1023")
        codes.append(code)
    if len(codes) != count:
        raise ModelError(f"{path.name} holds {len(codes)} codes for {count} conversions")
    return codes


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")


def run_tool(command, folder, seconds, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} ran over {seconds:g} s") from None
    output = (done.stdout + done.stderr).strip()
    if done.returncode or "FATAL" in output.upper() or "error" in output.lower():
        tail = " / ".join(output.splitlines()[-3:])
        raise ModelError(f"{what} failed ({done.returncode}): {tail}")
    return output


class ModelRun:
    """One compiled image of the model with one parameter set, converting lists of inputs."""

    def __init__(self, folder, name, values, noise, seed=1):
        self.folder = Path(folder)
        self.name = name
        self.values = dict(values)
        self.noise = noise
        self.seed = seed
        self.runs = 0

    def convert(self, inputs, supplies, trim_word):
        """Codes of a list of differential inputs (V) at a list of analog supplies (V)."""
        check_tools()
        for path in (MODEL, CONTROL):
            if not path.is_file():
                raise ModelError(f"missing {path}")
        if not 0 <= trim_word <= 63:
            raise ModelError(f"trim word {trim_word} lies outside 0 to 63")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs += 1
        stem = f"{self.name}_{self.runs}"

        # Compile the bench with this run's count
        bench = self.folder / "model_bench.sv"
        bench.write_text(bench_text())
        image = self.folder / f"{stem}.vvp"
        flags = override_flags(self.values, self.noise, self.seed, len(inputs))
        run_tool(["iverilog", "-g2012", "-o", str(image), "-s", TOP, *flags, str(CONTROL), str(MODEL), str(bench)],
                 self.folder, COMPILE_SECONDS, "iverilog")

        # Convert
        stimulus = self.folder / f"{stem}_inputs.hex"
        codes = self.folder / f"{stem}_codes.txt"
        codes.unlink(missing_ok=True)
        write_stimulus(stimulus, inputs, supplies)
        seconds = max(RUN_SECONDS_LEAST, RUN_SECONDS_PER_CONVERSION * len(inputs))
        run_tool(["vvp", "-n", str(image), f"+inputs={stimulus.name}", f"+codes={codes.name}", f"+trim={trim_word}"],
                 self.folder, seconds, "vvp")
        return read_codes(codes, len(inputs))
