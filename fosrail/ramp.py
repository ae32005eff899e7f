"""The ESD ramp bench's post step: the detector model's prediction for the run's corner against its figures."""

import os
from pathlib import Path

from . import corners, design, detector, spice

SIMULATED = {"itrig_peak_ma": "itrig_err_pct", "t_on_ns": "t_on_err_pct"}


def errors(figures, prediction):
    """The prediction's error in percent of each simulated figure; a figure that is missing, zero or not finite
    gives 100."""
    return {error: detector.error_pct(getattr(prediction, name), figures.get(name))
            for name, error in SIMULATED.items()}


def logged_figures(text):
    """The figures of a run's console text; a line that does not parse is left to the missing-figure rule, so
    that a garbled run fails its rows instead of crashing the step."""
    found = {}
    for line in text.splitlines():
        try:
            for name, value in spice.figure_lines(line):
                found.setdefault(name, value)
        except spice.SpiceError:
            continue
    return found


def post(log, corner_name, design_path, limits, lut_folder):
    """The lines that the post step prints for one run."""
    log = Path(log)
    text = log.read_text(errors="replace") if log.is_file() else ""
    _, listed = corners.load(limits)
    corner = corners.pick(listed, [corner_name])[0]
    prediction = detector.predict(design.load(design_path), corner, lut_folder)
    found = errors(logged_figures(text), prediction)
    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    lines += [f"predicted_itrig_peak_ma = {prediction.itrig_peak_ma:.6g}",
              f"predicted_t_on_ns = {prediction.t_on_ns:.6g}"]
    return lines


def signoff_run():
    """The run's log and corner as signoff passes them to a post step."""
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise corners.CornerError("SIGNOFF_DIR and SIGNOFF_CORNER are not set; give --log and --corner")
    return Path(folder) / "run.log", corner


def with_errors(results, design_path, corner_list, lut_folder):
    """fosrail's own runs with the error figures added to each nominal run, as the post step gives them."""
    loaded = design.load(design_path)
    predictions = {corner.name: detector.predict(loaded, corner, lut_folder) for corner in corner_list}
    added = []
    for point, figures in results:
        if point.seed is None and not isinstance(figures, Exception):
            figures = {**figures, **errors(figures, predictions[point.corner.name])}
        added.append((point, figures))
    return added, predictions
