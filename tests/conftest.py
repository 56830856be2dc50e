# Shared test set-up

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import the package from this tree whatever the working folder
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
