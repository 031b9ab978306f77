"""Measure -> table -> file: IBIS tables, load-class variants, the Ku/Kd solve
and the writer and reader of IBIS files."""
