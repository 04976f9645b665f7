* Siatrim chain noise bench
* ==============================================================================================
* noise.sp  input-referred noise density of the chain at 2 MHz
* ==============================================================================================
* The chain after in_sw as in chain_ac (trim DAC at mid code, slicer and cmp_sa on stage 6). The
* output density of op - on is referred to the input by the differential gain at 2 MHz. vn_nv
* includes the two 1 kohm source resistors; vn_rs_nv is their own part, vn_ip_nv what is left.
.options sparse
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op

* ---- output density, with each generator's part ----------------------------------------------
noise v(op,on) vdp lin 1 2e6 2e6 1
setplot noise1
let out_total = onoise_spectrum
let out_rs    = sqrt(onoise_rsp^2 + onoise_rsn^2)

* ---- differential gain at the same frequency -------------------------------------------------
ac lin 1 2e6 2e6
let gain = abs(v(op) - v(on))
let gain_db = db(gain)

let vn_nv    = 1e9 * noise1.out_total / gain
let vn_rs_nv = 1e9 * noise1.out_rs / gain
let vn_ip_nv = sqrt(vn_nv^2 - vn_rs_nv^2)
print gain_db vn_nv vn_rs_nv vn_ip_nv
.endc
.end
