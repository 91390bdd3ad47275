"""Rows of a co-simulated bench judged from its run folders"""

import pytest

from onelac.posts import standin

CONFIG = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {{vddd = 1.2}}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[[bench]]
name = "control"
deck = "benches/control.sp"
post = "{post}"

[[spec]]
name = "control_error"
figure = "control.worst_error_pct"
max = 10
corners = ["typ"]
reason = "typical only"
"""


def write(tmp_path, post):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(post=post))
    (tmp_path / "spec" / "control" / "typ").mkdir(parents=True)
    return config


def test_met_row(tmp_path):
    config = write(tmp_path, "echo worst_error_pct = 3.5")
    assert standin.judge(config, "control", tmp_path) == 0
    assert "worst_error_pct = 3.5" in (tmp_path / "spec" / "control" / "typ" / "standin.log").read_text()


def test_missed_row(tmp_path):
    config = write(tmp_path, "echo worst_error_pct = 12")
    assert standin.judge(config, "control", tmp_path) == 1


def test_failed_post_counts_as_missed(tmp_path):
    config = write(tmp_path, "echo worst_error_pct = 1; exit 1")
    assert standin.judge(config, "control", tmp_path) == 1


def test_figure_not_printed_counts_as_missed(tmp_path):
    config = write(tmp_path, "echo intervals = 16")
    assert standin.judge(config, "control", tmp_path) == 1


def test_missing_run_folder_fails(tmp_path):
    config = write(tmp_path, "echo worst_error_pct = 1")
    (tmp_path / "spec" / "control" / "typ").rmdir()
    assert standin.judge(config, "control", tmp_path) == 1


def test_environment_carries_the_corner(tmp_path):
    config = write(tmp_path, "echo worst_error_pct = $SIGNOFF_VDDD")
    assert standin.judge(config, "control", tmp_path) == 0


def test_main_exits_nonzero_on_a_miss(tmp_path):
    config = write(tmp_path, "echo worst_error_pct = 12")
    assert standin.main([str(config), "control", "--runs", str(tmp_path)]) == 1
    assert standin.main([str(config), "nobench", "--runs", str(tmp_path)]) == 1


def test_figures_already_read_are_judged_without_the_post(tmp_path):
    # the post would fail, so a pass shows that it was not run again
    config = write(tmp_path, "exit 1")
    assert standin.judge(config, "control", tmp_path, {"typ": {"worst_error_pct": 3.5}}) == 0
    assert standin.judge(config, "control", tmp_path, {"typ": {"worst_error_pct": 12.0}}) == 1
    assert standin.judge(config, "control", tmp_path, {"slow": {"worst_error_pct": 1.0}}) == 1


POINTS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 100

[[bench]]
name = "sine"
deck = "benches/sine.sp"
post = "{post}"

[[spec]]
name = "sine_missed"
figure = "sine.missed_events"
max = 0
at = {{polarity = [1, -1], frequency = [20e3]}}

[[spec]]
name = "sine_mismatch"
figure = "sine.missed_events"
max = 0
corners = ["fast_hot"]
reason = "least margin"
samples = 2
"""


def points(tmp_path, post="echo missed_events = 0", folders=()):
    config = tmp_path / "points.toml"
    config.write_text(POINTS.format(post=post))
    for name in folders:
        (tmp_path / "spec" / "sine" / name).mkdir(parents=True)
    return config


ALL = ["tt_frequency_20000.0_polarity_1", "tt_frequency_20000.0_polarity_-1", "fast_hot_frequency_20k_polarity_1",
       "fast_hot_frequency_20k_polarity_-1.0", "fast_hot_sample_1", "fast_hot_sample_2"]


def test_every_point_of_every_row_is_judged(tmp_path):
    config = points(tmp_path, folders=ALL)
    assert standin.judge(config, "sine", tmp_path) == 0


def test_a_missing_point_fails(tmp_path):
    config = points(tmp_path, folders=ALL[:-1])
    assert standin.judge(config, "sine", tmp_path) == 1


def test_a_point_alone_is_judged(tmp_path):
    config = points(tmp_path, folders=ALL[:1])
    assert standin.judge(config, "sine", tmp_path, only=("tt", {"polarity": "1", "frequency": "20k"})) == 0
    with pytest.raises(ValueError, match="no row"):
        standin.judge(config, "sine", tmp_path, only=("tt", {"polarity": "2", "frequency": "20k"}))


def test_stretch_row_gates_nothing(tmp_path):
    row = {"name": "stretch", "figure": "sine.missed_events", "max": 0, "stretch": True}
    assert standin.judge_found([row], {"missed_events": 3}) == 0
    assert standin.judge_found([dict(row, stretch=False)], {"missed_events": 3}) == 1
