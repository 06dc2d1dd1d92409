"""Running a bench deck from a command bench"""

import os
import re
import subprocess
from pathlib import Path

from .table import MeasureError

FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open input file|^too (few|many) parameters")


def compose(template, parameters, header, netlist):
    """The deck's text with signoff's header and cells included and the parameters set after its own."""
    template = Path(template)
    text = template.read_text()
    here = template.resolve().parent

    # Name the deck's own includes by whole paths, since the run goes on in another folder
    text = re.sub(r"(?im)^(\.include\s+)['\"]?([^'\"\s]+)['\"]?", lambda match: f'{match[1]}"{(here / match[2]).resolve()}"', text)
    title, body = text.split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', body]
    if settings:
        lines.append(f".param {settings}")
    return "\n".join(lines + [".end", ""])


def run(template, folder, parameters):
    """Run the deck in folder with the parameters; raises if ngspice fails."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this as a signoff command bench") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(template, parameters, header, netlist))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode or FAILED.search(done.stdout):
        settings = ", ".join(f"{name} {value}" for name, value in parameters.items())
        raise MeasureError(f"ngspice failed on {Path(template).name} at {settings or 'its own parameters'}; see {folder / 'run.log'}")
    return folder
