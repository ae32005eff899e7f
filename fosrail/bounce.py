"""The bounce bench's post step: the detector model's held bounce current for the run's corner against its figure."""

from . import design, detector, runlog

FIGURE = "itrig_max_ua"


def post(log, corner_name, design_path, limits, lut_folder, cells=None):
    """The lines that the post step prints for one run. With cells, the netlist that the run simulated, TRIG's
    wiring capacitance in its detector is added to the prediction."""
    couplings = None if cells is None else detector.trig_couplings(cells)
    prediction = detector.predict_bounce(design.load(design_path), runlog.corner(limits, corner_name), lut_folder,
                                         couplings)
    predicted = prediction.itrig_max_ua if couplings is None else prediction.wired_max_ua
    simulated = runlog.figures(runlog.read(log)).get(FIGURE)
    return [f"bounce_err_pct = {detector.error_pct(predicted, simulated):.6g}",
            f"predicted_itrig_max_ua = {predicted:.6g}"]
