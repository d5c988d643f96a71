#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# resettest.py                      reset and sequence test of vitreg_cal
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/vitreg_cal.sv", "benches/vitreg_cal_reset_tb.sv"]
TOP = "vitreg_cal_reset_tb"
TB_PERIOD = re.compile(r"localparam\s+int\s+TRACK_PERIOD\s*=\s*(\d+)\s*;")

RESET_CODE = 32
SYNC_EDGES = 2
SETTLE_EDGES = 10
LISTEN_EDGES = 256
OUTPUTS = ("trim", "code", "cal", "cmpen", "done")
INPUTS = ("rst_n", "cmp", "track", "follow", "done_in", "code_in")
REPORTED_MISMATCHES = 5

BIT = "[01xzXZ]"
EDGE = re.compile(
    rf"^edge (\d+) rst_n=({BIT}) cmp=({BIT}) track=({BIT}) follow=({BIT}) done_in=({BIT}) "
    rf"code_in=({BIT}{{6}}) trim=({BIT}{{6}}) code=({BIT}{{6}}) cal=({BIT}) cmpen=({BIT}) "
    rf"done=({BIT})$")
SCENARIO = re.compile(r"^scenario (\w+) expect=(\d+)$")
INITIAL = re.compile(
    rf"^initial trim=({BIT}{{6}}) code=({BIT}{{6}}) cal=({BIT}) cmpen=({BIT}) done=({BIT})$")


class ResetTestError(Exception):
    pass


def unknown_bits(text):
    return sum(1 for bit in text if bit in "xXzZ")


def value(text):
    """Integer value of a bit string, None if any bit is unknown."""
    if unknown_bits(text):
        return None
    return int(text, 2)


# ------------------------------------------------------------------------------
# Expected sequence
# ------------------------------------------------------------------------------

class Reference:
    """The logic's sequence as the architecture states it, one rising edge at
    a time, from the inputs the logic saw at that edge."""

    def __init__(self, period):
        self.period = period
        self.reset()

    def reset(self):
        self.edge = 0
        self.track = [0, 0]
        self.follow = [0, 0]
        self.done_in = [0, 0]
        self.code_in = [RESET_CODE, RESET_CODE]
        self.phase = "settle"
        self.search_edges = 0
        self.period_count = 0
        self.testing = False
        self.test_edges = 0
        self.test_up = False
        self.trim = RESET_CODE
        self.code = RESET_CODE
        self.cal = 1
        self.cmpen = 1
        self.done = 0

    def outputs(self):
        return {"trim": self.trim, "code": self.code, "cal": self.cal,
                "cmpen": self.cmpen, "done": self.done}

    def step(self, seen):
        if not seen["rst_n"]:
            self.reset()
            return self.outputs()
        self.edge += 1
        if self.edge <= SYNC_EDGES:
            return self.outputs()

        track, follow, done_in = self.track[1], self.follow[1], self.done_in[1]
        stable = self.code_in[0] == self.code_in[1]
        ready = bool(done_in) and stable
        leader_code = self.code_in[1]
        was_done = self.done
        self.track = [seen["track"], self.track[0]]
        self.follow = [seen["follow"], self.follow[0]]
        self.done_in = [seen["done_in"], self.done_in[0]]
        self.code_in = [seen["code_in"], self.code_in[0]]

        if self.phase == "settle":
            self.cmpen = 1 - follow
            if follow and stable:
                self.trim = leader_code
            if self.edge == SYNC_EDGES + SETTLE_EDGES:
                self.phase = "listen" if follow else "search"
        elif self.phase == "listen":
            if ready:
                self.trim = self.code = leader_code
                self.cal = 0
                self.phase = "hold"
            elif self.edge == SYNC_EDGES + LISTEN_EDGES:
                self.trim = RESET_CODE
                self.cmpen = 1
                self.phase = "search"
            elif stable:
                self.trim = leader_code
        elif self.phase == "search":
            self.search_steps(seen["cmp"])
        else:
            self.hold_step(seen["cmp"], track, follow, ready, leader_code, was_done)
        return self.outputs()

    def search_steps(self, cmp):
        self.search_edges += 1
        if self.search_edges % 2:
            return
        bit = 6 - self.search_edges // 2
        if cmp:
            self.trim &= ~(1 << bit)
        if bit == 0:
            self.code = self.trim
            self.cal = 0
            self.cmpen = 0
            self.phase = "hold"
        else:
            self.trim |= 1 << (bit - 1)

    def hold_step(self, cmp, track, follow, ready, leader_code, was_done):
        self.done = 1
        slot = False
        if was_done and (track or self.testing):
            slot = self.period_count == self.period - 1
            self.period_count = 0 if slot else self.period_count + 1

        if self.testing:
            self.test_edges += 1
            if self.test_edges == 2:
                self.testing = False
                self.cmpen = 0
                if self.test_up and not cmp:
                    self.code += 1
                elif not self.test_up and cmp:
                    self.code -= 1
                self.trim = self.code
                self.test_up = not self.test_up
        elif track:
            if was_done and slot:
                if (self.test_up and self.code < 63) or (not self.test_up and self.code > 0):
                    self.testing = True
                    self.test_edges = 0
                    self.cmpen = 1
                    self.trim = self.code + (1 if self.test_up else -1)
                else:
                    self.test_up = not self.test_up
        elif follow and ready:
            self.trim = self.code = leader_code


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

