# cp: with en low, vctrl moved 7.8 mV once C2 shrank to 0.15 pF

**Seen.** After the loop filter's C2 went from 0.63 to 0.15 pF of MIM (0.28 pF on vctrl in all,
doc/notes/lpf-lock-point-gain.md), the cpen bench read 7.79 mV at tt and 7.76 mV at ff against its
5 mV row (3.1 to 4.5 mV before).

**Cause.** With en low the pfd still toggled both steering pairs. Each out switch turning on or
off put its channel and overlap charge onto vctrl, a few fC an edge, which the smaller C2 turned
into 4 to 8 mV spikes before the preset divider pulled vctrl back.

**Fix.** Each switch gate now passes a kit cell: or2 with enb on the PMOS out gate, and2 with en
on the NMOS out gate, so both out switches are held off while en is low. The dummy gates pass the
same cells with the second input tied inactive, so each pair keeps the pfd's 100 ps lead of the
out gate over the dummy gate. The cell size set the pump's net charge at zero error (pumpq, ss):
and2_2/or2_2 cells gave 4.7 fC, a transmission gate in each line 7.2 fC, and2_1/or2_1 cells
1.7 fC (3.96 fC before the change). cpen now reads 0.13 mV at tt. C2 is back at 0.63 pF with the
flattened ring (doc/notes/lpf-lock-point-gain.md); the parking stays, since it costs nothing in
net charge and leaves vctrl alone while the band search runs.
