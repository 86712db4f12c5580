"""Tests of the bench generators."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_grid_deck_holds_the_generated_staircases():
    print("comparing benches/grid.sp with benches/grid_pwl.py")
    generated = subprocess.run([sys.executable, str(ROOT / "benches" / "grid_pwl.py")],
                               capture_output=True, text=True, check=True).stdout
    assert generated.count("pwl(") == 2
    assert generated in (ROOT / "benches" / "grid.sp").read_text()


def test_grid_staircase_has_25_points_per_input():
    generated = subprocess.run([sys.executable, str(ROOT / "benches" / "grid_pwl.py"), "--dwell", "40e-9"],
                               capture_output=True, text=True, check=True).stdout
    x_source = generated.split("Vyd")[0]
    # two corners per level plus the two of the trim hold
    assert len(re.findall(r"[\d.]+n -?[\d.]+", x_source)) == 2 * 25 + 2
    assert "2120n 0.16" in x_source


def test_grid_post_step_reads_the_generated_timing():
    sys.path.insert(0, str(ROOT / "benches"))
    import grid_pwl
    config = tomllib.loads((ROOT / "signoff" / "apace_quad.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "grid").split()
    defaults = grid_pwl.parser().parse_args([])
    assert float(post[post.index("--start") + 1]) == defaults.start
    assert float(post[post.index("--dwell") + 1]) == defaults.dwell
    assert int(post[post.index("--points") + 1]) == len(grid_pwl.LEVELS) ** 2
