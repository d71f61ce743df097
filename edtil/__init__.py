"""edtil: a compiler for current-reuse IR-UWB energy detectors on IHP SG13G2."""
__version__ = "0.1.0"
