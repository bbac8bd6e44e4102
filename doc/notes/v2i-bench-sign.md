# v2i bench: tuning-current slopes printed with the wrong sign

**Seen.** First v2i bench run (tt): every slope negative (e.g. -770 and -106 uA/V at the window
ends for the NMOS replica), although the current rises with vctrl.

**Cause.** The ammeter sources' currents were read with the wrong sign (ngspice reports the
current into a source's + node: negative for the NMOS replica's drain, positive for the PMOS's).

**Fix.** itn = -i(vamn), itp = +i(vamp) in benches/v2i.sp. The run above was not repeated with
the fix in this session; its magnitudes (27 C, tt: NMOS 770 / 106 uA/V, PMOS 589 / 116 uA/V at
0.4 V / 1.4 V) are the slopes with the sign corrected.
