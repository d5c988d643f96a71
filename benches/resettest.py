#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# resettest.py                      unknown outputs of vitreg_cal after reset
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/vitreg_cal.sv", "benches/vitreg_cal_reset_tb.sv"]
TOP = "vitreg_cal_reset_tb"

CHECKPOINT = re.compile(
    r"^checkpoint (\w+) (\d+) code=([01xzXZ]{6}) cal=([01xzXZ]) done=([01xzXZ])$")
INITIAL = re.compile(r"^initial code=([01xzXZ]{6}) cal=([01xzXZ]) done=([01xzXZ])$")


class ResetTestError(Exception):
    pass


def unknown_bits(text):
    return sum(1 for bit in text if bit in "xXzZ")


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def count_unknown(lines):
    """Unknown or floating output bits summed over the checkpoints of one log.

    Returns (unknown_outputs, checkpoints). A log that does not start from
    unknown registers, has no checkpoint, an unread checkpoint line or no end
    marker raises ResetTestError.
    """
    started = ended = False
    initial = None
    unknown = 0
    checkpoints = 0
    for raw in lines:
        line = raw.strip()
        if line == "resettest start":
            started = True
        elif line == "resettest end":
            ended = True
        elif line.startswith("initial"):
            match = INITIAL.match(line)
            if not match:
                raise ResetTestError(f"unread line: {line}")
            initial = match.groups()
        elif line.startswith("checkpoint"):
            match = CHECKPOINT.match(line)
            if not match:
                raise ResetTestError(f"unread line: {line}")
            unknown += sum(unknown_bits(field) for field in match.groups()[2:])
            checkpoints += 1
    if not started or not ended:
        raise ResetTestError("the testbench did not run to its end")
    if initial is None:
        raise ResetTestError("no initial state in the log")

    # A zero means something only if the outputs were unknown before reset.
    if unknown_bits("".join(initial)) != 8:
        raise ResetTestError(f"outputs were not unknown before reset: {initial}")
    if checkpoints == 0:
        raise ResetTestError("no checkpoint reached")
    return unknown, checkpoints


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def run(work):
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "vitreg_cal_reset_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", image]
    compile_command += [os.path.join(ROOT, source) for source in SOURCES]
    steps = [("iverilog", compile_command), ("vvp", ["vvp", "-n", image])]

    output = ""
    for name, command in steps:
        try:
            result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        except OSError as error:
            raise ResetTestError(f"{name} did not run: {error}")
        output = result.stdout
        with open(os.path.join(work, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.stderr.write(result.stdout + result.stderr)
            raise ResetTestError(f"{name} exited with {result.returncode}")
    return output.splitlines()


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "resettest")
    try:
        lines = run(work)
        unknown, checkpoints = count_unknown(lines)
    except ResetTestError as error:
        print(f"resettest: {error}", file=sys.stderr)
        return 1
    for line in lines:
        if line.startswith("final code"):
            print(f"resettest: {line}")
    print(f"resettest: {checkpoints} checkpoints after reset")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
