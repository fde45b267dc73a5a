import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK_BENCHES = {"ratio", "share", "phase_margin", "comparator"}


def load(path):
    return tomllib.loads((ROOT / path).read_text())


def test_crossings_repeat_the_shared_block_rows():
    shared = load("config/ourif.shared.toml")
    crossings = load("sweeps/crossings.toml")

    assert crossings["library"] == shared["library"]
    assert crossings["models"] == shared["models"]

    shared_benches = [bench for bench in shared["bench"] if bench["name"] in BLOCK_BENCHES]
    assert crossings["bench"] == shared_benches

    shared_rows = [row for row in shared["spec"] if row["figure"].split(".")[0] in BLOCK_BENCHES]
    assert crossings["spec"] == shared_rows


def test_crossings_leave_the_locked_corners_alone():
    locked = {corner["name"] for corner in load("signoff/ourif.limits.toml")["corner"]}
    crossings = load("sweeps/crossings.toml")

    assert "include" not in crossings
    assert not locked & {corner["name"] for corner in crossings["corner"]}
