# Column model on Icarus 12

The column model was written on Icarus 13. Debian's package, which `.ci/run` installs where
Icarus is missing, is Icarus 12.0, and it refused the model: it has no `break` or `continue`,
and no `$fgets` into a string.

The parameter reader now reads each line into a 256-character vector, copies it to a string and
guards each branch with an if in place of `continue`. One more fault showed only after that: in
an automatic task Icarus 12 starts a `bit` at x, not 0, so a parameter file without `tpw` passed
the reader's check for missing names. The flags are now cleared at the top of the task. The
model's tests (tests/model_icarus_test.tcl, tests/model_params_test.tcl) and the logic bench's
tests pass on both versions; CI itself uses whichever Icarus the machine has.
