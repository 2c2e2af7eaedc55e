moscap: gate capacitance of the loop filter's MOS capacitor unit over the window
.include header.spice
Vdd vdd 0 {vdd}

* one NMOS unit at each window level: gate on vc, source, drain and body on vss
Vl gl 0 dc {0.35*vdd} ac 1
Vm gm 0 dc {0.475*vdd} ac 1
Vh gh 0 dc {0.60*vdd} ac 1
Nl 0 gl 0 0 nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u
Nm 0 gm 0 0 nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u
Nh 0 gh 0 0 nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u

* the PMOS unit to vdd beside it, for the complementary form
Vpl pl 0 dc {0.35*vdd} ac 1
Vpm pm 0 dc {0.475*vdd} ac 1
Vph ph 0 dc {0.60*vdd} ac 1
Npl vdd pl vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u
Npm vdd pm vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u
Nph vdd ph vdd vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=0.918u pdej=0.918u

.control
set noaskquit
op
let il = -i(vl)*1e12
let ih = -i(vh)*1e12
echo "moscap_gate_leak_vl_pa = $&il"
echo "moscap_gate_leak_vh_pa = $&ih"
let pil = -i(vpl)*1e12
let pih = -i(vph)*1e12
echo "moscap_pmos_gate_leak_vl_pa = $&pil"
echo "moscap_pmos_gate_leak_vh_pa = $&pih"

* read C from each source's reactive current at 1 MHz
ac lin 1 1meg 1meg
let cl = abs(imag(i(vl)))/(2*pi*1e6)*1e15
let cm = abs(imag(i(vm)))/(2*pi*1e6)*1e15
let ch = abs(imag(i(vh)))/(2*pi*1e6)*1e15
let pl = abs(imag(i(vpl)))/(2*pi*1e6)*1e15
let pm = abs(imag(i(vpm)))/(2*pi*1e6)*1e15
let ph = abs(imag(i(vph)))/(2*pi*1e6)*1e15
echo "moscap_unit_nfin = 16"
echo "moscap_unit_l_nm = 20"
echo "moscap_c_vl_ff = $&cl"
echo "moscap_c_vm_ff = $&cm"
echo "moscap_c_vh_ff = $&ch"
echo "moscap_pmos_c_vl_ff = $&pl"
echo "moscap_pmos_c_vm_ff = $&pm"
echo "moscap_pmos_c_vh_ff = $&ph"
.endc
.end
