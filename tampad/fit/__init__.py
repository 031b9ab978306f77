"""Use case 2: a pad's model at any (iovdd, T) from polynomial fits of its
tables over a design of ordinary characterisations (issue 29)."""
