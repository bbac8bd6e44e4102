# ring: switching devices at 2 x minimum length too slow

**Seen.** The first sizing put every ring device at L = 0.3 um (fast inverter 4/2 um, starved
inverter 4/2 um, 2 x 2 um band units): 476 MHz at code 0, tt (scratch, schematic, tap loads
estimated). The frequency plan needs >= 880 MHz at code 0 at ss, about 1.1 GHz at tt.

**Cause.** At L = 0.3 um the drive per gate capacitance roughly halves; the node's fixed load
(10 fF wire, tap load, bank residue) does not shrink with the devices, so widening them does
not recover the speed within the 4 mW budget.

**Fix.** The switching devices (fast and starved inverters, cross-coupled pair, kick) use the
minimum L = 0.15 um. The starved current sources, which carry the tuning current and most of
the low-frequency noise that the ring up-converts, use L = 0.5 um (> 3 x minimum); the v2i
mirrors use L = 0.5 ... 2 um. The flicker contribution of the minimum-length switches is to be
counted in the model's jitter estimate.

**Later change (reviews L2, L7).** The starved sources are now 48/0.3 and 24/0.3 um (L twice the
minimum): at L = 0.5 um and the same gate area their overdrive left the starved switches too
little headroom at the top of the window at ss (ring-starved-saturation.md).
