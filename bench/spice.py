"""Simulation runner

Bench scripts write plain ngspice decks, run them in the corner's run folder and read back
measurements and waveforms. A run that ngspice aborts, or whose log shows an error, raises.
"""
import os
import pathlib
import re
import resource
import subprocess
import threading

import numpy as np


class SimulationError(RuntimeError):
    pass


ERROR_PATTERNS = [
    r"^\s*Error",
    r"error:",
    r"Timestep too small",
    r"simulation\(s\) aborted",
    r"doAnalyses: ",
    r"run simulation\(s\) aborted",
    # gmin stepping can find a device's internal node (#t, #di, #si) singular and go on: not an error
    r"singular matrix(?!:\s+check nodes? \S+#(t|di|si)\b)",
    r"measure .* failed",
]


def corner_from_env():
    """Corner settings that signoff passes to a command bench."""
    names = ["CORNER", "VDD", "TEMP", "RES_SCALE", "CAP_SCALE", "FREF_MHZ", "HEADER", "NETLIST", "DIR"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("signoff settings missing: " + ", ".join("SIGNOFF_" + n for n in missing))
    env = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    for key in ["vdd", "temp", "res_scale", "cap_scale", "fref_mhz"]:
        env[key] = float(env[key])
    return env


def includes(env, *extra):
    """Include lines of a bench deck: the corner's header, the shared constants, the cells and any more."""
    root = pathlib.Path(__file__).resolve().parent.parent
    files = [env["header"], root / "spice/params.sp", env["netlist"], *(root / name for name in extra)]
    return [f".include {name}" for name in files]


DECKS = pathlib.Path(__file__).resolve().parent / "decks"
RUN_LINES = "* run lines"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def deck_path(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"bench deck {path} is missing")
    return path


def number(value):
    """A parameter's text: Python's shortest exact form for a float, so that no digit is lost."""
    if isinstance(value, bool):
        raise SimulationError(f"a deck parameter cannot be a truth value ({value!r})")
    if isinstance(value, (int, float, np.integer, np.floating)):
        if not np.isfinite(value):
            raise SimulationError(f"a deck parameter must be finite, not {value!r}")
        return repr(float(value)) if isinstance(value, (float, np.floating)) else str(int(value))
    return str(value)


def written(text):
    """A deck parameter that ngspice reads exactly as the text, where a plain .param can move the last bit.

    ngspice reads a number written in a line (0.7) one bit away from the same number set by .param, and
    some figures (C1's drift, the ring's phase under ripple) move in their fourth digit with it. A quoted
    parameter goes in as written.
    """
    return f'"{text}"'


def deck(name, env, params=None, variables=None, extra=(), lines=()):
    """Text of one run of the plain deck bench/decks/NAME.sp.

    The run's file holds the deck's title, the corner's includes, the run's .param values and any more
    lines (a run's .nodeset, say), then the deck with its fragments' includes made absolute and the run's
    control variables set at the head of its control section. A deck that holds the comment line
    "* run lines" takes the run's lines there instead, where node order matters.
    """
    path = deck_path(name)
    body = path.read_text().splitlines()
    if not body or not body[0].startswith("*"):
        raise SimulationError(f"{path} does not begin with a title line")
    if any(re.match(r"^\s*\.end\s*$", line, re.IGNORECASE) for line in body):
        raise SimulationError(f"{path} holds .end: the run's file ends the deck")
    controls = [k for k, line in enumerate(body) if line.strip().lower() == ".control"]
    if variables and len(controls) != 1:
        raise SimulationError(f"{path} needs one control section for the run's variables")

    out = [body[0], *includes(env, *extra)]
    out += [f".param {key} = {number(value)}" for key, value in (params or {}).items()]
    markers = [k for k, line in enumerate(body) if line.strip().lower() == RUN_LINES]
    if len(markers) > 1:
        raise SimulationError(f"{path} marks the run's lines more than once")
    if not markers:
        out += list(lines)
    for index, line in enumerate(body[1:], 1):
        if markers and index == markers[0]:
            out += list(lines)
            continue
        match = INCLUDE.match(line)
        if match and not pathlib.Path(match.group(1)).is_absolute():
            line = f".include {(path.parent / match.group(1)).resolve()}"
        out.append(line)
        if variables and index == controls[0]:
            out += [f"set {key} = {number(value)}" for key, value in variables.items()]
    out.append(".end")
    return "\n".join(out) + "\n"


def expand(text, folder=DECKS, depth=0):
    """A deck's text with every .include of a file under bench/decks put in its place, for reading."""
    if depth > 8:
        raise SimulationError("bench decks include each other in a loop")
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = (pathlib.Path(folder) / match.group(1)).resolve()
            if DECKS in path.parents:
                if not path.is_file():
                    raise SimulationError(f"bench deck {path} is missing")
                out.append(expand(path.read_text(), path.parent, depth + 1))
                continue
        out.append(line)
    return "\n".join(out)


def model_library():
    """The kit's compiled BSIM-CMG library, found through PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set: point it at the folder that holds the asap7 kit")
    osdi = pathlib.Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"BSIM-CMG model library not found at {osdi} (PDK_ROOT is {pdk})")
    return osdi


def write_spiceinit(folder):
    osdi = model_library()
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi " + str(osdi) + "\n"
    path = pathlib.Path(folder) / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return

    # Replace the file in one step: benches start decks in parallel in one folder, and an ngspice that
    # reads a half-written file runs without the models.
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


STEPPING_START = r"Starting (dynamic |true )?gmin stepping|Starting source stepping"
STEPPING_DONE = r"(gmin|source) stepping completed"
SINGULAR = r"singular matrix"


def check_log(log, allowed=()):
    """Raise on any error line of an ngspice log, except those matching an allowed pattern.

    A singular matrix met inside gmin or source stepping counts only if that stepping does not complete:
    the stepping goes on past it and a completed stepping has solved the operating point.
    """
    stepping = None
    for line in log.splitlines():
        if re.search(STEPPING_START, line, re.IGNORECASE):
            stepping = []
            continue
        if stepping is not None and re.search(STEPPING_DONE, line, re.IGNORECASE):
            stepping = None
            continue
        for pattern in ERROR_PATTERNS:
            if re.search(pattern, line, re.IGNORECASE):
                if any(re.search(a, line, re.IGNORECASE) for a in allowed):
                    break
                if stepping is not None and re.search(SINGULAR, line, re.IGNORECASE):
                    stepping.append(line)
                    break
                raise SimulationError("ngspice: " + line.strip())
    if stepping:
        raise SimulationError("ngspice: " + stepping[0].strip() + " (the stepping did not complete)")


FINISHED = (r"No\. of Data Rows", r"Total analysis time")


def run_deck(text, name, folder, timeout=3600, allowed=(), finished=FINISHED):
    """Write and run one deck in folder; return its log.

    A log that matches none of the finished patterns shows no analysis that ran to its end, and raises.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    deck.write_text(text)
    log_path = folder / (name + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {proc.returncode}, see {log_path}")
    check_log(log, allowed)
    if not any(re.search(pattern, log) for pattern in finished):
        raise SimulationError(f"{name}: no analysis finished, see {log_path}")
    return log


def meas_values(log):
    """Values that .meas and print wrote as 'name = number'."""
    values = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which repeats the time column before each vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"waveform file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: cannot read: {exc}") from exc
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: empty, or holds a value that is not finite")
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


SI_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with an optional scale suffix, such as 12.7p or 10k."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    scale = SI_SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_params(path):
    """Numeric .param values of a SPICE file; braced expressions are evaluated over the earlier ones."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if text.startswith("{") and text.endswith("}"):
            expression = text[1:-1].replace("^", "**")
            if not re.fullmatch(r"[\w\s.+\-*/()]*", expression):
                raise SimulationError(f"{path}: cannot evaluate .param {name} = {text}")
            values[name] = float(eval(expression, {"__builtins__": {}}, dict(values)))
        else:
            values[name] = spice_number(text)
    return values


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
