* per-side source amplitude for an available power in dbm, 100 ohm differential source
.func side_amplitude(p) {sqrt(0.8 * pow(10, p / 10)) / 2}
.param lmatch=72n

* differential source, 50 ohm a side, through the match inductors (q of 30)
vcarrier carrier 0 sin(0 1 915meg)
bplus plus 0 v = v(envelope) * v(carrier)
bminus minus 0 v = -v(envelope) * v(carrier)
rplus plus plus_l 50
rminus minus minus_l 50
lplus plus_l plus_q {lmatch}
lminus minus_l minus_q {lmatch}
rplus_q plus_q rfp {2 * 3.14159265 * 915e6 * lmatch / 30}
rminus_q minus_q rfn {2 * 3.14159265 * 915e6 * lmatch / 30}
