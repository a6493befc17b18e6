"""Measurement posts for the witness-edge benches."""

from measure.errors import MeasureError
from measure.wrdata import read_table
from measure.edges import edge_peak, next_ratio, margins
from measure.scan import decode_scan, flag_errors
from measure.cycle import power_down_sequence
from measure.settle import settle_time, settle_time_all
from measure.fpn import fpn_sigma
from measure.loop import combine, unity_crossings
from measure.noise import device_totals, flicker_total, read_summary

__all__ = [
    "MeasureError",
    "read_table",
    "edge_peak",
    "next_ratio",
    "margins",
    "decode_scan",
    "flag_errors",
    "power_down_sequence",
    "settle_time",
    "settle_time_all",
    "fpn_sigma",
    "combine",
    "unity_crossings",
    "read_summary",
    "device_totals",
    "flicker_total",
]
