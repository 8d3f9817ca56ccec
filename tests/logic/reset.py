import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

RESULT = re.compile(r"unknown_outputs = (\d+)")
OUTPUTS = 5


class ResetError(Exception):
    pass


def unknown_outputs(text):
    """The count from the testbench's one result line; any other line naming the figure is an error."""
    lines = [line.strip() for line in text.splitlines() if "unknown_outputs" in line]
    if len(lines) != 1:
        raise ResetError(f"{len(lines)} unknown_outputs lines, not one")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise ResetError(f"unreadable result line {lines[0]!r}")
    count = int(match.group(1))
    if count > OUTPUTS:
        raise ResetError(f"{count} unknown outputs of {OUTPUTS}")
    return count


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        raise ResetError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetError(f"{tool} is not on PATH")
        image = work / "reset_tb.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(ROOT / "rtl" / "tuner.sv"),
             str(HERE / "reset_tb.sv")], work / "compile.log")
        output = run(["vvp", "-n", str(image)], work / "reset.log")
        count = unknown_outputs(output)
    except ResetError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("unknown output:"):
            print(line)
    print(f"unknown_outputs = {count}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
