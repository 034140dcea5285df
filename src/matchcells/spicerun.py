# ============================================================================
# spicerun.py             batch ngspice runs and their printed figures
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICEINIT = ROOT / "benches" / ".spiceinit"
TIMEOUT_S = 300

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    output: str
    cpu_s: float
    files: dict = field(default_factory=dict)


def run(deck, files=None, outputs=(), error=SpiceError, timeout=TIMEOUT_S, deck_name="deck.sp",
        prefix="ngspice-", strict=False, spiceinit=SPICEINIT, ngspice="ngspice"):
    """Run one deck in a fresh folder beside .spiceinit, with files written next to it.

    Returns the log, the CPU seconds of the ngspice process and the text of each file
    named in outputs. A failed run, a timeout or a missing output raises error; with
    strict, so does any error line in the log.
    """
    spiceinit = Path(spiceinit)
    if not spiceinit.is_file():
        raise error(f"no ngspice set-up file {spiceinit}")
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        for name, text in (files or {}).items():
            (folder / name).write_text(text)
        (folder / deck_name).write_text(deck)
        output, cpu_s = _ngspice(ngspice, folder, deck_name, error, timeout)
        if strict:
            for line in output.splitlines():
                if ERROR.search(line):
                    raise error(f"ngspice failed on {deck_name}: {line.strip()}")
        texts = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise error(f"ngspice wrote no {name} from {deck_name}")
            texts[name] = path.read_text()
    return Result(output, cpu_s, texts)


def _ngspice(ngspice, folder, deck_name, error, timeout):
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    expired = threading.Event()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen([ngspice, "-b", deck_name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except (FileNotFoundError, PermissionError):
            raise error(f"ngspice was not found ({ngspice})") from None

        # wait4 gives the CPU time of this child alone, which a pool of workers needs
        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    if expired.is_set():
        raise error(f"ngspice ran past {timeout} s on {deck_name}")
    if process.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        first = next((line for line in lines if ERROR.search(line)), " | ".join(lines[-3:]))
        raise error(f"ngspice failed on {deck_name} (exited with {process.returncode}): {first}")
    return output, usage.ru_utime + usage.ru_stime


def figures(output, names, error=SpiceError, pattern=ERROR):
    """{name: value} of the figures printed as name = value; an error line, a bad or missing figure raises."""
    found = {}
    for line in output.splitlines():
        if pattern.search(line):
            raise error(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise error(f"figure {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"unparsed figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise error(f"figure {name} is not finite: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"figures missing from the ngspice output: {missing}")
    return found
