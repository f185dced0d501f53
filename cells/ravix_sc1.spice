.subckt ravix_sc1 vdd vss vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn

* DAC SELECT
XAP selp v1 p2d vdd vss sg13g2_and2_2
XAN seln v1b p2d vdd vss sg13g2_and2_2

* SAMPLING CAPACITORS
* Unit of 0.625 pF, 8 per Cs1 and 20 per Ci1, every unit its own instance so that the layout can place
* the p and n units in a common-centroid array with dummies around it. The 0.5 pF unit of the first
* cut would give 25 units to each Ci1 half, and two odd counts cannot both be point-symmetric in one array.
XCSP1 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP2 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP3 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP4 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP5 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP6 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP7 tsp bsp cap_cmim w=20.41u l=20.41u
XCSP8 tsp bsp cap_cmim w=20.41u l=20.41u
XCSN1 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN2 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN3 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN4 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN5 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN6 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN7 tsn bsn cap_cmim w=20.41u l=20.41u
XCSN8 tsn bsn cap_cmim w=20.41u l=20.41u

* INTEGRATING CAPACITORS
* Top plates on the summing nodes, which keeps the bottom-plate parasitic on the OTA outputs.
XCIP1 gn outp cap_cmim w=20.41u l=20.41u
XCIP2 gn outp cap_cmim w=20.41u l=20.41u
XCIP3 gn outp cap_cmim w=20.41u l=20.41u
XCIP4 gn outp cap_cmim w=20.41u l=20.41u
XCIP5 gn outp cap_cmim w=20.41u l=20.41u
XCIP6 gn outp cap_cmim w=20.41u l=20.41u
XCIP7 gn outp cap_cmim w=20.41u l=20.41u
XCIP8 gn outp cap_cmim w=20.41u l=20.41u
XCIP9 gn outp cap_cmim w=20.41u l=20.41u
XCIP10 gn outp cap_cmim w=20.41u l=20.41u
XCIP11 gn outp cap_cmim w=20.41u l=20.41u
XCIP12 gn outp cap_cmim w=20.41u l=20.41u
XCIP13 gn outp cap_cmim w=20.41u l=20.41u
XCIP14 gn outp cap_cmim w=20.41u l=20.41u
XCIP15 gn outp cap_cmim w=20.41u l=20.41u
XCIP16 gn outp cap_cmim w=20.41u l=20.41u
XCIP17 gn outp cap_cmim w=20.41u l=20.41u
XCIP18 gn outp cap_cmim w=20.41u l=20.41u
XCIP19 gn outp cap_cmim w=20.41u l=20.41u
XCIP20 gn outp cap_cmim w=20.41u l=20.41u
XCIN1 gp outn cap_cmim w=20.41u l=20.41u
XCIN2 gp outn cap_cmim w=20.41u l=20.41u
XCIN3 gp outn cap_cmim w=20.41u l=20.41u
XCIN4 gp outn cap_cmim w=20.41u l=20.41u
XCIN5 gp outn cap_cmim w=20.41u l=20.41u
XCIN6 gp outn cap_cmim w=20.41u l=20.41u
XCIN7 gp outn cap_cmim w=20.41u l=20.41u
XCIN8 gp outn cap_cmim w=20.41u l=20.41u
XCIN9 gp outn cap_cmim w=20.41u l=20.41u
XCIN10 gp outn cap_cmim w=20.41u l=20.41u
XCIN11 gp outn cap_cmim w=20.41u l=20.41u
XCIN12 gp outn cap_cmim w=20.41u l=20.41u
XCIN13 gp outn cap_cmim w=20.41u l=20.41u
XCIN14 gp outn cap_cmim w=20.41u l=20.41u
XCIN15 gp outn cap_cmim w=20.41u l=20.41u
XCIN16 gp outn cap_cmim w=20.41u l=20.41u
XCIN17 gp outn cap_cmim w=20.41u l=20.41u
XCIN18 gp outn cap_cmim w=20.41u l=20.41u
XCIN19 gp outn cap_cmim w=20.41u l=20.41u
XCIN20 gp outn cap_cmim w=20.41u l=20.41u

* SAMPLING SWITCHES
* Every switch is 2.5 times the first cut's width with Cs1, so each keeps its RC.
XS1P tsp p1 vicm vss sg13_lv_nmos w=30u l=0.5u as=9p ad=9p ps=60.6u pd=60.6u
XS1N tsn p1 vicm vss sg13_lv_nmos w=30u l=0.5u as=9p ad=9p ps=60.6u pd=60.6u
XS2P bsp p1d vinp vss sg13_lv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
XS2N bsn p1d vinn vss sg13_lv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u

* INTEGRATION SWITCHES
* The p-side charge goes to gn, whose capacitor closes on outp, so x1 = outp - outn rises with vinp.
XS3P tsp p2 gn vss sg13_lv_nmos w=60u l=0.5u as=18p ad=18p ps=120.6u pd=120.6u
XS3N tsn p2 gp vss sg13_lv_nmos w=60u l=0.5u as=18p ad=18p ps=120.6u pd=120.6u
XS4P bsp selp refp vss sg13_lv_nmos w=60u l=0.5u as=18p ad=18p ps=120.6u pd=120.6u
XS4N bsn selp refn vss sg13_lv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
XS5P bsp seln refn vss sg13_lv_nmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
XS5N bsn seln refp vss sg13_lv_nmos w=60u l=0.5u as=18p ad=18p ps=120.6u pd=120.6u

.ends
