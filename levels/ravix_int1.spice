.subckt ravix_int1 vdd vss vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp outp outn
XOTA vdd vss gp gn outp outn vocm vbn vbp p1 p2 ravix_ota1
XSC vdd vss vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn ravix_sc1
.ends
