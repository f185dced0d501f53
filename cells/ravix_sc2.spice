.subckt ravix_sc2 vdd vss vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn

* DAC SELECT
XAP selp v1 p2d vdd vss sg13g2_and2_1
XAN seln v1b p2d vdd vss sg13g2_and2_1

* CAPACITORS
* Unit of 50 fF: 5 per Cs2, 4 per Cd2, 8 per Ci2, each its own instance for a common-centroid array.
XCSP1 tsp bsp cap_cmim w=5.77u l=5.77u
XCSP2 tsp bsp cap_cmim w=5.77u l=5.77u
XCSP3 tsp bsp cap_cmim w=5.77u l=5.77u
XCSP4 tsp bsp cap_cmim w=5.77u l=5.77u
XCSP5 tsp bsp cap_cmim w=5.77u l=5.77u
XCSN1 tsn bsn cap_cmim w=5.77u l=5.77u
XCSN2 tsn bsn cap_cmim w=5.77u l=5.77u
XCSN3 tsn bsn cap_cmim w=5.77u l=5.77u
XCSN4 tsn bsn cap_cmim w=5.77u l=5.77u
XCSN5 tsn bsn cap_cmim w=5.77u l=5.77u
XCDP1 tsp bdp cap_cmim w=5.77u l=5.77u
XCDP2 tsp bdp cap_cmim w=5.77u l=5.77u
XCDP3 tsp bdp cap_cmim w=5.77u l=5.77u
XCDP4 tsp bdp cap_cmim w=5.77u l=5.77u
XCDN1 tsn bdn cap_cmim w=5.77u l=5.77u
XCDN2 tsn bdn cap_cmim w=5.77u l=5.77u
XCDN3 tsn bdn cap_cmim w=5.77u l=5.77u
XCDN4 tsn bdn cap_cmim w=5.77u l=5.77u
XCIP1 gn outp cap_cmim w=5.77u l=5.77u
XCIP2 gn outp cap_cmim w=5.77u l=5.77u
XCIP3 gn outp cap_cmim w=5.77u l=5.77u
XCIP4 gn outp cap_cmim w=5.77u l=5.77u
XCIP5 gn outp cap_cmim w=5.77u l=5.77u
XCIP6 gn outp cap_cmim w=5.77u l=5.77u
XCIP7 gn outp cap_cmim w=5.77u l=5.77u
XCIP8 gn outp cap_cmim w=5.77u l=5.77u
XCIN1 gp outn cap_cmim w=5.77u l=5.77u
XCIN2 gp outn cap_cmim w=5.77u l=5.77u
XCIN3 gp outn cap_cmim w=5.77u l=5.77u
XCIN4 gp outn cap_cmim w=5.77u l=5.77u
XCIN5 gp outn cap_cmim w=5.77u l=5.77u
XCIN6 gp outn cap_cmim w=5.77u l=5.77u
XCIN7 gp outn cap_cmim w=5.77u l=5.77u
XCIN8 gp outn cap_cmim w=5.77u l=5.77u

* SAMPLING SWITCHES
* Cd2 samples vicm on both plates.
XS1P tsp p1 vicm vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XS1N tsn p1 vicm vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XS2P bsp p1d vinp vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XS2N bsn p1d vinn vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XS6P bdp p1d vicm vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS6N bdn p1d vicm vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* INTEGRATION SWITCHES
* Shorting the Cs2 bottom plates passes only the differential charge, since x1 sits at vocm and not vicm.
XS3P tsp p2 gn vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XS3N tsn p2 gp vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XS7 bsp p2d bsn vss sg13_lv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XS4P bdp selp refp vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XS4N bdn selp refn vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS5P bdp seln refn vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS5N bdn seln refp vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends
