"""Runs of the tools that the model bench, the logic bench and the model records call, failing the same way.

Each caller passes its own error class, so that its failures stay its own.
"""

import shutil
import subprocess
from pathlib import Path


def tool(name, error):
    """Path of a tool on PATH; a missing tool fails."""
    path = shutil.which(name)
    if not path:
        raise error(f"{name} is not on PATH")
    return path


def model_sources(file_list, root, error):
    """The model's sources in the order of its file list, whose paths are under root; a missing list or source fails."""
    file_list = Path(file_list)
    if not file_list.is_file():
        raise error(f"no model file list {file_list}")
    sources = [root / line.strip() for line in file_list.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in sources if not path.is_file()]
    if not sources or missing:
        raise error(f"{file_list} lists no model or names missing files: {missing}")
    return sources


def call(command, folder, what, minutes, error):
    """Standard output of a command run in folder, its log kept there; a time-out or a non-zero exit fails."""
    folder = Path(folder)
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              errors="replace", timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise error(f"{what} did not finish in {minutes} minutes") from None
    except OSError as problem:
        raise error(f"{what} did not run: {problem}") from None
    (folder / f"{what.replace(' ', '_')}.log").write_text(done.stdout + "\n* standard error\n" + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-8:])
        raise error(f"{what} exited with {done.returncode}:\n{tail}")
    return done.stdout
