"""Known-answer tests of Foyl's measurements: paths to the code they test."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for sub in ("model", "benches", "docs"):
    p = str(ROOT / sub)
    if p not in sys.path:
        sys.path.insert(0, p)
