# ==============================================================================
# conftest.py  Puts the dipdrive package on the test path
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
