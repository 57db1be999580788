# ----------------------------------------------------------------------------
# run_logic.py   builds and runs a sequencer testbench in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Each bench prints its figures once, at its end. required are those that
# must be there, positive those that show the bench checked something.
BENCHES = {
    "sequencer": {
        "target": "build/sequencer_tb.vvp",
        "required": ["failures", "checks", "table_checks", "invariant_checks", "readbacks"],
        "positive": ["checks", "table_checks", "invariant_checks", "readbacks"],
        "figure": "failures",
    },
    "reset": {
        "target": "build/reset_tb.vvp",
        "required": ["unknown_outputs", "unknown_before", "outputs", "checks"],
        "positive": ["checks", "outputs"],
        "figure": "unknown_outputs",
    },
}

FIGURE = re.compile(r"^(\w+)\.(\w+) = (-?\d+)$")


class LogicError(Exception):
    pass


def parse(bench, text):
    """Figures of one run, checked for completeness. Raises LogicError on a
    garbled, repeated or missing figure, or a bench that checked nothing."""
    settings = BENCHES[bench]
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(bench + "."):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) != bench:
            raise LogicError(f"unreadable line: {line}")
        name = match.group(2)
        if name in figures:
            raise LogicError(f"{bench}.{name} printed twice")
        figures[name] = int(match.group(3))

    missing = [name for name in settings["required"] if name not in figures]
    if missing:
        raise LogicError(f"bench did not finish, no {', '.join(missing)}")
    for name in settings["positive"]:
        if figures[name] <= 0:
            raise LogicError(f"{bench}.{name} is {figures[name]}, so nothing was checked")
    if figures[settings["figure"]] < 0:
        raise LogicError(f"{bench}.{settings['figure']} is negative")

    # The reset test means nothing unless every output started unknown.
    if bench == "reset" and figures["unknown_before"] != figures["outputs"]:
        raise LogicError(f"{figures['unknown_before']} of {figures['outputs']} outputs "
                         "were unknown before reset")
    return figures


def run(bench, folder):
    settings = BENCHES[bench]
    build = subprocess.run(["make", "--no-print-directory", settings["target"]], cwd=ROOT,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"make {settings['target']} failed:\n{build.stdout}{build.stderr}")

    # vvp runs in the output folder, so nothing it writes lands in the tree.
    # Each testbench bounds its own simulated time.
    result = subprocess.run(["vvp", "-n", os.path.join(ROOT, settings["target"])],
                            cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"{bench}_tb.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: run_logic.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", f"logic-{bench}")
    os.makedirs(folder, exist_ok=True)

    try:
        text = run(bench, folder)
        figures = parse(bench, text)
    except LogicError as error:
        print(f"run_logic.py {bench}: {error}", file=sys.stderr)
        return 1

    # messages to stderr, so that only figures reach stdout
    for line in text.splitlines():
        if not line.startswith(bench + ".") and "$finish" not in line:
            print(line, file=sys.stderr)
    # signoff names each figure after its bench itself
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
