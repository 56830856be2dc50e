# Replica sizes in the comparator benches

import re

import pytest

from sar10 import netlist
from sar10.converter import ROOT

BENCHES = {"headroom.sp": 5, "supply_step.sp": 8}
SIZES = ("w", "l", "ng")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1)


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def sized_devices(lines):
    """{(subcircuit, instance): {parameter: text}} of every MOS of the lines."""
    found, inside = {}, None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
        elif first == ".ends":
            inside = None
        elif first[0] == "x" and any(word.lower() in netlist.MOS_MODELS for word in words):
            found[(inside, first)] = parameters(line)
    return found


def replicas(lines):
    """[(instance, MOS model, nodes, sizes)] of every instance of a subcircuit that copies one MOS."""
    subcircuits, top = netlist.parse(lines)
    devices = sized_devices(lines)
    defaults = {words[1].lower(): parameters(line) for line in lines
                if (words := line.split())[0].lower() == ".subckt"}
    found = []
    for name, nodes, model in top:
        part = subcircuits.get(model)
        if part is None or len(part.instances) != 1 or part.instances[0][2] not in netlist.MOS_MODELS:
            continue

        # Pass the instance's own sizes through to the copy
        inner, _, mos = part.instances[0]
        passed = devices[(model, inner)]
        sizes = defaults[model] | parameters(" ".join(line for line in lines if line.lower().startswith(name + " ")))
        for key in SIZES:
            if passed.get(key) != f"{{{key}}}":
                raise AssertionError(f"{model}: its {mos} takes {key}={passed.get(key)}, not {{{key}}}")
        found.append((name, mos, nodes, {key: number(sizes[key]) for key in SIZES}))
    return found


def circuit_devices(lines):
    """{(model, drain, gate, source, bulk): [(path, sizes)]} of every MOS under the top-level xdut."""
    subcircuits, top = netlist.parse(lines)
    devices = sized_devices(lines)
    dut = [instance for instance in top if instance[0] == "xdut"]
    assert len(dut) == 1, "the bench has no single xdut"
    found = {}
    for mos in netlist.flatten(subcircuits, dut):
        names = mos.path.split(".")[1:]
        owner = dut[0][2]
        for name in names[:-1]:
            owner = next(sub for instance, _, sub in subcircuits[owner].instances if instance == name)
        given = devices[(owner, names[-1])]
        sizes = {key: number(given.get(key, "1")) for key in SIZES}
        for drain, source in ((mos.drain, mos.source), (mos.source, mos.drain)):
            found.setdefault((mos.model, drain, mos.gate, source, mos.bulk), []).append((mos.path, sizes))
    return found


def mismatches(path):
    lines = netlist.read_lines(path)
    copies = replicas(lines)
    devices = circuit_devices(lines)
    print(f"{path.name}: {len(copies)} replicas")
    wrong = []
    for name, model, nodes, sizes in copies:
        matched = devices.get((model, *nodes), [])
        if len(matched) != 1:
            wrong.append(f"{name} on {' '.join(nodes)} matches {len(matched)} devices of the circuit")
            continue
        original, drawn = matched[0]
        print(f"  {name} copies {original}: " + " ".join(shown(key, sizes[key]) for key in SIZES))
        for key in SIZES:
            if sizes[key] != pytest.approx(drawn[key], rel=1e-9):
                wrong.append(f"{name} has {shown(key, sizes[key])}, {original} has {shown(key, drawn[key])}")
    return copies, wrong


def shown(key, value):
    return f"{key}={value * 1e6:g}u" if key in ("w", "l") else f"{key}={value:g}"


def changed_copy(tmp_path, bench, old, new):
    text = (ROOT / "benches" / bench).read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {bench}"
    text = text.replace(old, new).replace("../circuits/", f"{ROOT}/circuits/")
    copy = tmp_path / bench
    copy.write_text(text)
    return copy


@pytest.mark.parametrize("bench", BENCHES)
def test_replicas_match_the_circuit(bench):
    copies, wrong = mismatches(ROOT / "benches" / bench)
    assert len(copies) == BENCHES[bench]
    assert not wrong, "\n".join(wrong)


def test_every_bench_with_replicas_is_checked(tmp_path):
    found = set()
    for path in sorted((ROOT / "benches").glob("*.sp")):
        # Read each bench without its includes, since some name $ROOT
        alone = tmp_path / path.name
        alone.write_text(re.sub(r"(?im)^\.inc.*$", "", path.read_text()))
        if replicas(netlist.read_lines(alone)):
            found.add(path.name)
    print(f"benches with replicas: {', '.join(sorted(found))}")
    assert found == set(BENCHES)


