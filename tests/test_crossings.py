import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    return tomllib.loads((ROOT / path).read_text())


def test_crossings_leave_the_locked_corners_alone():
    locked = {corner["name"] for corner in load("signoff/ourif.limits.toml")["corner"]}
    crossings = load("sweeps/crossings.toml")

    assert crossings["include"] == ["config/ourif.blocks.toml"]
    assert "corner" not in load("config/ourif.blocks.toml")
    assert not locked & {corner["name"] for corner in crossings["corner"]}
