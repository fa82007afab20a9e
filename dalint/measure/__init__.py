"""Liberty values from raw ngspice results, one module a thesis step."""


class MeasureError(Exception):
    pass
