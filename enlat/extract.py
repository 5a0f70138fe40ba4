import argparse
import subprocess
import sys
from pathlib import Path

from .build import CELLS


class ExtractError(RuntimeError):
    """Extraction failed or wrote no netlist; the message names its log."""


def extract(name, config="signoff/enlat.toml", out="build", signoff="signoff", limit=900):
    logs = Path(out) / "extracted"
    logs.mkdir(parents=True, exist_ok=True)
    log = logs / f"{name}.log"
    netlist = logs / f"{name}.spice"
    if netlist.exists():
        netlist.unlink()
    try:
        with open(log, "w") as handle:
            result = subprocess.run([signoff, "extract", config, name], stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=limit)
    except FileNotFoundError:
        raise ExtractError(f"{signoff} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"extraction of {name} did not finish; see {log}") from None
    if result.returncode or not netlist.is_file():
        raise ExtractError(f"extraction of {name} failed; see {log}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.extract")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--config", default="signoff/enlat.toml")
    args = parser.parse_args(argv)
    try:
        for name in args.cells or list(CELLS):
            print(f"extracted {extract(name, args.config)}")
    except ExtractError as error:
        print(f"enlat.extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
