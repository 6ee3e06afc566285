"""numtune: design and measurement code of the 2.6 GHz low-noise amplifier."""
