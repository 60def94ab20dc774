"""Behavioural model of the filter: block testbenches, the Verilog-A conveyors and the model filter."""


class ModelError(Exception):
    """A simulation or a result that the model cannot use."""
