junction capacitance of ring devices at the operating point
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vbp vbp 0 {0.45*vdd}
Vbn vbn 0 {0.55*vdd}
Vin in 0 0
Vd4 d4 0 {vdd}
Vd4b d4b 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}

* one ring cell with its bank, bit 4 on, output high
Xc in out vbp vbn vdd 0 mdll_csinv
Xb out lo lo lo lo d4 hi hi hi hi d4b vdd 0 mdll_capbank
.options rshunt=1e10
.control
op
let jc_cell_nsw_drain_ff = @n.xc.nnw[cjdt]*1e15
let jc_cell_psw_drain_ff = @n.xc.npw[cjdt]*1e15
let jc_bank_bit4_drain_ff = @n.xb.ns4n[cjst]*1e15
print jc_cell_nsw_drain_ff jc_cell_psw_drain_ff jc_bank_bit4_drain_ff
.endc
.end
