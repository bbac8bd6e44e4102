# Loop bench: the settling run pulled the wrong way

**Seen.** The first settling run at tt (transistor PFD, pump and filter, behavioural oscillator
and divider) started with the reference 1 ns ahead, gave one up pulse and then ran away: the
edge error grew from 1.07 ns to 5 ns in five cycles while vctrl fell from 1.13 V to 0.54 V.

**Cause.** The PFD's flip-flops start in the state the operating point gives. With dn set at
t = 0 and the reference running from the first cycle, the first reference edge only cleared the
stale dn; every fb edge then set dn and the next reference edge, 9 ns later, reset it, so the PFD
paired each fb edge with the following reference edge and read "fb leads by 9 ns".

**Fix.** The bench's reference stays idle until one clearing pulse 5 ns before the first real
edge: by then at least two fb edges have left dn set, the clearing pulse sets up and resets both,
and the first real edge meets a PFD at rest (benches/loopdeck.py, `reference`). The transistor run
uses the same reference.
