"""The detector under the ESD ramp, predicted from the tables."""

# Mp1's |Vtp|: the model's vth at this Vsg and Vsd (V), source on bulk, as the hold_time bench reads it
VTP_BIAS = (0.6, 3.5)
