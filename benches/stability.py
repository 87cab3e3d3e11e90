#!/usr/bin/env python3
"""Stability bench: each DDCC loop of the biquad opened at its xs input in turn."""

import re

import harness
import measure

LOOPS = (1, 2, 3, 4)
SWEEP = "dec 40 1 100meg"
TOP = "biquad"
BREAK_NODE = "loop_break"
ADDED = ("lloop", "cloop", "vloop", "eloop_x", "eloop_xs", BREAK_NODE, "loop_inject", "loop_x", "loop_xs")


def joined_lines(text):
    """Lines with every '+' continuation joined to the line that it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_loop(text, index):
    """The netlist with ddcc instance xddcc<index> opened at xs, its fifth node.

    An inductor from x to the cut closes the loop at DC, and the AC source
    drives the cut through a capacitor. With 1 GH and 1 F the extracted DDCC's
    loop gain rose again above 1 MHz at tt, an ill-conditioned ac solution, so
    the break is 1 MH and 1 mF and the sweep ends at 100 MHz. Buffered copies of x and of the cut
    (loop_x, loop_xs) sit inside the top cell, so that they can be probed there
    whether or not x is one of its ports.
    """
    lines = joined_lines(text)
    stack, found, starts, ends = [], [], {}, {}
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            stack.append(words[1].lower())
            starts.setdefault(stack[-1], number)
        elif first == ".ends" and stack:
            ends.setdefault(stack.pop(), number)
        elif first == f"xddcc{index}":
            found.append((number, stack[-1] if stack else ""))
    if len(found) != 1:
        raise harness.BenchError(f"the netlist has {len(found)} instances xddcc{index}, not one")
    number, parent = found[0]
    if parent != TOP:
        raise harness.BenchError(f"xddcc{index} is not inside .subckt {TOP}")
    if TOP not in ends:
        raise harness.BenchError(f".subckt {TOP} has no .ends")

    body = "\n".join(lines[starts[TOP]:ends[TOP]]).lower()
    if clash := [name for name in ADDED if re.search(rf"(?<![\w.]){name}(?![\w.])", body)]:
        raise harness.BenchError(f".subckt {TOP} already uses the name {clash[0]}")

    words = lines[number].split()
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 6:
        raise harness.BenchError(f"xddcc{index} has fewer than five nodes: {lines[number]}")
    x = nodes[3]
    words[5] = BREAK_NODE
    lines[number] = " ".join(words)

    added = [f"* loop of xddcc{index} opened at xs",
             f"lloop {x} {BREAK_NODE} 1meg",
             f"cloop {BREAK_NODE} loop_inject 1m",
             "vloop loop_inject 0 dc 0 ac 1",
             f"eloop_x loop_x 0 {x} 0 1",
             f"eloop_xs loop_xs 0 {BREAK_NODE} 0 1"]
    lines[ends[TOP]:ends[TOP]] = added
    return "\n".join(lines) + "\n"


def loop_gain(corner, index, text, code=harness.READ_CODE):
    """Frequencies and T = -v(x)/v(xs) of one opened loop at one trim code."""
    copy = corner.folder / f"biquad_loop{index}.spice"
    copy.write_text(break_loop(text, index))
    data = corner.folder / f"loop{index}_code{code}.txt"
    data.unlink(missing_ok=True)
    body = ["vsignal sig mid 0", ".control", "set num_threads=1", f"ac {SWEEP}",
            f"let gain = -v(xdut.loop_x)/v(xdut.loop_xs)", f"wrdata {data.name} gain", ".endc"]
    deck = harness.deck(f"biquad loop {index} opened at xs, code {code}", corner, "bp", code, body, design=copy)
    harness.run_ngspice(corner, f"loop{index}_code{code}", deck)
    table = harness.read_table(data, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def bench(corner):
    if not harness.DESIGN.is_file():
        raise harness.BenchError(f"no {harness.DESIGN}")
    text = harness.DESIGN.read_text()
    trimmed, _, _ = harness.trimmed_code(corner)

    # the line length sets the load of DDCC1 and DDCC2, so both ends of the trim range count
    margins = {}
    for code in dict.fromkeys((trimmed, 0, 31)):
        for index in LOOPS:
            frequency, gain = loop_gain(corner, index, text, code)
            margins[index, code] = measure.phase_margin(frequency, gain)

    figures = {f"pm{index}": min(value for (loop, _), value in margins.items() if loop == index) for index in LOOPS}
    for label, code in (("trimmed", trimmed), ("code0", 0), ("code31", 31)):
        figures[f"pm_{label}"] = min(value for (_, at), value in margins.items() if at == code)
    figures |= {"code": trimmed, "pm_min_deg": min(margins.values())}
    return figures


if __name__ == "__main__":
    harness.main(bench)
