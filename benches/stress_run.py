import sys
from pathlib import Path

# the project's own sources, not whichever copy of the package is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from reusablewellsizer.stress import main

sys.exit(main(sys.argv[1:]))
