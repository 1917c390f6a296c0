"""Tunko support code for benches and signoff."""
