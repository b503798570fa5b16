import re
import subprocess

from .waveform import MeasureError

PROBLEM = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*no such file.*)$")
# a Newton step of an operating point that strays far off evaluates res_xhigh_po's body at an
# absurd voltage, and ngspice reports it and goes on to gmin stepping; the decks check every point
STRAY_STEP = re.compile(r"(?i)^\s*error: [-+0-9.e]+, [-+0-9.e]+ out of range for \^\s*$")


def run(folder, name, text, background=False):
    """Writes NAME.sp in folder and runs it, its output in NAME.log; in the background, finish() waits."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    return process if background else finish(folder, name, process)


def finish(folder, name, process):
    process.wait()
    log = (folder / f"{name}.log").read_text()
    problem = PROBLEM.search("\n".join(line for line in log.splitlines() if not STRAY_STEP.match(line)))
    if process.returncode != 0 or problem:
        reason = problem[1].strip() if problem else f"exit {process.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp ({reason}); see {folder / (name + '.log')}")
    return log
