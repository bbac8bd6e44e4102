# cp: NMOS output mirror ran 12 % high (one nf = 10 device against a unit device)

Cause: the down branch's source and cascode were single devices with nf = 10 and ten times the
unit width (26 um, nf = 10, against the 2.6 um unit). The kit's nfet_01v8 model bins that device
differently from the unit, and at equal Vgs and Vds it carried 11.5x the unit current, not 10x: Idn
was 113 uA against Iup 99.6 uA at tt (12 % mismatch). The PMOS (8 um fingers) mirrored 10.00x with
nf = 10. A narrow 1.3 um NMOS cascode unit added to it.

Fix: the NMOS source and cascode of the down branch are ten separate copies of the unit devices
(same W, L, no nf), and the NMOS cascode unit is 5.2 um wide. Idn/Iref = 10 within 0.5 %, and the
up/down mismatch is at most 1.1 % at tt (cp bench, window and -40 / 125 C).
