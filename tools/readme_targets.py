#!/usr/bin/env python3
"""Drawn cells that a README make target simulates without drawing them"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

MAKE_COMMAND = re.compile(r"`make ([A-Za-z0-9_][A-Za-z0-9_.-]*)`")
# signoff in command position: at the start, after a separator, a quote, a paren, do or then
SIGNOFF_CALL = re.compile(r"(?:^|[;&|('\"]|\bdo|\bthen)\s*signoff (?:sim|run) ([^\s;'\"]+)")
LOOP = re.compile(r"\bfor (\w+) in ([^;]*);")
BUILT = re.compile(r"\boutput=(\S+)")


class CheckError(Exception):
    pass


def readme_targets(text):
    """Make targets named as `make TARGET` in the README, in order and once each."""
    targets = list(dict.fromkeys(MAKE_COMMAND.findall(text)))
    if not targets:
        raise CheckError("the README names no `make TARGET` command")
    return targets


def simulated_configs(dry_run):
    """Configurations that the commands of a dry run hand to signoff.

    A configuration given as a shell variable is taken from the list of the for loop that sets it.
    """
    configs = []
    for command in dry_run.replace("\\\n", " ").splitlines():
        loops = {name: words.split() for name, words in LOOP.findall(command)}
        for word in SIGNOFF_CALL.findall(command):
            if word.startswith("$"):
                name = word.lstrip("$").strip("{}")
                if name not in loops:
                    raise CheckError(f"signoff is given ${name}, which no for loop in its command sets: {command.strip()}")
                configs.extend(loops[name])
            else:
                configs.append(word)
    return list(dict.fromkeys(configs))


def config_layouts(root, config):
    """Layouts under the project that a configuration and the files it includes name."""
    path = Path(root, config)
    if not path.is_file():
        raise CheckError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{config}: {error}") from error
    includes = data.get("include", [])
    layouts = []
    for include in [includes] if isinstance(includes, str) else includes:
        layouts.extend(config_layouts(root, include))
    for cell in data.get("cell", []):
        layout = cell.get("layout")
        # the kit's own layouts are installed, not built
        if layout and not layout.startswith(("$", "/")):
            layouts.append(layout)
    return list(dict.fromkeys(layouts))


def built_outputs(dry_run):
    """Files that the commands of a dry run write through the layout rule's output= argument."""
    return {word.strip("'\"") for word in BUILT.findall(dry_run)}


def dry_run(root, target):
    """Commands that `make -n -B TARGET` would run, or CheckError if make refuses."""
    # a make that runs these tests must not hand its own flags to the dry run
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "-B", target], cwd=root, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"make -n -B {target} failed: {result.stderr.strip()[-300:]}")
    return result.stdout


def unbuilt_layouts(root, target):
    """Layouts that TARGET simulates and does not build."""
    commands = dry_run(root, target)
    built = built_outputs(commands)
    missing = []
    for config in simulated_configs(commands):
        missing.extend((config, layout) for layout in config_layouts(root, config) if layout not in built)
    return missing


def check(root):
    """Print each README target with what it simulates unbuilt, and return the number of faults."""
    readme = Path(root, "README.md")
    if not readme.is_file():
        raise CheckError(f"no README.md in {root}")
    faults = 0
    for target in readme_targets(readme.read_text()):
        missing = unbuilt_layouts(root, target)
        for config, layout in missing:
            print(f"make {target}: {config} simulates {layout}, which the target does not build")
        print(f"make {target}: {'FAIL' if missing else 'ok'}")
        faults += len(missing)
    return faults


def main(argv):
    root = argv[1] if len(argv) > 1 else "."
    try:
        faults = check(root)
    except CheckError as error:
        print(f"readme_targets: {error}", file=sys.stderr)
        return 2
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
