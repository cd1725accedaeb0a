# ------------------------------------------------------------------------------------------------
# conftest.py                  import paths for the bench scripts
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
