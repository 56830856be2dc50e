from sar10 import stress_list
from sar10.stress import LISTING, write_listing


def run_folder(tmp_path, corners):
    for corner, rows in corners.items():
        folder = tmp_path / "spec" / "stress" / corner
        folder.mkdir(parents=True)
        write_listing(folder / LISTING, rows)
    return tmp_path


def row(ratio, device, block="xsar.xcomparator"):
    return (ratio, device, "gd", "a to b", block, 10e-9, 2e-9, 1e-9)


def test_devices_merge_over_corners(tmp_path, capsys):
    run = run_folder(tmp_path, {"tt": [row(1.05, "x1"), row(1.01, "x2")], "ss_cold": [row(1.07, "x1")]})
    assert stress_list.main([str(run)]) == 0
    lines = [line.split("\t") for line in capsys.readouterr().out.splitlines() if line.startswith("xsar")]
    assert [line[1] for line in lines] == ["x1", "x2"]
    assert lines[0][2:4] == ["1.0700", "ss_cold"]
    assert lines[1][-2:] == ["-", "1.0100"]


def test_garbled_listing_fails(tmp_path, capsys):
    run = run_folder(tmp_path, {"tt": [row(1.05, "x1")]})
    path = run / "spec" / "stress" / "tt" / LISTING
    path.write_text(path.read_text().replace("1.0500", "high"))
    assert stress_list.main([str(run)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_no_listing_fails(tmp_path, capsys):
    assert stress_list.main([str(tmp_path)]) == 1
    assert "no stress_devices.txt" in capsys.readouterr().err
