"""The digital half's tools: the OpenROAD flow scripts, OpenSTA, Icarus Verilog, and the readers
that turn their products into what the transistor-level benches and the checks need."""
