# Run-minutes of a sign-off run

import os

import pytest

from sar10 import runtime


def make_run(folder, minutes):
    """A run folder whose first file is written at 0 and its last after minutes."""
    folder.mkdir(parents=True)
    first, last = folder / "deck.sp", folder / "command.log"
    first.write_text("* deck\n")
    last.write_text("figure = 1\n")
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


@pytest.mark.parametrize("order", [(3.5, 12.25), (12.25, 3.5)])
def test_minutes_of_each_run(tmp_path, order):
    for index, minutes in enumerate(order):
        make_run(tmp_path / "spec" / "ripple" / f"corner{index}", minutes)
    make_run(tmp_path / "spec" / "power" / "tt", 2.0)
    found = runtime.bench_minutes(tmp_path)
    assert sorted(found["ripple"]) == pytest.approx([3.5, 12.25])
    assert found["power"] == pytest.approx([2.0])
    text = runtime.table(found)
    print(text)
    assert text.splitlines()[1].split() == ["ripple", "2", "15.8", "12.2"]
    assert text.splitlines()[-1].split() == ["all", "3", "17.8"]


def test_links_are_not_timed(tmp_path):
    make_run(tmp_path / "spec" / "stress" / "tt", 1.0)
    target = tmp_path / "elsewhere"
    target.write_text("old\n")
    os.utime(target, (0.0, 0.0))
    (tmp_path / "spec" / "stress" / "tt" / "root").symlink_to(target)
    assert runtime.bench_minutes(tmp_path)["stress"] == pytest.approx([1.0])


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(runtime.TimingError, match="missing"):
        runtime.bench_minutes(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(runtime.TimingError, match="no bench run"):
        runtime.bench_minutes(tmp_path)
    (tmp_path / "spec" / "trim" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "trim" / "tt" / "only.log").write_text("x\n")
    with pytest.raises(runtime.TimingError, match="too few"):
        runtime.bench_minutes(tmp_path)
    assert runtime.main([str(tmp_path / "nothing")]) == 1
