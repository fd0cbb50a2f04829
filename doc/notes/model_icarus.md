# The model in Icarus 13

The first cut of model/semper_gain_model.sv did not compile or run in Icarus 13, in four ways.

- `solve` is a SystemVerilog keyword (randomisation constraints), so a task of that name is a syntax
  error. The elimination task is called `eliminate`.
- Icarus has no unpacked structs, and a small class holding a complex number compiled but left an
  unresolved functor at run time. Complex numbers are kept as pairs of real arrays.
- Associative arrays and arrays of strings fail at run time (`%cmp/u operand width mismatch`), and so
  does `$fscanf(file, "%s", key)` into a `string`. The loader reads each key into a 256-bit vector,
  compares it with string literals in a `case`, and counts the lines of each key in an enum-indexed
  array.
- A function may not call a task, so the settled code-0 gain is taken by a task.

The model bench's tests (tests/model_bench_tests.py) run the model on a network with a known answer
and on parameter files with a key missing, a value garbled and the file absent, so a loader that
reads wrongly or silently skips a key fails there.
