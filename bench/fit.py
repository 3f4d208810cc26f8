"""Fitted edge model"""
import json
import math
import pathlib

import numpy as np

from model import edge

# parameters that the model bench leaves at the logic bench's values or the model's defaults
NOMINAL = ("window", "leakage", "tap_resistance", "release_step", "reset_delay", "detector_delay",
           "divider_delay", "restart_delay")


class FitError(ValueError):
    pass


def ring_points(runs):
    """Ring table points from measured runs, each (band, vctrl, frequency), as band -> (volts, hertz).

    A band measured at one vctrl alone (the search's middle tap) takes the tuning curve of the nearest
    band measured at two or more, scaled to pass through its own point. Returns the points and the
    bands whose curve was borrowed.
    """
    measured = {}
    for band, vctrl, frequency in runs:
        if not (math.isfinite(vctrl) and math.isfinite(frequency) and frequency > 0):
            raise FitError(f"band {band}: point ({vctrl}, {frequency}) is not a finite positive frequency")
        measured.setdefault(int(band), {})[round(float(vctrl), 4)] = float(frequency)
    curves = {band: points for band, points in measured.items() if len(points) >= 2}
    if not curves:
        raise FitError("no band was measured at two control voltages")

    # sort each full curve, then scale it onto every single point
    bands = {}
    for band, points in curves.items():
        volts = sorted(points)
        bands[band] = (volts, [points[v] for v in volts])
    borrowed = []
    for band, points in measured.items():
        if band in bands:
            continue
        (vctrl, frequency), = points.items()
        donor = min(curves, key=lambda other: (abs(other - band), other))
        volts, hertz = bands[donor]
        scale = frequency / float(np.interp(vctrl, volts, hertz))
        bands[band] = (list(volts), [f * scale for f in hertz])
        borrowed.append(band)
    return dict(sorted(bands.items())), sorted(borrowed)


def pump_points(levels):
    """Pump table points from runs at several vctrl, as code -> (volts, up, down) in amperes.

    levels maps each vctrl to {code: (up_ua, down_ua)}, as bench/pump.py's run_level gives them.
    """
    if len(levels) < 2:
        raise FitError("the pump needs two or more control voltages")
    volts = sorted(levels)
    codes = set(levels[volts[0]])
    if not codes or any(set(levels[v]) != codes for v in volts):
        raise FitError("every control voltage must hold the same pump codes")
    table = {}
    for code in sorted(codes):
        up = [levels[v][code][0] * 1e-6 for v in volts]
        down = [levels[v][code][1] * 1e-6 for v in volts]
        if not all(math.isfinite(i) and i > 0 for i in up + down):
            raise FitError(f"pump code {code}: a current is not positive")
        table[int(code)] = (list(volts), up, down)
    return table


def write_fit(path, corner, vdd, ring, borrowed, pump, resistors, c1, c2, taps, cases):
    """Fitted parameters as JSON for the cocotb cases; cases maps a reference in Hz to its band and codes."""
    document = {
        "corner": corner, "vdd": vdd,
        "ring": {str(band): [list(map(float, volts)), list(map(float, hertz))]
                 for band, (volts, hertz) in ring.items()},
        "borrowed": list(borrowed),
        "pump": {str(code): [list(map(float, column)) for column in columns] for code, columns in pump.items()},
        "resistors": list(map(float, resistors)), "c1": float(c1), "c2": float(c2), "taps": list(map(float, taps)),
        "cases": {f"{fref:.6e}": case for fref, case in cases.items()},
    }
    pathlib.Path(path).write_text(json.dumps(document, indent=1))


def read_fit(path, fref, **nominal):
    """The edge model's parameters at a reference from a fit file; nominal holds the parameters not fitted."""
    unknown = set(nominal) - set(NOMINAL)
    if unknown:
        raise FitError(f"{', '.join(sorted(unknown))} are fitted, not nominal")
    try:
        document = json.loads(pathlib.Path(path).read_text())
        ring = edge.RingTable({int(band): tuple(points) for band, points in document["ring"].items()},
                              float(document["vdd"]))
        pump = edge.PumpTable({int(code): tuple(columns) for code, columns in document["pump"].items()})
        parameters = edge.Parameters(ring, pump, fref=fref, vdd=float(document["vdd"]), c1=float(document["c1"]),
                                     c2=float(document["c2"]), resistors=tuple(document["resistors"]),
                                     taps=tuple(document["taps"]), **nominal)
        case = document["cases"][f"{fref:.6e}"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise FitError(f"cannot read the fit {path}: {exc!r}") from exc
    return parameters, case, document
