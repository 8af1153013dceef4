"""Edge-by-edge model of the Gerspan loop, its linear counterpart and the modulator twins."""
