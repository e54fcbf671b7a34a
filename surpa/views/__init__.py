"""Views of the blocks: symbol, LEF, Verilog model and datasheet."""
