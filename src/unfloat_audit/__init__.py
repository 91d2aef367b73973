"""Three-state arc characterisation and Liberty audit for standard-cell enable buffers."""

__version__ = "0.1.0"
