.subckt ravix_sc1 vdd vss vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn

* DAC SELECT
XAP selp v1 p2d vdd vss sg13g2_and2_2
XAN seln v1b p2d vdd vss sg13g2_and2_2

* SAMPLING CAPACITORS
* Unit of 0.5 pF, 4 per Cs1 and 10 per Ci1, every unit its own instance so that the layout can place
* the p and n units in a common-centroid array with dummies around it.
XCSP1 tsp bsp cap_cmim w=18.2u l=18.2u
XCSP2 tsp bsp cap_cmim w=18.2u l=18.2u
XCSP3 tsp bsp cap_cmim w=18.2u l=18.2u
XCSP4 tsp bsp cap_cmim w=18.2u l=18.2u
XCSN1 tsn bsn cap_cmim w=18.2u l=18.2u
XCSN2 tsn bsn cap_cmim w=18.2u l=18.2u
XCSN3 tsn bsn cap_cmim w=18.2u l=18.2u
XCSN4 tsn bsn cap_cmim w=18.2u l=18.2u

* INTEGRATING CAPACITORS
* Top plates on the summing nodes, which keeps the bottom-plate parasitic on the OTA outputs.
XCIP1 gn outp cap_cmim w=18.2u l=18.2u
XCIP2 gn outp cap_cmim w=18.2u l=18.2u
XCIP3 gn outp cap_cmim w=18.2u l=18.2u
XCIP4 gn outp cap_cmim w=18.2u l=18.2u
XCIP5 gn outp cap_cmim w=18.2u l=18.2u
XCIP6 gn outp cap_cmim w=18.2u l=18.2u
XCIP7 gn outp cap_cmim w=18.2u l=18.2u
XCIP8 gn outp cap_cmim w=18.2u l=18.2u
XCIP9 gn outp cap_cmim w=18.2u l=18.2u
XCIP10 gn outp cap_cmim w=18.2u l=18.2u
XCIN1 gp outn cap_cmim w=18.2u l=18.2u
XCIN2 gp outn cap_cmim w=18.2u l=18.2u
XCIN3 gp outn cap_cmim w=18.2u l=18.2u
XCIN4 gp outn cap_cmim w=18.2u l=18.2u
XCIN5 gp outn cap_cmim w=18.2u l=18.2u
XCIN6 gp outn cap_cmim w=18.2u l=18.2u
XCIN7 gp outn cap_cmim w=18.2u l=18.2u
XCIN8 gp outn cap_cmim w=18.2u l=18.2u
XCIN9 gp outn cap_cmim w=18.2u l=18.2u
XCIN10 gp outn cap_cmim w=18.2u l=18.2u

* SAMPLING SWITCHES
XS1P tsp p1 vicm vss sg13_lv_nmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XS1N tsn p1 vicm vss sg13_lv_nmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XS2P bsp p1d vinp vss sg13_lv_nmos w=16u l=0.5u as=4.8p ad=4.8p ps=32.6u pd=32.6u
XS2N bsn p1d vinn vss sg13_lv_nmos w=16u l=0.5u as=4.8p ad=4.8p ps=32.6u pd=32.6u

* INTEGRATION SWITCHES
* The p-side charge goes to gn, whose capacitor closes on outp, so x1 = outp - outn rises with vinp.
XS3P tsp p2 gn vss sg13_lv_nmos w=24u l=0.5u as=7.2p ad=7.2p ps=48.6u pd=48.6u
XS3N tsn p2 gp vss sg13_lv_nmos w=24u l=0.5u as=7.2p ad=7.2p ps=48.6u pd=48.6u
XS4P bsp selp refp vss sg13_lv_nmos w=24u l=0.5u as=7.2p ad=7.2p ps=48.6u pd=48.6u
XS4N bsn selp refn vss sg13_lv_nmos w=16u l=0.5u as=4.8p ad=4.8p ps=32.6u pd=32.6u
XS5P bsp seln refn vss sg13_lv_nmos w=16u l=0.5u as=4.8p ad=4.8p ps=32.6u pd=32.6u
XS5N bsn seln refp vss sg13_lv_nmos w=24u l=0.5u as=7.2p ad=7.2p ps=48.6u pd=48.6u

.ends
