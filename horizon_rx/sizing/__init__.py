"""Device data and sizing of the receiver front-end."""
