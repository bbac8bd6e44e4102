# Bring-up record: behavioural loop first, then the transistor blocks

Runs at tt, schematic, `benches/behavioural/bringup.py` unless named otherwise.

1. All blocks behavioural (stand-ins in `benches/behavioural/standins.sp`): from a 1 ns phase
   error the loop locked; edge error 914 ps → 4.5 ps over the last 20 reference cycles of 1 µs.
2. Real PFD and divider (with the real bias) in the stand-in loop: stopped unfinished after
   80 minutes of CPU; the mixed behavioural and transistor run was slower than the transistor
   benches themselves, so the swap went on in the loop bench's own runs instead.
3. Real PFD, pump, filter and bias with a behavioural oscillator and divider (the loop bench's
   settling run, `benches/loop.py`): first pulled the wrong way (`loop-pfd-false-pairing.md`),
   then, after the fix, corrected at about 28 ps a cycle on a ring curve whose lock point sat
   where Kv was 50 MHz/V; with the ring's later tuning curve the lock point moved to the steep
   part (about 376 MHz/V).
4. Every block on transistors (the loop bench's transistor run, started in lock): ten reference
   cycles with the right count (8 ring cycles a fb cycle) in each.

The loop bench's figures are the record of the last two steps; the README's table names its run.
