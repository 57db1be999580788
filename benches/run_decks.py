# ----------------------------------------------------------------------------
# run_decks.py   runs ngspice decks for a command bench, then measures
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
FAILED = ("simulation(s) aborted", "simulation interrupted", "fatal error")
PROBE = re.compile(r"\b((?:x\w+\.)+)(x\w+)\.(\w+)\b", re.IGNORECASE)


def expand(path, depth=0):
    """Deck text with every .include of $ROOT inlined, as signoff does for
    plain decks, and $ROOT written out elsewhere."""
    if depth > 8:
        raise measure.MeasureError(f"{path}: includes nested too deep")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no deck {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.append(expand(os.path.join(ROOT, match.group(1)), depth + 1))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def flat_probes(body, netlist_text):
    """A drawn block's extraction is flat, with x1/n named x1_n. Probes of
    its inner nets are written that way where the netlist holds the flat
    name, as signoff does for plain decks."""
    names = set(netlist_text.lower().split())

    def rewrite(match):
        flat = f"{match.group(2)}_{match.group(3)}"
        return match.group(1) + flat if flat.lower() in names else match.group(0)

    return PROBE.sub(rewrite, body)


def run_deck(deck, folder, header, netlist):
    name = os.path.splitext(os.path.basename(deck))[0]
    if not os.path.isfile(netlist):
        raise measure.MeasureError(f"no netlist {netlist}")
    with open(netlist) as handle:
        body = flat_probes(expand(os.path.join(ROOT, deck)), handle.read())
    body = re.sub(r"^\s*\.end\s*$", "", body, flags=re.MULTILINE)
    text = f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
    run = os.path.join(folder, f"{name}.sp")
    with open(run, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", run], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        failed = [line.strip() for line in handle
                  if any(text in line.lower() for text in FAILED)]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {result.returncode}"
        raise measure.MeasureError(f"{deck}: {reason}, see {log}")


def signoff_environment(program):
    """The run's folder, header, netlist and supply that signoff sets, or
    None, with the missing name printed."""
    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            print(f"{program}: {key} not set", file=sys.stderr)
            return None
        environment[key] = os.environ[key]
    return environment


def main(argv):
    if len(argv) < 3 or argv[1] not in measure.BENCHES:
        print("usage: run_decks.py BENCH DECK [DECK ...]", file=sys.stderr)
        return 2
    environment = signoff_environment("run_decks.py")
    if environment is None:
        return 2
    try:
        for deck in argv[2:]:
            run_deck(deck, environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                     environment["SIGNOFF_NETLIST"])
    except measure.MeasureError as error:
        print(f"run_decks.py: {error}", file=sys.stderr)
        return 1
    return measure.main(["measure.py", argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
