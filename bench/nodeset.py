"""Operating-point starts"""
from bench import spice


def with_nodeset(text, voltages, per_line=8):
    """A deck with its node voltages given as .nodeset lines ahead of its control section."""
    if ".control" not in text:
        raise spice.SimulationError("the deck has no control section to put the node voltages ahead of")
    entries = [f"v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    if not entries:
        raise spice.SimulationError("no node voltages to set")
    lines = [".nodeset " + " ".join(entries[k:k + per_line]) for k in range(0, len(entries), per_line)]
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
