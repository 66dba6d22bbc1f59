from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(REPOSITORY)


@pytest.fixture
def cases() -> Path:
    return REPOSITORY / "tests" / "cases"
