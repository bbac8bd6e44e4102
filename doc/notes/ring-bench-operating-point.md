# ring benches: operating point does not converge at some points

**Seen.** ring, drift and v2i benches (schematic, real loads): at some points the DC solution
failed dynamic and true gmin stepping and source stepping, and the pseudo-transient operating
point then ran for many minutes: ring at ss at vctrl = vdd/2, drift at tt at the second extreme
(125 C / 1.71 V), v2i's DC sweeps slow at every point. The runs timed out with no figure. Earlier
fixes (div's diode on ib_div, rshunt = 1e12 for the off band units' bottom plates, a .nodeset on
the taps at the kicked state) did not remove it. bias + v2i + ring alone (no tap loads) already
failed at ss, 125 C, whatever gmin, solver or diode on ib_cp was tried.

**Cause.** The ring's loop. With the loop free, the operating point has several solutions (the
kicked state, the common-mode latch states, the all-mid state), and a .nodeset only seeds the
first Newton iteration: gmin and source stepping then wander between them and fail at ss. With
the loop cut the same deck converges at once at every corner: the taps held by .ic (the
ringstart bench always did this, which is why it never failed), or the ring on a supply at 0 V.

**Fix.** The ring and drift decks hold the taps' p sides at 0 V through the operating point
(`.ic v(o0p)=0 v(o45p)=0 v(o90p)=0 v(o135p)=0`, without uic). That is the kicked state that
ring_en low holds, so releasing ring_en starts the ring as before. Holding only the p sides at 0 V
cuts the loop and is valid at any supply, which the drift bench's two extremes need. The v2i
bench puts the ring on a bench supply held at 0 V (v2i sees only the gates of the starved
sources), and its DC sweeps then take about 3 s a corner. No run logs "Transient op started".

**Supply ramp, tried and not used.** With the ring on a bench supply held at 0 V through the
operating point and ramped to vdd after it, the operating point converges and the ring oscillates
within a few ns, but the bands read up to 25 % low for the first 30 ns. The ramp couples through
the starved sources' gates and lifts vbp12 and vbp34 above vdd, and the taps at 0 V leave
gilbert off, so integ's common mode starts at the rail. These recover only at the tuning
current, which takes 60 to 80 ns at ss and longer at the bottom of the window at ff, so every
transient needs a long, costly settling time.

**Settling inside a run.** Released from the kicked state, the ring reads about 1 % low in its
first nanoseconds. At 0.4 V and ss, code 0 is within 0.2 % of its later value 20 ns after the
release, and it then wanders within 0.3 % over 250 ns (v2i at a few uA and integ's common-mode
loop near 3 MHz), so that is the resolution of these figures. The ring and drift benches
therefore run every level of a half band in one transient. They let the ring run 15 ns after
ring_en is released and 15 ns after each vctrl step before the next slot. Against a scratch run
with longer settling, 1.5 times the slot length and a smaller time step, every point at ss agrees
within 0.6 %.

**Stale measures (review L9).** Each meas result is preset to an impossible value before the
meas, and the deck quits with exit code 1 if it stays unchanged or falls outside its slot. The
ring and drift decks also quit if a slot has fewer than 50 time steps a cycle. The earlier 20 ps
and 35 ps steps gave about 38 at ff. The steps are now 11 ps for codes 0-7 and 20 ps for codes
8-15 in the ring bench, and 12.5 ps in the drift bench. The ring bench had 12.5 ps for codes 0-7
until the flattened tuning curve (review L2) put code 0 at 1.65 GHz at the window top at ff, where
the check stopped the run.

**Loop bench (fixed).** The loop bench's sweep puts the ring alone on a bench supply that is held
at 0 V through the operating point and ramped to vdd from 1 to 3 ns, with the kick released at 3.5
ns. The operating point converges at once at every corner and the ring runs within a few ns; its
tuning path settles for about 25 ns, so the first window begins at 20 ns and is measured from 24
ns. In the transistor run the ring shares the top's vdd, so the deck holds the eight taps at the
kicked state (every p low, every n high) with `.ic` through the operating point instead. Without
this the top's operating point fails at ss (band 2, 0.948 V) as the sweep's does. With the ring's
loop open there, it converges at tt, ss and ff (ff after true gmin stepping), the bias starts at
once (core gate 0.66 to 0.69 V) and the ring runs from 0.5 ns. A whole-supply ramp was tried first
and dropped: the bias took over 40 ns to start, because its weak start-up pull-up charges su
slowly, and while vdd was at 0 V the preset on vctrl leaked through the pump's junctions (C1 0.90
to 0.82 V). The bench now stops any run whose log shows "Transient op started" and fails at once
instead of waiting for the time limit.
