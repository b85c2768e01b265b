"""Characterisation, build and runs of the logic bench binary, shared by the logic and model benches."""

import fcntl
import hashlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import build  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def source_digest():
    """Digest of everything compiled into the binary, so a binary is reused only for the same sources."""
    digest = hashlib.sha256()
    files = build.rtl_sources() + build.model_sources()
    files += sorted(HERE.glob("*.cpp")) + sorted(HERE.glob("*.h")) + sorted((ROOT / "model").glob("*.h"))
    files.append(HERE / "build.py")
    for path in files:
        digest.update(str(path.relative_to(ROOT)).encode())
        digest.update(path.read_bytes())
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    digest.update(version.encode())
    return digest.hexdigest()[:16]


def binary(folder):
    """The bench binary for the current sources, built once into folder and shared by every corner.

    It holds no corner data. A lock keeps corners that start together from building it twice, and the
    source digest in the path keeps a binary of other sources from being taken."""
    folder = Path(folder) / source_digest()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        path = folder / build.BINARY
        if not path.exists():
            try:
                build.build(folder)
            except (build.BuildError, subprocess.TimeoutExpired) as error:
                raise BenchError(str(error)) from error
        return path


def characterise(folder, corner=None, workers=None):
    """Run benches/characterise.py and return the parameter file that it wrote into folder.

    With a corner the script sets up that corner itself, otherwise it reads the sign-off environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "characterise.py")]
    environment = dict(os.environ)
    if workers:
        command += ["--workers", str(workers)]
    if corner:
        command += ["--corner", corner, "--folder", str(folder)]
        environment = {key: value for key, value in environment.items() if not key.startswith("SIGNOFF_")}
    log = folder / "characterise.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT, env=environment,
                                    timeout=1200)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"characterisation ran past {error.timeout} s, see {log}") from error
    parameters = folder / "model_parameters.txt"
    if result.returncode != 0 or not parameters.exists():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"characterisation failed (exit {result.returncode}), see {log}:\n{tail}")
    return parameters


def run(binary_path, arguments, log, timeout=1800, echo=True):
    """Run the bench binary, echo its output unless told not to, and return its figures. A crash or a
    missing figure raises."""
    started = time.monotonic()
    try:
        result = subprocess.run([str(binary_path)] + [str(argument) for argument in arguments], capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{binary_path.name} ran past {timeout} s") from error
    Path(log).write_text(result.stdout + result.stderr)
    if echo:
        sys.stdout.write(result.stdout)
        sys.stdout.flush()
    if result.returncode != 0:
        raise BenchError(f"{binary_path.name} exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"garbled figure: {line.strip()}") from error
    figures["run_seconds"] = time.monotonic() - started
    return figures


def require(figures, names):
    """Raise when a figure that a row reads was not printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
