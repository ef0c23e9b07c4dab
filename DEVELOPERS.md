# Developers

## Sign-off

`signoff run signoff/hitox33.toml` is the project's sign-off. Nobody here writes, wraps, copies or tests the checks that it makes. Where it is wrong or cannot serve a cell, the item stays in signoff/pending with a reason that starts with 'tool:', names what was seen and names the smallest own check that stands in. signoff/hitox33.limits.toml is a copy of the locked file and is never edited here.

## The pending list

signoff/pending holds every figure not met yet, and every cell, view, corner, study figure and fault of the plan that is not built yet, one row each with a plain reason. Rows under the key hitox33 are sign-off items. Rows under the key plan are the project's own. A row under which nothing fails is removed. No release is cut while the list holds a row.

## Own checks and measurements

A check or measurement that the project writes is product code with short tests:

- a case just past each limit, on both sides where the limit has two;
- unequal values in both orders wherever it picks a worst, least or greatest;
- a missing or garbled input, which must fail;
- for each kind of reported figure that sign-off does not simulate again, one comparison with a hand calculation or a second simulation, tight enough to catch a factor of 2 or a swapped edge or sense.

A check that cannot run fails. A missing tool, file or report section, an unparsed line, a crash or an undecided result is never a pass, a zero or a silent skip. A test case that fails stays in as a listed miss on signoff/pending and is never swapped for one that passes.

## Simulations

Every ngspice run goes through hitox.spice: one thread a run, fixed seeds, limits by count and never by time. A run counts only if ngspice exits with status 0, its log holds no error and no 'Timestep too small', and its last time point equals the stop time. A transient may end earlier only where its deck declares a stop condition and the span in which it must end, and the log shows that condition met. The characteriser declares one only for a rising output, after its ramp, and never for a cell whose recipe sets `INNER_STAGES`, whose inner stages settle after Y. A recipe whose output stage is stronger than INV_X1 sets `DRIVE`, in INV_X1, and its step limit shrinks with it; its arcs join the step test of tests/test_step_built.py.

## Faults

A fault planted for a test is a patch in tests/faults/ that the test applies to a copy. Its first lines say that it is a deliberate test bug. A design is never weakened so that a fault gets caught, and no gate is eased.

## Files

Own test inputs go in tests/cases/, files from elsewhere in tests/fixtures/. Generated files say in their first line which command wrote them. GDS, extraction output, DEF, SPEF, logs and waveforms stay in build/. A process kit that is not on this machine is never named, in tests either: a test of a wrong kit name uses the made-up name nokit. Do not compile with -march=native.
