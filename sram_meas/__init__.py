"""Measurement of the sram64x4 benches."""
