"""dac8ref: the Python reference of dac8's calibration and its INL/DNL extractor.

linearity: endpoint INL and DNL from the 256 output voltages by code.
order:     the SAR, swap averaging, mean removal and greedy order, as rtl/dac8_logic.sv.
cli:       `python -m dac8ref.cli inl FILE` and `python -m dac8ref.cli order D0 .. D14`.
"""

from .linearity import inl_dnl
from .order import (SAR_STEPS, calibrate, greedy_order, ideal_d, mean_removed, measure, order_inl,
                    output_levels, sar_round, sar_search, sub_value)

__all__ = ["inl_dnl", "SAR_STEPS", "calibrate", "greedy_order", "ideal_d", "mean_removed", "measure",
           "order_inl", "output_levels", "sar_round", "sar_search", "sub_value"]
