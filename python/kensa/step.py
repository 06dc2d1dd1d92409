"""Power step from code 31 to code 32"""

import sys

from . import span

if __name__ == "__main__":
    sys.exit(span.main("step_db", ("step_31.dat", "step_32.dat")))
