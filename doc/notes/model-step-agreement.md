# Model against transistors: the transistor loop answers the step faster

**Seen.** On the same 100 ps reference step from lock (loop bench, 100 steps a cycle), the
larger error of peak and settling time between the model and the transistor loop is 39 % at tt,
44 % at ss and 11 % at ff (row 20 %). In the first cycle after the step the transistor loop
takes 24 ps off the error at ss and the model 10 ps; the transistor undershoot peaks at 25 to
42 ps against the model's 14 to 24.

**Cause.** Not found yet. The transistor run starts 0.005 to 0.03 % off frequency and its locked
stretch drifts by 2 to 3 ps a cycle at ss; giving the model the same offset brought ff from
30 % to 11 %, but tt and ss stay above the row. The suspects are the model's gain at the lock
point (a cubic through five points of the band's curve) and its tuning lag (4.5 to 5.6 ns, one
first-order lag fitted to a vctrl step), which together set the first cycles' answer.

**Fix.** Open: the model's Kv from a local step at the lock point (the lag run already gives it)
and a two-pole tuning path are the next attempts.
