"""Operating-point starts"""
import math
import pathlib
import sys
import threading

from bench import spice

PER_LINE = 8
OPERATING_POINT_FAILED = "operating point could not be simulated"


def failed_operating_point(folder, name):
    log_path = pathlib.Path(folder) / f"{name}.log"
    return log_path.exists() and OPERATING_POINT_FAILED in log_path.read_text()


def run_starts(texts, name, folder, timeout=3600):
    """Run the first of texts whose operating point solves, and give its index.

    Only a failed operating point moves on to the next text; any other failure, or the last text's, stops.
    """
    texts = list(texts)
    if not texts:
        raise spice.SimulationError(f"{name}: no deck to run")
    for index, text in enumerate(texts):
        try:
            spice.run_deck(text, name, folder, timeout=timeout)
            return index
        except spice.SimulationError:
            if not failed_operating_point(folder, name) or index + 1 == len(texts):
                raise


def solved_from(text, state, name, folder, driven=()):
    """Run a deck with state's node voltages as its nodeset, and give whether its operating point solved.

    Only a failed operating point gives False; any other failure raises.
    """
    try:
        spice.run_deck(with_nodeset(text, in_deck(state, text), driven), name, folder)
        return True
    except spice.SimulationError:
        if not failed_operating_point(folder, name):
            raise
        return False


def nodeset_lines(voltages, driven=(), digits=9):
    """.nodeset lines for node voltages, leaving out the nodes in driven (those that a source or .ic sets)."""
    entries = [f"v({node})={value:.{digits}g}" for node, value in sorted(voltages.items()) if node not in driven]
    return [".nodeset " + " ".join(entries[k:k + PER_LINE]) for k in range(0, len(entries), PER_LINE)]


def with_nodeset(text, voltages, driven=()):
    """A deck with its node voltages given as .nodeset lines ahead of its control section."""
    if ".control" not in text:
        raise spice.SimulationError("the deck has no control section to put the node voltages ahead of")
    lines = nodeset_lines(voltages, driven)
    if not lines:
        raise spice.SimulationError("no node voltages to set")
    head, tail_text = text.split(".control", 1)
    return head + "\n".join(lines) + "\n\n.control" + tail_text


def node_voltages(log):
    """Node voltages that print all wrote after an operating point, leaving out branch currents."""
    voltages = {name: value for name, value in spice.meas_values(log).items() if "#" not in name}
    if not voltages:
        raise spice.SimulationError("the operating point printed no node voltage")
    return voltages


def operating_point(text, name, folder):
    """Node voltages of a deck's operating point, from the same circuit with only op in its control section."""
    head = text.split(".control", 1)[0]
    log_text = spice.run_deck(head + ".control\nop\nprint all\n.endc\n.end\n", name, folder)
    return node_voltages(log_text)


def first_point(text, name, step):
    """The deck's circuit run for one time step, which writes every node's voltage to name.raw.

    The first point of a transient is its operating point with the deck's .ic held, which
    read_initial_state reads back.
    """
    head = text.split(".control", 1)[0]
    if head == text:
        raise spice.SimulationError("the deck has no control section to replace")
    return head + f".control\nset filetype=ascii\ntran {step} {step} 0 {step}\nwrite {name}.raw all\n.endc\n.end\n"


def read_initial_state(path):
    """Node voltages at the first point of an ngspice ASCII raw file, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"raw file {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        first = [float(lines[values].split()[1])] + [float(lines[values + k].strip()) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError) as exc:
        raise spice.SimulationError(f"{path}: not an ASCII raw file with one point or more") from exc
    if not all(math.isfinite(v) for v in first):
        raise spice.SimulationError(f"{path}: the first point holds a value that is not finite")
    return {name[2:-1]: value for name, value in zip(names, first)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def failed_operating_point(folder, name):
    """Whether the log of run name in folder shows that its operating point found no solution."""
    path = pathlib.Path(folder) / f"{name}.log"
    return path.exists() and OPERATING_POINT_FAILED in path.read_text()


def deck_names(text):
    """Instances and words that a deck's element lines name, with its bench fragments read in."""
    instances, words = set(), set()
    for line in spice.expand(text).splitlines():
        fields = line.split("$", 1)[0].lower().split()
        if not fields or fields[0][0] in "*.+":
            continue
        words.update(fields[1:])
        if fields[0].startswith("x"):
            instances.add(fields[0])
    return instances, words


def in_deck(voltages, text):
    """The node voltages whose nodes a deck holds: its own nodes and those inside its instances."""
    instances, words = deck_names(text)
    kept = {node: value for node, value in voltages.items()
            if (node.split(".", 1)[0] in instances if "." in node else node in words)}
    if not kept:
        raise spice.SimulationError("the deck holds none of the nodes of the starting point")
    return kept


class Start:
    """Node voltages that runs start again from, solved once, when the first of them needs them."""

    def __init__(self, solve):
        self.solve = solve
        self.lock = threading.Lock()
        self.voltages = None

    def __call__(self):
        with self.lock:
            if self.voltages is None:
                self.voltages = self.solve()
            return self.voltages


def run_from_start(text, name, folder, start, driven=()):
    """Run a deck, and run it again from the node voltages that start gives when its operating point fails.

    At ss and -40 C the operating point of some ring decks has no solution from the default guess (gmin
    and source stepping both fail), while the same circuit solves from a nearby solved point.
    """
    try:
        return spice.run_deck(text, name, folder)
    except spice.SimulationError:
        if not failed_operating_point(folder, name):
            raise
    print(f"{name}: no operating point from the default guess, run again from the starting point",
          file=sys.stderr, flush=True)
    return spice.run_deck(with_nodeset(text, in_deck(start(), text), driven), name, folder)
