# cp: with en low, vctrl still moved ~7 mV while the pfd pumped

Cause: the first cut turned the whole pump off with en low, the unity-gain amplifier too. The pfd
keeps toggling the steering switches (cp_en low during the band search, fb off frequency), and each
toggle connects vctrl to the floating cascode nodes and those to the floating dummy node: a
switched capacitor between vctrl and a drifting dum (about 100 kOhm at 100 MHz). The cpen bench
saw vctrl 7 mV from vmid with the preset on.

Fix: en low now cuts only the output sources' gate lines (transmission gates, gates pulled to the
rails); the two 10 uA references and the amplifier stay on (about 0.07 mW), so dum follows vctrl
and the shared charge nets to nothing. cpen at tt: 4.6 mV, the rest is switch gate feedthrough on
C2 and the preset's own 1.5 mV offset.
