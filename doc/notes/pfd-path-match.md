# pfd: up 28 ps wider than dn at zero error

**Seen.** The pfd bench read `pfd_width` at about 28 ps at tt, ss and ff (row 30 ps; review M4
and S2): at zero phase error up was wider than dn, so the loop settled with fb ahead of the
reference to balance the charge. In the loop bench's settling run at ss this was a static offset
near −42 ps, most of the margin of the lock row.

**Cause.** The switches' gates were one stage apart. dn went from its flop through inv_2, inv_2,
the cp's nand2_2 and inv_4; up through inv_2, the cp's nor2_2 and inv_8. The second inv_2 on the
dn side rose slowly into the nand2_2's input and cut dn short of the flop's own width, and the
PMOS dummy turned off about 45 ps after the NMOS one at tt, so up's current reached vctrl later
and for longer.

**Fix.** The dn driver after the first inv_2 is an inv_4, and the last two stages of the up
dummy chain are inv_4. up and dn then keep the flops' width, and the two dummies turn off
together. The PMOS gate still takes an odd count of inversions and the NMOS gate an even one, so
the paths are matched on what reaches vctrl, not on their stage count.

| pfd bench, schematic | before (CI run of 7fe82e1) | after (signoff sim on b85544d) |
|---|---|---|
| `pfd_width` tt / ss / ff | about 28 ps at each | 9.97 / 10.56 / 8.57 ps |
| `pfd_reset` (narrower pulse) tt / ss / ff | | 0.46 / 0.65 / 0.34 ns, row 0.15 to 1 ns |
| `pfd_order`, `pfd_sign`, `pfd_late_*` | met | met |
| `pump_power` tt / ss / ff | 0.738 mW at tt | 0.744 / 0.765 / 0.762 mW (pending, row 0.5) |
| `pfd_width` at ss, 1.71 V, −40 °C (crossing ss_cold) | 42.69 ps (make crossings on bd6192e) | 16.58 ps (signoff sim with `--at vdd=1.71 --at temp=-40`) |

The pump's charge at zero error (bench `pumpq`, tt, signoff sim on 698d58e and b85544d) read 3.84 fC at
ngspice's default tolerances and 3.47 fC at the setting the pump's decks now take (design note
"Pump decks: the charge tolerance"), against the row's 5 fC. The lock edge (bench `cplock`, tt)
read 5.26 and 5.81 fC, against 20 fC.
