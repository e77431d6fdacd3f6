"""Slorq models: the linear loop model (model.loop)."""
