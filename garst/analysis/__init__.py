"""Bench analysis"""


class AnalysisError(ValueError):
    """An input that the analysis cannot read, or a figure that it cannot decide."""
