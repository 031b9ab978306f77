"""Kit -> deck -> run -> measure: Jinja2 deck templates, ngspice runs (cached,
one thread each), and the measurements behind a model."""
