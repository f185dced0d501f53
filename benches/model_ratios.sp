Model parameters: capacitor ratios of both integrators, array weights and reference decoupling

vdd vdd 0 {vdd}

* CAPACITOR RATIOS OF BOTH INTEGRATORS
* Each cell has its own levels, so a 1 MHz source on one terminal and the current into another give the
* capacitance between them as the switches connect it. Summing nodes and outputs are held by sources.
vcp1 cp1 0 {vdd}
vcp1d cp1d 0 {vdd}
vcp2 cp2 0 0
vcp2d cp2d 0 0
vcv1 cv1 0 {vdd}
vcv1b cv1b 0 0
xr1 vdd 0 r1inp r1inn r1refp r1refn r1vicm cv1 cv1b cp1 cp1d cp2 cp2d r1gp r1gn r1outp r1outn ravix_sc1
vr1inp r1inp 0 dc 0.25 ac 0
vr1inn r1inn 0 dc 0.25 ac 0
vr1refp r1refp 0 dc 0.40 ac 0
vr1refn r1refn 0 dc 0.10 ac 0
vr1vicm r1vicm 0 dc 0.25 ac 0
vr1gp r1gp 0 dc 0.25 ac 0
vr1gn r1gn 0 dc 0.25 ac 0
vr1outp r1outp 0 dc 0.30 ac 0
vr1outn r1outn 0 dc 0.30 ac 0
xr2 vdd 0 r2inp r2inn r2refp r2refn r2vicm cv1 cv1b cp1 cp1d cp2 cp2d r2gp r2gn r2outp r2outn ravix_sc2
vr2inp r2inp 0 dc 0.30 ac 0
vr2inn r2inn 0 dc 0.30 ac 0
vr2refp r2refp 0 dc 0.40 ac 0
vr2refn r2refn 0 dc 0.10 ac 0
vr2vicm r2vicm 0 dc 0.25 ac 0
vr2gp r2gp 0 dc 0.25 ac 0
vr2gn r2gn 0 dc 0.25 ac 0
vr2outp r2outp 0 dc 0.30 ac 0
vr2outn r2outn 0 dc 0.30 ac 0
* The shorted Cs2 bottom plates float in p2; 1 Gohm gives them a DC level.
rr2bs xr2.bsp r2vicm 1g

* ARRAY AND SAR COMPARATOR
* The top plates are held by sources with the comparator on them, so the current into each top plate
* gives the capacitance of whatever group a source drives. In the sampling state the top-plate switches
* carry part of it to refcm.
xr3 vdd 0 r3x2p r3x2n r3refp r3refn r3refcm cv1 cv1b r3p1 r3p1 r3en0 r3d5 r3d4 r3d3 r3d2 r3d1 r3d0 r3topp r3topn r3qclk ravix_cdac
xr3c vdd 0 r3topp r3topn r3clk r3q r3qb ravix_sarcomp
vr3x2p r3x2p 0 dc 0.30 ac 0
vr3x2n r3x2n 0 dc 0.30 ac 0
vr3refp r3refp 0 dc 0.40 ac 0
vr3refn r3refn 0 dc 0.10 ac 0
vr3refcm r3refcm 0 dc 0.25 ac 0
vr3topp r3topp 0 dc 0.25 ac 0
vr3topn r3topn 0 dc 0.25 ac 0 180
vr3p1 r3p1 0 0
vr3en0 r3en0 0 0
vr3qclk r3qclk 0 0
vr3clk r3clk 0 0
vr3d5 r3d5 0 0
vr3d4 r3d4 0 0
vr3d3 r3d3 0 0
vr3d2 r3d2 0 0
vr3d1 r3d1 0 0
vr3d0 r3d0 0 0

* REFERENCE DECOUPLING
* The bench script places the modulator's refp decoupling on dec, so the model can size the reference kick.
vdec dec 0 dc 0.40 ac 0


* STARTING GUESS
* Inner nodes of the logic gates, which float in their stacks when cold and cost the first operating point
* about a thousand iterations.
.nodeset v(xr1.xan_net1)={vdd} v(xr1.xan_net2)=0.09 v(xr1.xap_net1)={vdd} v(xr1.xap_net2)=0.89 v(xr2.xan.net2)=0.08
.nodeset v(xr2.xan.net4)={vdd} v(xr2.xap.net2)=0.89 v(xr2.xap.net4)={vdd} v(xr3.xb0h.net1)={vdd} v(xr3.xb0l.net1)={vdd}
.nodeset v(xr3.xb1h.net1)={vdd} v(xr3.xb1l.net1)={vdd} v(xr3.xb2h.net1)={vdd} v(xr3.xb2l.net1)={vdd} v(xr3.xb3h.net1)={vdd}
.nodeset v(xr3.xb3l.net1)={vdd} v(xr3.xb4h.net1)={vdd} v(xr3.xb4l.net1)={vdd} v(xr3.xb5h.net1)={vdd} v(xr3.xb5l.net1)={vdd}
.nodeset v(xr3.xgh.net2)=0 v(xr3.xgh.net4)={vdd} v(xr3.xgl.net2)=0.08 v(xr3.xgl.net4)={vdd} v(xr3.xs0.net2)=0.07
.nodeset v(xr3.xs0.net3)=0 v(xr3.xt0.net1)=0.07 v(xr3c.xnandq.net1)=0 v(xr3c.xnandqb.net1)={vdd-0.16} v(r3q)=0 v(r3qb)={vdd}

.control
set noaskquit
let fcap = 2*pi*1e6
let vsup = @vdd[dc]
set vsupply = "$&vsup"

