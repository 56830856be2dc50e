"""SAR control socket: the RTL synthesised to XSPICE gates"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "socket_smoke.sp"
PERIOD = 1 / 12e6
THRESHOLD = 0.6
CODES = [0x2A5, 0x15A]

# Ideal edge times in clock periods from t = 0
EDGES = {
    "preset_fall_r0": 1.0,
    "track_rise_r0": 1.0,
    "track_fall_f1": 2.5,
    "eval_rise_f1": 2.5,
    "dac_n9_fall_f1": 2.5,
    "dac_p8_fall_f1": 2.5,
    "dac_p8_rise_f2": 3.5,
    "dac_n8_fall_f2": 3.5,
    "dac_p8_fall_f3": 4.5,
    "dac_p0_rise_f10": 11.5,
    "eval_fall_f11": 12.5,
    "preset_rise_f11": 12.5,
    "valid_rise_f11": 12.5,
    "valid_fall_f0": 13.5,
    "track_rise_next_r0": 13.0,
    "dac_p9_fall_next_f2": 15.5,
}

# The clock crosses mid-supply 0.25 ns after its ideal edge, and the bridges
# and the flip-flops add about 0.25 ns more.
EDGE_DELAY = (0.1e-9, 1.5e-9)

ERROR_PATTERNS = (
    r"(?m)^Error",
    r"Unable to open input file",
    r"Cannot open|no such",
    r"failed!",
)


def read_figures(text):
    """Return the codes and measured times printed by the smoke deck."""
    for pattern in ERROR_PATTERNS:
        if match := re.search(pattern, text):
            raise ValueError(f"ngspice reported a problem: {match[0]!r}")
    codes = {int(index): value for index, value in re.findall(r"(?m)^code_(\d+) = (\d+)\s*$", text)}
    if sorted(codes) != list(range(len(CODES))):
        raise ValueError(f"expected code_0 to code_{len(CODES) - 1}, found {sorted(codes)}")
    times = {}
    for name in EDGES:
        match = re.search(rf"(?m)^{name}\s+=\s+(\S+)", text)
        if not match:
            raise ValueError(f"no measure {name} in the output")
        times[name] = float(match[1])
    return [int(codes[index]) for index in sorted(codes)], times


def read_waves(path):
    """Return the column names and values of a wrdata file with one time scale."""
    lines = path.read_text().splitlines()
    if len(lines) < 100:
        raise ValueError(f"{path.name} holds {len(lines)} lines")
    names = lines[0].split()
    values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if names[0] != "time" or values.shape[1] != len(names):
        raise ValueError(f"{path.name} has an unexpected header: {lines[0][:80]}")
    return names, values


def expected_state(time):
    """Outputs after the last clock edge before time, from the conversion timing."""
    ones = 0x3FF
    state = dict(preset=1, track=0, eval=0, valid=0, dac_p=ones, dac_n=ones, code=0)
    half = int(np.floor(time / (PERIOD / 2)))
    if half < 2:
        return state
    conversion, step = divmod(half - 2, 24)
    if conversion > 0:
        state["code"] = CODES[conversion - 1]
        state["valid"] = int(step == 0)
    state["preset"] = 0
    if step < 3:
        state["track"] = 1
    elif step < 23:
        cycle = (step - 1) // 2
        decided = CODES[conversion] & ~((1 << (11 - cycle)) - 1) & ones
        state["eval"] = 1
        state["dac_p"] = decided | (1 << (10 - cycle))
        state["dac_n"] = ~state["dac_p"] & ones
    else:
        state.update(preset=1, valid=1, code=CODES[conversion])
    return state


def sampled_state(names, row):
    """Logic levels of one wrdata row, as integers per bus."""
    levels = {}
    for name, value in zip(names[1:], row[1:]):
        if min(abs(value), abs(value - 1.2)) > 0.05:
            raise ValueError(f"{name} is at {value:.3f} V at {row[0] * 1e9:.1f} ns, not at a rail")
        levels[name] = int(value > THRESHOLD)
    state = {name: levels[name] for name in ("preset", "track", "eval", "valid")}
    for bus in ("dac_p", "dac_n", "code"):
        state[bus] = sum(levels[f"{bus}{bit}"] << bit for bit in range(10))
    return state


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    """Build the logic, run the smoke deck once and return its output folder and text."""
    for tool in ("make", "yosys", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    # Synthesise the socket
    print("socket: make", flush=True)
    build = subprocess.run(["make"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build" / "sar_ctrl_gates.spice").is_file()

    # Inline the socket and point $ROOT at a link in the run folder
    folder = tmp_path_factory.mktemp("socket_smoke")
    (folder / "root").symlink_to(ROOT)

    def inline(path):
        text = path.read_text()
        for line in re.findall(r"(?im)^\.include\s+\$ROOT/\S+$", text):
            text = text.replace(line, inline(ROOT / line.split("$ROOT/", 1)[1]))
        return text.replace("$ROOT", "root")

    (folder / "socket_smoke.sp").write_text(inline(DECK))
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Run the deck
    print(f"socket: ngspice -b in {folder}", flush=True)
    run = subprocess.run(["ngspice", "-b", "socket_smoke.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    text = run.stdout + run.stderr
    (folder / "run.log").write_text(text)
    assert run.returncode == 0, text[-2000:]
    return folder, text


def test_codes(smoke):
    _, text = smoke
    codes, _ = read_figures(text)
    for index, (code, expected) in enumerate(zip(codes, CODES)):
        print(f"socket: code_{index} = {code:#05x}, expected {expected:#05x}", flush=True)
    assert codes == CODES


def test_edges(smoke):
    _, text = smoke
    _, times = read_figures(text)
    for name, periods in EDGES.items():
        delay = times[name] - periods * PERIOD
        print(f"socket: {name} {times[name] * 1e9:.3f} ns, {delay * 1e9:+.3f} ns from the clock", flush=True)
        assert EDGE_DELAY[0] < delay < EDGE_DELAY[1], name


def test_sequence(smoke):
    folder, _ = smoke
    names, values = read_waves(folder / "socket_smoke.txt")
    checked = 0
    midpoints = np.arange(0.5, values[-1, 0] / (PERIOD / 2) - 0.5, 1.0) * PERIOD / 2
    print(f"socket: checking every output at {len(midpoints)} half-cycle midpoints", flush=True)
    for time in midpoints:
        row = values[np.argmin(abs(values[:, 0] - time))]
        assert sampled_state(names, row) == expected_state(time), f"at {time * 1e9:.1f} ns"
        checked += 1
    assert checked > 40


def test_reader_rejects_bad_output():
    good = "\n".join([f"{name} = 1.0e-07" for name in EDGES] + ["code_0 = 677", "code_1 = 346"])
    assert read_figures(good)[0] == CODES
    with pytest.raises(ValueError):
        read_figures("")
    with pytest.raises(ValueError):
        read_figures(good.replace("code_1 = 346", "code_1 = nan"))
    with pytest.raises(ValueError):
        read_figures(good.replace("dac_p8_fall_f3 = 1.0e-07", ""))
    with pytest.raises(ValueError):
        read_figures("sar_ctrl_gates.spice: Unable to open input file.\n" + good)
