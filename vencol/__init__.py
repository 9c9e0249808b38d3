"""vencol measurement and model support."""
