import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
for folder in (root, root / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import pytest  # noqa: E402


@pytest.fixture(autouse=True)
def separate_deck_store(tmp_path_factory, monkeypatch):
    """Every test keeps deck results in its own store, never in the project's build."""
    import deck_store
    monkeypatch.setattr(deck_store, "STORE", tmp_path_factory.mktemp("deck_store"))
