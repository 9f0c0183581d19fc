"""obol-noise: Liberty timing and noise models for sky130_fd_sc_hd combinational cells."""

__version__ = "0.1.0"