* SAMPLING PHASE: INPUT CAPACITORS
* Cs1 and Cs2 from the input to vicm, one side at a time because vicm is shared
alter vr1inp acmag=1
alter vr2inp acmag=1
ac lin 1 1meg 1meg
let cs1p_in = mag(i(vr1vicm))/fcap
let cs2p_in = mag(i(vr2vicm))/fcap
print cs1p_in cs2p_in
alter vr1inp acmag=0
alter vr2inp acmag=0
alter vr1inn acmag=1
alter vr2inn acmag=1
ac lin 1 1meg 1meg
let cs1n_in = mag(i(vr1vicm))/fcap
let cs2n_in = mag(i(vr2vicm))/fcap
print cs1n_in cs2n_in
alter vr1inn acmag=0
alter vr2inn acmag=0

* INTEGRATION PHASE: DAC AND INTEGRATING CAPACITORS
alter vcp1 dc=0
alter vcp1d dc=0
alter vcp2 dc=$vsupply
alter vcp2d dc=$vsupply
alter vr1refp acmag=1
alter vr1refn acmag=1
alter vr2refp acmag=1
alter vr2refn acmag=1
ac lin 1 1meg 1meg
let cs1p_dac = mag(i(vr1gn))/fcap
let cs1n_dac = mag(i(vr1gp))/fcap
let cd2p = mag(i(vr2gn))/fcap
let cd2n = mag(i(vr2gp))/fcap
print cs1p_dac cs1n_dac cd2p cd2n
alter vr1refp acmag=0
alter vr1refn acmag=0
alter vr2refp acmag=0
alter vr2refn acmag=0
alter vr1outp acmag=1
alter vr1outn acmag=1
alter vr2outp acmag=1
alter vr2outn acmag=1
ac lin 1 1meg 1meg
let ci1p = mag(i(vr1gn))/fcap
let ci1n = mag(i(vr1gp))/fcap
let ci2p = mag(i(vr2gn))/fcap
let ci2n = mag(i(vr2gp))/fcap
print ci1p ci1n ci2p ci2n
alter vr1outp acmag=0
alter vr1outn acmag=0
alter vr2outp acmag=0
alter vr2outn acmag=0

* ARRAY IN CYCLE 0: SAMPLING STATE
* en0 and p1 high with qclk low: every group on x2, the top plates on refcm
alter vr3en0 dc=$vsupply
alter vr3p1 dc=$vsupply
alter vr3x2p acmag=1
ac lin 1 1meg 1meg
let cx2p = mag(i(vr3topp) + i(vr3refcm))/fcap
print cx2p
alter vr3x2p acmag=0
alter vr3x2n acmag=1
ac lin 1 1meg 1meg
let cx2n = mag(i(vr3topn) + i(vr3refcm))/fcap
print cx2n
alter vr3x2n acmag=0

* ARRAY CONVERTING
* Code 0 puts every p-side group on refn and every n-side group on refp. Each code bit then moves one group
* on each side, and the gamma groups sit on refcm.
alter vr3en0 dc=0
alter vr3p1 dc=0
alter vr3refp acmag=1
alter vr3refn acmag=1
ac lin 1 1meg 1meg
let array_p = mag(i(vr3topp))/fcap
let array_n = mag(i(vr3topn))/fcap
print array_p array_n
alter vr3refn acmag=0
alter vr3d5 dc=$vsupply
ac lin 1 1meg 1meg
let b5p = mag(i(vr3topp))/fcap
let b5n = mag(i(vr3topn))/fcap
print b5p b5n
alter vr3d5 dc=0
alter vr3d4 dc=$vsupply
ac lin 1 1meg 1meg
let b4p = mag(i(vr3topp))/fcap
let b4n = mag(i(vr3topn))/fcap
print b4p b4n
alter vr3d4 dc=0
alter vr3d3 dc=$vsupply
ac lin 1 1meg 1meg
let b3p = mag(i(vr3topp))/fcap
let b3n = mag(i(vr3topn))/fcap
print b3p b3n
alter vr3d3 dc=0
alter vr3d2 dc=$vsupply
ac lin 1 1meg 1meg
let b2p = mag(i(vr3topp))/fcap
let b2n = mag(i(vr3topn))/fcap
print b2p b2n
alter vr3d2 dc=0
alter vr3d1 dc=$vsupply
ac lin 1 1meg 1meg
let b1p = mag(i(vr3topp))/fcap
let b1n = mag(i(vr3topn))/fcap
print b1p b1n
alter vr3d1 dc=0
alter vr3d0 dc=$vsupply
ac lin 1 1meg 1meg
let b0p = mag(i(vr3topp))/fcap
let b0n = mag(i(vr3topn))/fcap
print b0p b0n
alter vr3d0 dc=0
alter vr3refp acmag=0
alter vr3refcm acmag=1
ac lin 1 1meg 1meg
let gammap = mag(i(vr3topp))/fcap
let gamman = mag(i(vr3topn))/fcap
print gammap gamman
alter vr3refcm acmag=0

* TOP PLATES
* Both top plates driven in opposite phase, as the residue moves them, with every bottom plate held
alter vr3topp acmag=1
alter vr3topn acmag=1
ac lin 1 1meg 1meg
let top_p = mag(i(vr3topp))/fcap
let top_n = mag(i(vr3topn))/fcap
print top_p top_n
alter vr3topp acmag=0
alter vr3topn acmag=0

* DECOUPLING
alter vdec acmag=1
ac lin 1 1meg 1meg
let decoupling = mag(i(vdec))/fcap
print decoupling
.endc
.end
