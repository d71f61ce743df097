"""Deliberate test bugs. Each module here plants one fault in a copy that a test made (a generated
netlist's text, or a copy of the source tree); nothing in edtil/ can plant them."""
