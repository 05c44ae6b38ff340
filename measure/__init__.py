"""Measurements of the tripler's waveforms (numpy only): edges, duty, spacing, spur.
See measure/README.md."""

from .edges import MeasureError, MissingVector, Waveforms, read_wrdata, crossings, edges, merge_edges
from .duty import DutyResult, duty_cycles, output_duty, duty_closed_form, static_error_spacing
from .spacing import SpacingResult, spacing_errors
from .spur import (fourier_from_edges, spur_from_edges, fourier_from_samples, spur_from_samples,
                   spur_closed_form, spur_one_tap_exact, spur_small_delta, delta_for_spur,
                   spur_phasor)

__all__ = [
    "MeasureError", "MissingVector", "Waveforms", "read_wrdata", "crossings", "edges",
    "merge_edges", "DutyResult", "duty_cycles", "output_duty", "duty_closed_form",
    "static_error_spacing", "SpacingResult", "spacing_errors", "fourier_from_edges",
    "spur_from_edges", "fourier_from_samples", "spur_from_samples", "spur_closed_form",
    "spur_one_tap_exact", "spur_small_delta", "delta_for_spur", "spur_phasor",
]
