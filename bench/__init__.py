"""Command benches that signoff runs (lane, and the benches beside their decks)."""
