# quadtrim: the detector's null follows the taps' waveform, not only their phase

**Seen.** With the integrator's common-mode loop damped, the known loads of 1.5 x 1.5 um on the
four nodes of stages 1-2 (then 3-4) shifted the error by only 0.455 degree at ff (row 0.5). At
1.6 x 1.6 um the shifts read 0.78 / 0.86 (tt), 1.00 / 0.96 (ss) and 0.69 / 0.57 degree (ff),
but the share removed fell to 28.8 % at ff (102.5 % at tt, 75.7 % at ss): the base run settles
at -0.35 degree there, while the loaded runs settle at +0.14 and +0.25 degree. With the load on
stage 1 alone (o45, 2.2 x 2.2 um) the detector's inputs keep their edges, and the loop then
over-corrects: 1.50 degree off became -1.64 degree on at tt (210 %), 107 % at ss, 175 % at ff.

**Cause.** The Gilbert cell is not hard-switched at 800 MHz, so its null depends on the shape of
the I and Q waveforms (edge rates and swing), which the loads and the trim itself change, and not
only on their crossings. The bench measures the error from the crossings, as the quadrature row
does. The trim changes stages 1-2 against 3-4, so it changes Q's edges against I's.

**Fix.** Open. The known load stays on both nodes of each stage pair (1.6 x 1.6 um), which keeps
the shift above 0.5 degree at every corner. A detector that switches hard (limiting stages ahead
of its switching quad) is the change for review; quad_trim_removed stays in signoff/pending at
ff with its figure.
