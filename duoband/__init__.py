"""Measurement and model code of the bogwood-duoband front end."""
