# make crossings: the ring's figures were lost at every crossing

**Seen.** The ring bench printed all its figures at the four crossings, yet the record listed
its run as failed and every ring row as "no figure".

**Cause.** signoff sim's summary line ends in "and 3 more" once a bench prints many figures
(the ring now prints a block for each of 500, 600, 700 and 800 MHz), and the script refused a
summary cut short. Reading the logs instead then missed ngspice's own meas lines, which pad the
name with spaces before the "=".

**Fix.** A cut summary is read from the run folder's logs ("name = number" lines, any spacing),
which must hold every figure the summary names; tests cover both.
