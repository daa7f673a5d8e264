"""Measurements on reuna-trim bitstreams."""
