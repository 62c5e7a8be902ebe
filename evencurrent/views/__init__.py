"""Views written from the cell descriptions: LEF, Verilog, schematic SPICE."""
