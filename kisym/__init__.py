"""kisym: symbolic 5 V standard cells for SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent   # the project checkout
__version__ = "0.1.0"
