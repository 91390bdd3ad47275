"""Sweep tables"""

import numpy as np
import pytest

from onelac.records import sweep


def mismatch_folder(root, corner, figures, failed=()):
    folder = root / corner
    (folder / "spec" / "ramp").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for sample, figure in enumerate(figures, 1):
        lines.append(f"threshold,{corner} sample {sample},{figure},mV,schematic")
        run = folder / "spec" / "ramp" / f"{corner}_sample_{sample}"
        run.mkdir()
        run.joinpath("thresholds.csv").write_text(
            "level,direction,time_us,error_mv\n" f"1,up,18.7,{figure}\n" f"0,down,270.0,{-figure / 2}\n")
    for name in failed:
        run = folder / "spec" / "ramp" / name
        run.mkdir()
        if name.endswith("9"):
            run.joinpath("command.log").write_text("ramp0: ramp from 0.000 us, 100n steps\n"
                                                   "onelac.posts.clocked_ramp: error: the ramp stopped short 6 times\n")
        else:
            run.joinpath("post.log").write_text("reading ramp.raw\nonelac.posts.clocked ramp: error: no rising edge of up for level 7\n")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("figures", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_mismatch_table(tmp_path, figures):
    folder = mismatch_folder(tmp_path, "tt", figures, failed=["tt_sample_8", "tt_sample_9"])
    out, levels = tmp_path / "mismatch.md", tmp_path / "levels.csv"
    assert sweep.main(["mismatch", str(folder), "--out", str(out), "--levels", str(levels)]) == 0
    text = out.read_text()
    assert f"| tt | 5 | 2 | 3.000 | 2.000 | {np.std([1, 2, 3], ddof=1):.3f} | 6.25 | 0 |" in text
    assert "tt_sample_8: onelac.posts.clocked ramp: error: no rising edge of up for level 7" in text
    assert "tt_sample_9: onelac.posts.clocked_ramp: error: the ramp stopped short 6 times" in text
    table = levels.read_text().splitlines()
    assert table[1] == "tt,1,up,3,2.0000,1.0000,3.0000"
    assert table[2] == "tt,0,down,3,-1.0000,0.5000,-1.5000"


def test_mismatch_counts_samples_over_the_limit(tmp_path):
    folder = mismatch_folder(tmp_path, "fast_hot", [7.0, 1.0])
    out = tmp_path / "mismatch.md"
    assert sweep.main(["mismatch", str(folder), "--out", str(out), "--levels", str(tmp_path / "l.csv")]) == 0
    assert "| fast_hot | 2 | 0 | 7.000 | 4.000 |" in out.read_text()
    assert out.read_text().splitlines()[8].endswith("| 6.25 | 1 |")


def test_mismatch_without_values_fails(tmp_path, capsys):
    (tmp_path / "tt" / "spec").mkdir(parents=True)
    assert sweep.main(["mismatch", str(tmp_path / "tt"), "--out", str(tmp_path / "m.md"),
                       "--levels", str(tmp_path / "l.csv")]) == 1
    assert "values.csv is missing" in capsys.readouterr().err


def test_crossings_table(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    spec.joinpath("values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "bias_startup,fast_hot_slow_rc,0.05,us,schematic\n"
        "bias_startup,slow_cold_fast_rc,2.5,us,schematic\n"
        "window_delay_up,fast_hot_low_supply,nan run,ns,extracted\n")
    out = tmp_path / "crossings.md"
    assert sweep.main(["crossings", str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text()
    assert "| bias_startup | fast_hot_slow_rc | 0.05 | us | at most 2 | met |" in text
    assert "| bias_startup | slow_cold_fast_rc | 2.5 | us | at most 2 | NOT MET |" in text
    assert "| window_delay_up | fast_hot_low_supply | nan run | ns | at most 200 | failed to run |" in text
    assert "2 rows not met." in text
