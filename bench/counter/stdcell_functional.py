#!/usr/bin/env python3
"""Functional copy of the kit's standard-cell Verilog models for Icarus."""

import argparse
import re
import sys
from pathlib import Path

DELAYED = re.compile(r"\bdelayed_(\w+)")
FLOP = re.compile(r"^\s*ihp_dff\w*\s*\(")
FLOP_OUTPUT = re.compile(r"^(\s*)buf\s*\((Q|Q_N)\s*,")
CLOCK_TO_Q = "#0.01"


# Icarus stops on the conditional `ifnone` paths of the cells' specify blocks.
# The copy leaves every specify block out and drives each delayed_PIN wire,
# which the timing checks would have driven, straight from PIN. Flip-flop
# outputs get 10 ps, so that a clock tree of zero-delay buffers can't let
# data race through a flip-flop clocked a few delta cycles later.
def functional(text):
    """The models without specify blocks, with delayed_PIN = PIN in every module that uses it,
    and 10 ps from each flip-flop to its Q and Q_N."""
    lines = text.splitlines()
    out = []
    in_module = False
    in_specify = False
    delayed = []
    flop_outputs = []
    flop = False
    modules = 0
    for number, line in enumerate(lines, 1):
        word = line.split("//")[0].strip()
        if word.startswith("module "):
            if in_module:
                raise ValueError(f"line {number}: module inside a module")
            in_module, delayed, flop_outputs, flop = True, [], [], False
            modules += 1
        elif word == "specify":
            if not in_module or in_specify:
                raise ValueError(f"line {number}: specify outside a module or inside another")
            in_specify = True
            continue
        elif word == "endspecify":
            if not in_specify:
                raise ValueError(f"line {number}: endspecify without specify")
            in_specify = False
            continue
        elif word.startswith("endmodule"):
            if not in_module or in_specify:
                raise ValueError(f"line {number}: endmodule outside a module or inside specify")
            for pin in delayed:
                out.append(f"\tassign delayed_{pin} = {pin};")
            if flop:
                for index in flop_outputs:
                    out[index] = FLOP_OUTPUT.sub(rf"\1buf {CLOCK_TO_Q} (\2,", out[index])
            in_module = False
        if in_specify:
            continue
        if in_module and word.startswith("wire "):
            delayed += [pin for pin in DELAYED.findall(word) if pin not in delayed]
        if in_module and FLOP.match(word):
            flop = True
        if in_module and FLOP_OUTPUT.match(line):
            flop_outputs.append(len(out))
        out.append(line)
    if in_module or in_specify:
        raise ValueError("the file ends inside a module or a specify block")
    if modules == 0:
        raise ValueError("no module found")
    return "\n".join(out) + "\n", modules


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    text, modules = functional(args.source.read_text())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"stdcell_functional: {modules} cells written to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"stdcell_functional: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
