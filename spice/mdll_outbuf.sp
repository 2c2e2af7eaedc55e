* mdll_outbuf: output buffer, fb to ck_out
.subckt mdll_outbuf in out vdd vss
Np1 s1 in vdd vdd pmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=0.324u pdej=0.324u $ first stage, 10 fins on fb: threshold near 0.45 vdd (note 91-duty-buffer-threshold)
Nn1 s1 in vss vss nmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=0.324u pdej=0.324u $ lvt, not more fins, lowers the threshold without loading fb; 5 fins against vt mismatch (DR-7)
Np2 s2 s1 vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u $ taper about 3
Nn2 s2 s1 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=0.702u pdej=0.702u
Np3 s3 s2 vdd vdd pmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.782u pdej=1.782u $ taper about 2.7
Nn3 s3 s2 vss vss nmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=1.782u pdej=1.782u
Np4 out s3 vdd vdd pmos_rvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.374u pdej=4.374u $ output: 80 fins against 20 fF (about 230 fin pairs of gate), fanout about 3
Nn4 out s3 vss vss nmos_rvt l=20n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=4.374u pdej=4.374u
Cw1 in 0 {cwire}
Cw2 out 0 {cwire}
Cw3 s1 0 {cwire}
Cw4 s2 0 {cwire}
Cw5 s3 0 {cwire}
.ends mdll_outbuf
