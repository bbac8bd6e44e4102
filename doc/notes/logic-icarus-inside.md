# logic: Icarus 13 rejected the sequencer

**Seen.** The reset test failed to compile: "sorry: inside expressions not supported yet" on the
sequencer's state decodes, then "This assignment requires an explicit cast" on a conditional
expression choosing between two enum states. Verilator and Yosys (read_slang) accepted both.

**Cause.** Icarus 13 does not support the set membership operator and types a conditional of two
enum constants as a plain integer.

**Fix.** The state decodes are written as equality tests (next_counting, next_running), and the
choice between two states is an if statement.
