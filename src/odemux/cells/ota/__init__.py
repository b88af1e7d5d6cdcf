"""The channel's two-stage Miller OTA: cell, sizing by hand analysis, benches and flow."""
