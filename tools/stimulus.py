#!/usr/bin/env python3
"""Processor-side stimulus for the macro benches: PWL sources through kit buffers, and the expected reads."""

import argparse
import csv
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = BITS = 16
PERIOD = 10e-9
FIRST_EDGE = 5e-9
INPUT_DELAY = 0.5e-9  # processor outputs move this long after its clock edge
EDGE = 50e-12
RESET_RELEASE = 12e-9
BIAS_CYCLES = 16
WAKE_CYCLES = 8
VDD_RETURN = 1e-6  # VDD is back and settled this long before the wake edge
INPUTS = ["rst_n", "req", "we", "ret_req"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]


def checkerboard(word, inverse=False):
    """Cell (row, column) holds (row + column) mod 2, or its complement."""
    value = sum(((word + bit) % 2) << bit for bit in range(BITS))
    return value ^ 0xFFFF if inverse else value


@dataclass
class Program:
    """Levels of every input after each clock edge, the clock edges, and what each read must return."""

    edges: list = field(default_factory=list)
    levels: dict = field(default_factory=lambda: {name: [] for name in INPUTS})
    reads: list = field(default_factory=list)
    memory: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)
    state: dict = field(default_factory=lambda: {name: 0 for name in INPUTS})

    def edge(self, time=None):
        self.edges.append(self.edges[-1] + PERIOD if time is None else time)
        for name in INPUTS:
            self.levels[name].append(self.state[name])
        return len(self.edges) - 1

    def set(self, **values):
        """Levels presented from the last edge on, sampled at the next one."""
        self.state.update(values)
        self.levels_now()

    def levels_now(self):
        for name in INPUTS:
            self.levels[name][-1] = self.state[name]

    def access(self, word, data=None):
        """One request in the cycle after the last edge; data None makes it a read."""
        bits = {f"a{bit}": (word >> bit) & 1 for bit in range(4)}
        if data is not None:
            bits |= {f"d{bit}": (data >> bit) & 1 for bit in range(BITS)}
        self.set(req=1, we=int(data is not None), **bits)
        sampled = len(self.edges)
        if data is None:
            self.reads.append((sampled, word, self.memory.get(word)))
        else:
            self.memory[word] = data
        self.edge()
        self.set(req=0, we=0)
        return sampled

    def idle(self, cycles):
        for _ in range(cycles):
            self.edge()

    def enter_retention(self, with_last_write=None):
        """ret_req with an access in flight; clock edges until the footer has opened."""
        if with_last_write:
            word, data = with_last_write
            self.memory[word] = data
            bits = {f"a{bit}": (word >> bit) & 1 for bit in range(4)} | {f"d{bit}": (data >> bit) & 1 for bit in range(BITS)}
            self.set(req=1, we=1, ret_req=1, **bits)
        else:
            self.set(ret_req=1)
        sampled = self.edge()
        self.set(req=0, we=0)
        # ready falls at the sampling edge, reg_en one edge later, the footer opens BIAS_CYCLES after that
        self.idle(BIAS_CYCLES + 2)
        self.marks.setdefault("footer_open_edges", []).append(sampled + 1 + BIAS_CYCLES)
        self.marks.setdefault("clock_stops", []).append(self.edges[-1] + PERIOD)
        return sampled

    def pause(self, duration, mark, tail=0):
        """Clock stopped for duration seconds, the span kept under marks[mark], then tail seconds more and
        running again."""
        stop = self.edges[-1] + PERIOD
        self.marks.setdefault(mark, []).append((stop, stop + duration))
        self.edge(stop + duration + tail + FIRST_EDGE)

    def hold_and_wake(self, hold):
        """Clock stopped for hold seconds and the VDD return, then running again with ret_req low."""
        self.set(ret_req=0)
        self.pause(hold, "holds", tail=VDD_RETURN)
        self.idle(WAKE_CYCLES + 1)


def reset_program():
    """A program that starts at the first edge and takes the sequencer through reset."""
    program = Program()
    program.edge(FIRST_EDGE)
    program.set(rst_n=0)
    program.edge()
    program.set(rst_n=1)
    program.edge()
    return program


