"""The ESD ramp bench's post step: the detector model's prediction for the run's corner against its figures."""

from . import design, detector, runlog

SIMULATED = {"itrig_peak_ma": "itrig_err_pct", "t_on_ns": "t_on_err_pct"}


def errors(figures, prediction):
    """The prediction's error in percent of each simulated figure; a figure that is missing, zero or not finite
    gives 100."""
    return {error: detector.error_pct(getattr(prediction, name), figures.get(name))
            for name, error in SIMULATED.items()}


def post(log, corner_name, design_path, limits, lut_folder):
    """The lines that the post step prints for one run."""
    prediction = detector.predict(design.load(design_path), runlog.corner(limits, corner_name), lut_folder)
    found = errors(runlog.figures(runlog.read(log)), prediction)
    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    lines += [f"predicted_itrig_peak_ma = {prediction.itrig_peak_ma:.6g}",
              f"predicted_t_on_ns = {prediction.t_on_ns:.6g}"]
    return lines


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
