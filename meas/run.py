"""ngspice runs side by side"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

FAILURE_PATTERNS = re.compile(
    r"^\s*error|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"no such vector|cannot open|not found",
    re.IGNORECASE | re.MULTILINE)

# ngspice's fall-backs for an operating point that plain Newton iteration
# does not reach: dynamic gmin stepping, then true (or spice3) gmin stepping,
# then source stepping. Each one that fails hands over to the next, and the
# operating point stands only if a later one completes before the next
# operating point starts. stderr and stdout may share a line, so the notes
# are searched anywhere in the text.
STEPPING = re.compile(r"(starting) (dynamic gmin|true gmin|spice3 gmin|source) stepping|"
                      r"(dynamic gmin|true gmin|spice3 gmin|source) stepping (completed|failed)",
                      re.IGNORECASE)
FIRST_FALLBACKS = ("dynamic gmin", "spice3 gmin")


def unconverged_operating_point(text):
    """The failed stepping note of an operating point that no later fall-back completed, or None."""
    failed = None
    for match in STEPPING.finditer(text):
        if match.group(1):
            # A first fall-back starts a new operating point
            if failed and match.group(2).lower() in FIRST_FALLBACKS:
                return failed
            continue
        if match.group(4).lower() == "failed":
            failed = match.group(0)
        else:
            failed = None
    return failed


class RunError(RuntimeError):
    pass


@dataclass
class Run:
    log: str
    cpu: float


def run_decks(work, decks, ends=None, messages=None, progress=print):
    """Run each deck in its own ngspice process and return its log and CPU seconds.

    decks maps a run name to its deck text. A run fails on a non-zero exit, a
    line that matches FAILURE_PATTERNS or messages, an operating point that no
    fall-back completed, or a missing line ends[name].
    """
    work = Path(work)
    ends = ends or {}
    jobs = {}
    for name, text in decks.items():
        deck = work / f"{name}.sp"
        deck.write_text(text)
        progress(f"running {deck.name}")
        handle = open(work / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
        jobs[process.pid] = (name, handle)

    # Collect each child's own CPU time as it ends
    ended = {}
    while jobs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in jobs:
            continue
        name, handle = jobs.pop(pid)
        handle.close()
        cpu = usage.ru_utime + usage.ru_stime
        progress(f"{name} ended after {cpu:.1f} s of CPU")
        ended[name] = (os.waitstatus_to_exitcode(status), cpu)

    # Check every log
    runs = {}
    for name in decks:
        code, cpu = ended[name]
        text = (work / f"{name}.log").read_text(errors="replace")
        failure = FAILURE_PATTERNS.search(text)
        message = messages.search(text) if messages else None
        if code != 0 or failure or message:
            reason = (message or failure).group(0).strip() if (message or failure) else f"exit code {code}"
            raise RunError(f"ngspice run {name} failed ({reason}), see {work / (name + '.log')}")
        stepping = unconverged_operating_point(text)
        if stepping:
            raise RunError(f"ngspice run {name} failed ({stepping} and no later fall-back completed), "
                           f"see {work / (name + '.log')}")
        if name in ends and ends[name] not in text:
            raise RunError(f"ngspice run {name} did not finish ({ends[name]!r} missing), see {work / (name + '.log')}")
        runs[name] = Run(text, cpu)
    return runs
