import sys
from pathlib import Path

# the checkout under test, ahead of any installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
