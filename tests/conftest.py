import os
from pathlib import Path

import pytest

# One BLAS thread, as the layout checks take on the command line: their solves are small, and more
# threads only wait on each other.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

REPOSITORY = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(REPOSITORY)


@pytest.fixture
def cases() -> Path:
    return REPOSITORY / "tests" / "cases"


VIEWS = ("layout", "schematic", "bench")


@pytest.fixture
def refused(tmp_path, capsys):
    """Runs a build that must fail and returns its message. Nothing may be written."""
    from gaunt import build

    def run(view: str, parameters) -> str:
        folder = tmp_path / "refused"
        folder.mkdir(exist_ok=True)
        code = build.main([view, str(parameters), str(folder / f"cell.{view}")])
        message = capsys.readouterr().err
        assert code != 0, message
        assert sorted(folder.iterdir()) == []
        return message

    return run
