"""The project's differential channel model."""
