"""One demultiplexer channel: switch, OTA and the rppd difference amplifier."""
