# ---------------------------------------------------------------------------
# __main__.py : python3 -m olarcfinder.liberty
# ---------------------------------------------------------------------------
import sys

from .liberty import main

sys.exit(main(sys.argv[1:]))
