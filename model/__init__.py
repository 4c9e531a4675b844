"""Real-number model of the stage and its bench."""
