"""Magic in batch mode: paint a cell from Tcl, write its .mag, GDS and LEF."""

import os
import shutil
import subprocess
from pathlib import Path

DONE = "ENLAT MAGIC DONE"


class MagicError(RuntimeError):
    """Magic stopped or left out a file; the message names its log."""


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the ihp-sg13g2 Magic setup can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic setup for ihp-sg13g2 at {path}")
    return path


def run(name, script, folder, magic="magic", limit=600):
    """Run one cell's script in its own folder and return the paths it wrote."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    body = script + "\n".join([
        f"save {name}",
        f"gds write {name}.gds",
        "lef write -toplayer",
        f'puts stdout "{DONE}"',
        "quit -noprompt",
    ]) + "\n"
    (folder / f"{name}.tcl").write_text(body)
    log = folder / f"{name}.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), f"{name}.tcl"]
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=limit)
    except FileNotFoundError:
        raise MagicError(f"{magic} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {name}; see {log}") from None
    text = log.read_text(errors="replace")
    outputs = {kind: folder / f"{name}.{kind}" for kind in ("mag", "gds", "lef")}
    missing = [kind for kind, path in outputs.items() if not path.is_file()]
    failed = [line for line in text.splitlines()
              if line.startswith("Error") or "invalid command name" in line
              or line.startswith("Unknown") or "is not a valid" in line]
    if result.returncode or DONE not in text or missing or failed:
        reason = failed[0] if failed else (f"no {', '.join(missing)} written" if missing
                                           else f"exit code {result.returncode}")
        raise MagicError(f"Magic failed on {name} ({reason}); see {log}")
    return outputs
