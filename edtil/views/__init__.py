"""Views of a detector written from its description: Verilog-A model (LEF, symbol follow)."""
