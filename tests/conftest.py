"""Test setup"""

import sys
from pathlib import Path

# Put the checkout on the import path so that plain pytest finds woodstack
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