def access_program():
    """Alternating writes and reads over every word, the back-to-back case, then every word read again."""
    program = reset_program()

    first = program.edges[-1] + PERIOD
    for word in range(WORDS):
        program.access(word, word_pattern(word))
        program.access(word)
    program.marks["alternating"] = (first, program.edges[-1] + PERIOD)

    program.access(3, 0xC3A5)
    program.access(5)
    program.access(3)
    for word in range(WORDS):
        program.access(word)
    program.idle(1)
    return program


def word_pattern(word):
    """Distinct words, each the complement of the one before it in pairs, so every Q bit flips."""
    pair = word // 2
    value = (pair << 12) | (pair << 8) | (pair << 4) | pair
    return value ^ 0xFFFF if word % 2 else value


def retention_program(hold):
    """Checkerboard, retention, read back; then the inverse the same way."""
    program = reset_program()
    for inverse in (False, True):
        for word in range(WORDS - 1):
            program.access(word, checkerboard(word, inverse))
        program.enter_retention(with_last_write=(WORDS - 1, checkerboard(WORDS - 1, inverse)))
        program.hold_and_wake(hold)
        for word in range(WORDS):
            program.access(word)
    program.idle(1)
    return program


def placed_program(hold, inverse, standby=0):
    """One pattern placed in the array by initial conditions, standby with the clock stopped for standby
    seconds, retention with a write in flight, and every word read back. The last word is placed inverted, so
    the write in flight at the request must flip it."""
    program = reset_program()
    if standby:
        program.pause(standby, "standby")
    words = {word: checkerboard(word, inverse) for word in range(WORDS)}
    program.marks["placed"] = words | {WORDS - 1: words[WORDS - 1] ^ 0xFFFF}
    program.memory.update(words)
    program.enter_retention(with_last_write=(WORDS - 1, words[WORDS - 1]))
    program.hold_and_wake(hold)
    for word in range(WORDS):
        program.access(word)
    program.idle(1)
    return program


def pwl(points):
    return " ".join(f"{time:.10g} {value}" for time, value in points)


def level_points(program, name, high="{vdd}"):
    """Each input moves INPUT_DELAY after an edge, with EDGE-long ramps."""
    points, last = [(0, program.levels[name][0])], program.levels[name][0]
    for time, level in zip(program.edges, program.levels[name]):
        if level != last:
            start = time + INPUT_DELAY
            points += [(start, last), (start + EDGE, level)]
            last = level
    return [(time, high if value else 0) for time, value in points]


def clock_points(program, high="{vdd}"):
    points = [(0, 0)]
    for time in program.edges:
        points += [(time - EDGE / 2, 0), (time + EDGE / 2, high), (time + PERIOD / 2 - EDGE / 2, high),
                   (time + PERIOD / 2 + EDGE / 2, 0)]
    return points


def sources(program, supply="vio"):
    """PWL sources for the clock and every processor output, each through a kit buffer on the bench supply."""
    lines = ["* processor clock and outputs, each through a kit buffer",
             f"vclk_src clk_src 0 pwl({pwl(clock_points(program))})",
             f"xclk_buffer clk clk_src {supply} 0 sg13g2_buf_8"]
    for name in INPUTS:
        lines.append(f"v{name}_src {name}_src 0 pwl({pwl(level_points(program, name))})")
        lines.append(f"x{name}_buffer {name} {name}_src {supply} 0 sg13g2_buf_1")
    return lines


def write_expected(program, path):
    with open(path, "w", newline="") as handle:
        handle.write("# written by tools/stimulus.py; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["edge_s", "next_edge_s", "word", "data"])
        for index, word, data in program.reads:
            following = program.edges[index + 1] if index + 1 < len(program.edges) else program.edges[index] + PERIOD
            writer.writerow([f"{program.edges[index]:.6g}", f"{following:.6g}", word, f"0x{data:04X}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "benches"))
    args = parser.parse_args()
    out = Path(args.out)
    program = access_program()
    alternating = program.marks["alternating"]
    text = ["* access stimulus, written by tools/stimulus.py; do not edit", *sources(program),
            f".param t_stop={program.edges[-1] + PERIOD:.6g}",
            f".param t_alt_start={alternating[0]:.6g} t_alt_stop={alternating[1]:.6g}", ""]
    (out / "access_stimulus.inc").write_text("\n".join(text))
    write_expected(program, out / "access_expected.csv")


if __name__ == "__main__":
    main()
