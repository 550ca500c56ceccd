"""onarampstretch: measurement code and error-and-noise model of the dual-slope interpolator."""
