"""Loop measurements and phase-domain model of rovphase."""
