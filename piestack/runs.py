# ============================================================================
# runs.py    Tool runs and figures for the command benches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunError(Exception):
    pass


def work_folder(name):
    """The run folder that signoff gives, or a build folder of the bench's own."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run(command, cwd, log, limit_s, env=None):
    """Runs one tool with its output in log, and returns that output."""
    merged = dict(os.environ, **(env or {}))
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    env=merged, timeout=limit_s, start_new_session=True)
    except subprocess.TimeoutExpired:
        raise RunError(f"{command[0]} did not finish within {limit_s} s (log {log})") from None
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not installed") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise RunError(f"{command[0]} exited with {result.returncode} (log {log})\n{tail}")
    return text


def count_figure(text, name, source):
    """The one whole number printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{source}: '{name} = N' printed {len(found)} times")
    return int(found[0])


def report_failure(error):
    print(f"error: {error}", file=sys.stderr)
    return 1
