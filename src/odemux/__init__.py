"""odemux: generators for the SMILE baseband analog demultiplexer on IHP SG13G2."""

__version__ = "0.1.0"
