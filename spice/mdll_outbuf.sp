* mdll_outbuf: output buffer, fb to ck_out (20 fF), non-inverting.
* Four inverters tapered by about 2.8 (4, 12, 32, 80 fins a side): the first
* stage loads the ring's fb node with 4+4 fins only (about 0.35 fF), the last
* drives 20 fF with edges of about 10 ps at tt. Every stage has equal NMOS and
* PMOS fins except the first, whose PMOS is one fin larger: the first stage
* sees the ring's slow edges (20-80 % in 30-50 ps), so its switching
* threshold sets the duty cycle; 4 N : 5 P puts it at vdd/2 (rvt PMOS gives
* about 0.9x the NMOS current a fin). Later stages see fast edges, where a
* small threshold error costs little duty. Switching devices >= 4 fins (DR-7).
.subckt mdll_outbuf in out vdd vss
Np1 s1 in vdd vdd pmos_rvt l=20n nfin=5 $ first stage: light load on fb; 5 P : 4 N for a threshold at vdd/2 under slow edges
Nn1 s1 in vss vss nmos_rvt l=20n nfin=4 $ 4 fins: least switching device size (DR-7, duty mismatch)
Np2 s2 s1 vdd vdd pmos_rvt l=20n nfin=12 $ taper about 3
Nn2 s2 s1 vss vss nmos_rvt l=20n nfin=12
Np3 s3 s2 vdd vdd pmos_rvt l=20n nfin=32 $ taper about 2.7
Nn3 s3 s2 vss vss nmos_rvt l=20n nfin=32
Np4 out s3 vdd vdd pmos_rvt l=20n nfin=80 $ output: 80 fins against 20 fF (about 230 fin pairs of gate), fanout about 3
Nn4 out s3 vss vss nmos_rvt l=20n nfin=80
Cw1 in 0 {cwire}
Cw2 out 0 {cwire}
Cw3 s1 0 {cwire}
Cw4 s2 0 {cwire}
Cw5 s3 0 {cwire}
.ends mdll_outbuf