def parse_edge(match):
    fields = match.groups()
    inputs = dict(zip(INPUTS, fields[1:7]))
    outputs = dict(zip(OUTPUTS, fields[7:12]))
    return int(fields[0]), inputs, outputs


def check_log(lines, period):
    """Unknown output bits and sequence errors over one log.

    Returns (unknown_outputs, sequence_errors, notes), where notes lists the
    scenarios' final codes and the first mismatches. A log that does not
    start from unknown outputs, has an unread line, no scenario, a scenario with no edge
    after reset or no end marker raises ResetTestError.
    """
    started = ended = False
    initial = None
    unknown = 0
    errors = 0
    notes = []
    mismatches = []
    scenarios = []
    reference = None
    current = None

    def close(scenario):
        if scenario is None:
            return 0
        name, expect, released, final = scenario
        if not released:
            raise ResetTestError(f"scenario {name} has no edge after reset")
        notes.append(f"scenario {name}: final code {final}, expected {expect}")
        return 0 if final == expect else 1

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
        elif line.startswith("scenario"):
            match = SCENARIO.match(line)
            if not match:
                raise ResetTestError(f"unread line: {line}")
            errors += close(current)
            current = [match.group(1), int(match.group(2)), False, None]
            scenarios.append(current[0])
            reference = Reference(period)
        elif line.startswith("edge"):
            match = EDGE.match(line)
            if not match or current is None:
                raise ResetTestError(f"unread line: {line}")
            number, inputs, outputs = parse_edge(match)
            unknown += sum(unknown_bits(text) for text in outputs.values())
            seen = {name: value(text) for name, text in inputs.items()}
            for name in [name for name, level in seen.items() if level is None]:
                errors += 1
                seen[name] = 0
                if len(mismatches) < REPORTED_MISMATCHES:
                    mismatches.append(f"scenario {current[0]} edge {number}: {name} unknown")
            expected = reference.step(seen)
            for name in OUTPUTS:
                read = value(outputs[name])
                if read != expected[name]:
                    errors += 1
                    if len(mismatches) < REPORTED_MISMATCHES:
                        width = len(outputs[name])
                        mismatches.append(f"scenario {current[0]} edge {number}: {name} "
                                          f"{outputs[name]}, expected {expected[name]:0{width}b}")
            if seen["rst_n"]:
                current[2] = True
            current[3] = value(outputs["code"])
    if not started or not ended:
        raise ResetTestError("the testbench did not run to its end")
    if initial is None:
        raise ResetTestError("no initial state in the log")
    errors += close(current)

    # A zero means something only if the outputs were unknown before reset.
    if unknown_bits("".join(initial)) != 15:
        raise ResetTestError(f"outputs were not unknown before reset: {initial}")
    if not scenarios:
        raise ResetTestError("no scenario ran")
    return unknown, errors, notes + mismatches


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def testbench_period():
    with open(os.path.join(ROOT, SOURCES[1])) as handle:
        match = TB_PERIOD.search(handle.read())
    if not match:
        raise ResetTestError("the testbench sets no TRACK_PERIOD")
    return int(match.group(1))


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
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "resettest"))
    try:
        period = testbench_period()
        lines = run(work)
        unknown, errors, notes = check_log(lines, period)
    except ResetTestError as error:
        print(f"resettest: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"resettest: {note}")
    print(f"unknown_outputs = {unknown}")
    print(f"sequence_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
