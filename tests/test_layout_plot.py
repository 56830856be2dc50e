import json

from PIL import Image

from sar10 import layout_plot


def labels_file(tmp_path, ports, blocks):
    image = tmp_path / "raw.png"
    Image.new("RGB", (40, 100), "black").save(image)
    path = tmp_path / "labels.json"
    path.write_text(json.dumps({"image": str(image), "size": [40, 100], "box": [-20, -5, 20, 105],
                                "ports": ports, "blocks": blocks}))
    return path


def test_picture_names_blocks_and_ports(tmp_path, capsys):
    path = labels_file(tmp_path, [["vdda", -3, 10], ["cmp", 4, 90]], [["latch", 0, 50], ["trim", 55, 100]])
    out = tmp_path / "layout.png"
    assert layout_plot.main(["--labels", str(path), "--out", str(out)]) == 0
    assert out.stat().st_size > 0
    assert "wrote" in capsys.readouterr().out


def test_picture_without_ports_fails(tmp_path, capsys):
    path = labels_file(tmp_path, [], [["latch", 0, 50]])
    assert layout_plot.main(["--labels", str(path), "--out", str(tmp_path / "layout.png")]) == 1
    assert "no ports" in capsys.readouterr().err


def test_missing_labels_fail(tmp_path, capsys):
    assert layout_plot.main(["--labels", str(tmp_path / "none.json"), "--out", str(tmp_path / "x.png")]) == 1
    assert "stopped" in capsys.readouterr().err
