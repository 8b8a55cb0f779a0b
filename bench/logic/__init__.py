"""The logic's cocotb benches (Icarus), its training function and its sign-off command."""