@pytest.mark.parametrize("bench, old, new, expected", [
    ("headroom.sp", "xrtail xdut.xpreamp.tail xdut.nbias 0 0 nreplica w=28.8u",
     "xrtail xdut.xpreamp.tail xdut.nbias 0 0 nreplica w=14.4u", "xrtail has w=14.4u, xdut.xpreamp.xmtail has w=28.8u"),
    ("headroom.sp", "inn xdut.xpreamp.tail 0 nreplica w=28.8u l=0.6u ng=8",
     "inn xdut.xpreamp.tail 0 nreplica w=28.8u l=0.6u ng=4", "xrpairn has ng=4, xdut.xpreamp.xminb has ng=8"),
    ("headroom.sp", "xrlatchp xdut.intp xdut.outp xdut.xlatch.foot 0 nreplica w=1.5u l=0.75u",
     "xrlatchp xdut.intp xdut.outp xdut.xlatch.foot 0 nreplica w=1.5u l=0.75u ng=2", "xrlatchp has ng=2"),
    ("headroom.sp", "xrlatchn xdut.intn xdut.outn xdut.xlatch.foot 0 nreplica w=1.5u l=0.75u",
     "xrlatchn xdut.intn xdut.outn xdut.xlatch.foot 0 nreplica w=1.5u l=1.5u", "xrlatchn has l=1.5u"),
    ("headroom.sp", "xrlatchn xdut.intn xdut.outn xdut.xlatch.foot",
     "xrlatchn xdut.intn xdut.outp xdut.xlatch.foot", "xrlatchn on xdut.intn xdut.outp xdut.xlatch.foot 0 matches 0"),
    ("supply_step.sp", "xrdiode xdut.xregulator.drive xdut.xregulator.drive vdda vdda preplica w=9u",
     "xrdiode xdut.xregulator.drive xdut.xregulator.drive vdda vdda preplica w=6u", "xrdiode has w=6u"),
    ("supply_step.sp", "xrcross xdut.xregulator.drive xdut.xregulator.spare vdda vdda preplica w=17.1u l=0.6u ng=19",
     "xrcross xdut.xregulator.drive xdut.xregulator.spare vdda vdda preplica w=17.1u l=0.6u ng=20", "xrcross has ng=20"),
    ("supply_step.sp", "xrfsense xdut.xregulator.shsense xdut.rail vdda 0 nreplica w=4u l=0.5u ng=2",
     "xrfsense xdut.xregulator.shsense xdut.rail vdda 0 nreplica w=4u l=0.25u ng=2", "xrfsense has l=0.25u"),
    ("supply_step.sp", "xrspare xdut.xregulator.spare xdut.xregulator.spare vdda vdda preplica",
     "xrspare xdut.xregulator.spare xdut.xregulator.spare vdda vdda nreplica", "xrspare on"),
])
def test_changed_replica_is_found(tmp_path, bench, old, new, expected):
    copies, wrong = mismatches(changed_copy(tmp_path, bench, old, new))
    assert len(copies) == BENCHES[bench]
    assert len(wrong) == 1 and wrong[0].startswith(expected), wrong


def test_changed_circuit_is_found(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    for path in (ROOT / "circuits").glob("*.spice"):
        (circuits / path.name).write_text(path.read_text().replace("xmina intp inp foot vssa sg13_lv_nmos w=1.5u l=0.75u",
                                                   "xmina intp inp foot vssa sg13_lv_nmos w=1.5u l=0.8u"))
    bench = tmp_path / "headroom.sp"
    bench.write_text((ROOT / "benches" / "headroom.sp").read_text().replace("../circuits/", f"{circuits}/"))
    _, wrong = mismatches(bench)
    assert wrong == ["xrlatchp has l=0.75u, xdut.xlatch.xmina has l=0.8u"]


def test_replica_passing_a_fixed_size_fails(tmp_path):
    copy = changed_copy(tmp_path, "headroom.sp", "xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng}",
                        "xm dr gr sr br sg13_lv_nmos w={w} l=0.6u ng={ng}")
    with pytest.raises(AssertionError, match="takes l=0.6u"):
        mismatches(copy)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        mismatches(tmp_path / "headroom.sp")


def test_garbled_size_fails(tmp_path):
    copy = changed_copy(tmp_path, "headroom.sp", "xrtail xdut.xpreamp.tail xdut.nbias 0 0 nreplica w=28.8u",
                        "xrtail xdut.xpreamp.tail xdut.nbias 0 0 nreplica w=28.8q")
    with pytest.raises(ValueError, match="28.8q"):
        mismatches(copy)
