# Crossings document could not read sampled rows

## What failed
The balance bench was added to the crossing benches of `make crossings`, but the target had not been run with it until commit eb70ebd. All eight crossing runs finished, with every row met. The document generator then stopped with "balance_gain was not all taken at ff_cold", and doc/crossings.md was not written.

## Cause
wurx/crossings.py required every figure in a corner's values.csv to have been taken at that corner. signoff records each mismatch sample as "CORNER sample N", so every balance row failed that test. The generator's tests had no sampled row.

## Fix
The generator now accepts a row only in one of two forms:
- every figure taken at the corner itself;
- every figure taken at a sample of that corner.

For a sampled row it gives the worst figure that signoff's table prints, after checking that this figure is one of the samples, together with the number of samples. New tests cover:
- a sampled row, at two corners;
- a sample that belongs to another corner;
- a worst figure that matches none of the samples;
- a missing worst figure;
- a row that mixes the two forms.

Each of the last four must fail. doc/crossings.md was then written from the same runs.
