import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
for folder in (root, root / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
