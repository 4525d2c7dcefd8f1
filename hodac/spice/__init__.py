import shutil
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def run_ngspice(folder, deck):
    """Run one deck in batch mode in its own folder, on one thread."""
    folder = Path(folder)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    completed = subprocess.run(
        [executable, "-b", deck], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    (folder / "ngspice.log").write_text(completed.stdout + completed.stderr)
    failed = completed.returncode != 0 or any(
        marker in line
        for line in completed.stdout.splitlines() + completed.stderr.splitlines()
        for marker in ("Error:", "aborted", "Timestep too small")
    )
    if failed:
        tail = "\n".join((completed.stdout + completed.stderr).strip().splitlines()[-8:])
        raise SpiceError(f"ngspice failed on {folder / deck} (exit {completed.returncode}):\n{tail}")
    return completed
