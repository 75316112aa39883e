"""ginstrobe bench and model support."""
