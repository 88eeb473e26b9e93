"""Command bench runs"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# A transient op leaves the filtered bias lines unsettled, so it counts as a failure
TROUBLE = re.compile(r"^\s*Error|failed|Transient op started", re.M | re.I)


class Bench:
    """The header, netlist, corner and run folder that signoff gives a command bench."""

    def __init__(self, name):
        self.name = name
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.work = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
            shutil.copy(kit, self.work)
        except KeyError as missing:
            self.fail(f"{missing} is not set; run through signoff")
        except OSError as error:
            self.fail(str(error))

    def fail(self, message):
        print(f"{self.name}: {message}", file=sys.stderr)
        sys.exit(1)

    def run(self, deck, text):
        """Run one deck in batch in the run folder and return the figures it printed."""
        path = self.work / f"{deck}.sp"
        path.write_text(text)
        print(f"{self.name}: running {deck}", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.work,
                                env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.work / f"{deck}.log").write_text(log)
        if result.returncode != 0 or TROUBLE.search(log):
            self.fail(f"{deck} did not simulate, see {self.work / deck}.log")
        return {key: float(value) for key, value in FIGURE.findall(log)}
