# cp: dum returns to vctrl slowly after a one-sided pulse (open)

**Seen.** In the pumpq scratch runs, a pump whose pfd came out of the operating point with dn set
started with dum at ~1.5 V against vctrl at 0.4 V and needed over 100 ns to come back; the first
cycles' net charge read up to +70 fC. Switching the pump on with en after the operating point
disturbed dum by ~0.2 V for ~80 ns as well.

**Cause.** dum's follower (two 5-transistor OTAs of 10 uA tails) slews its 1.6 pF holding
capacitor at ~6 V/us, while a one-sided pump pulse moves dum by 60 mV a nanosecond.

**Handling now.** The pumpq bench takes its charge over its last three cycles (134.5 to 164.5 ns).
In the loop this matters only after acquisition and large pull-in pulses. A faster follower (more
tail current or a smaller holding capacitor) is the fix to weigh with the pump's power and its
charge-sharing figures.
