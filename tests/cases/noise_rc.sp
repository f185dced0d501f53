Lone resistor on 2 pF, noise across the capacitor
.option sparse
.temp 27
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 2p
.control
noise v(out) v1 dec 20 1 STOP
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
