"""The project's own checks of what signoff does not judge (architecture, section 6)."""
