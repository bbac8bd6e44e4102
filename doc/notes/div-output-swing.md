# div: CML-to-CMOS stage did not reach the inverter threshold at ff

**Seen:** div bench at ff (1.89 V, -40 C, schematic): N = 5 at 1000 MHz counted 4, 1, 4, 1 ...
and N = 6 at 1000 MHz 1, 5, 1, 5 ... while every case up to 920 MHz counted right. fb had a
second short pulse 30 ps after each falling edge.

**Cause:** the first output stage was an NMOS pair with one PMOS mirror load. Its output can fall
no lower than the pair's tail node, about 0.7 V, which at ff (low thresholds) sits just below the
switching point of the kit inverter behind it. With a one-cycle fb pulse (1 ns at 1 GHz) the
inverter input hovered near its threshold at the pulse end and the output glitched.

**Fix:** a pair into two PMOS diodes, the R = 1 side copied straight onto the output (pull-up)
and the other side through an NMOS mirror (pull-down): the output now swings 0.13 ... 1.63 V
within a 1 ns pulse at ff (scratch run of the same deck), and fb is one clean pulse every N
cycles. Cost: 40 uA more while R = 0.
