# Bring-up: the stand-in oscillator's start stalled the sweep

**Seen.** The ring sweep on the stand-in oscillator took minutes a point and stalled at one band
code, with time steps of 0.26 ps from t = 0.

**Cause.** The start kick was a hard switch (`en` below 0.9 V: a 1e11 pull on the state) that
released as a step when `en` rose; with the XSPICE bridges of the other stand-ins reducing trtol,
the step control collapsed.

**Fix.** The kick's pull is weighted by a smooth tanh of `en`; and for a stand-in oscillator the
bring-up takes its band and vctrl from the stand-in's known tuning law instead of a sweep.
