# bias: start-up device left on in operation

**Seen.** First sizing (scratch, schematic): output current 13.4 -> 18.6 uA as vdd went
1.71 -> 1.89 V at tt (+-16 %), and `su` sat at 0.72 V in operation: the start-up transistor
`mst` stayed on and injected a supply-dependent current into the PMOS gates.

**Cause.** The start-up sense device `msn` (nfet_01v8, 1/0.5 um) sees only n1 ~ 0.68 V, near its
threshold, and could not pull `su` down against the 0.42/8 um pull-up.

**Fix.** `msn` is an nfet_01v8_lvt (2/1 um) and the pull-up `msp` is 0.42/16 um (< 1 uA). `su`
now sits at 7 mV in operation at tt, ss and ff; the output moves +-1 % over 1.71 ... 1.89 V.
Start-up from `en` rising takes ~0.3 us at the three corners (scratch transient).
