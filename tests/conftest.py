import sys
from pathlib import Path

# Put the work tree first so the tests import this narix and need no install.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
