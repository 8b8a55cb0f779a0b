"""The bench models of the data slice (channel generator)."""
