* in_sw cell bench
* ==============================================================================================
* in_sw_tb.sp  on-resistance and settling of in_sw
* ==============================================================================================
* On-resistance of each transmission gate at 0.3/0.4/0.5 V, then the settling of
* ip-in when cal toggles, with 1 kohm source resistors and the first stage's PMOS pair as load.
* Corner set by the model lines below.
* models begin
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
* models end
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/xschem/in_sw.spice
.param vin=0.4 calv=0 tr=0
Vdd vdd 0 {vdd}
* cal and calb from kit buffers on vdd, as in the chip (DC level, or a PWL edge in the transient)
Vcalin calin 0 pwl(0 {calv*vdd} 1u {calv*vdd} 1.001u {(1-calv)*vdd} 2u {(1-calv)*vdd} 2.001u {calv*vdd})
Vcalbin calbin 0 pwl(0 {(1-calv)*vdd} 1u {(1-calv)*vdd} 1.001u {calv*vdd} 2u {calv*vdd} 2.001u {(1-calv)*vdd})
Xb1 cal calin vdd 0 sg13g2_buf_1
Xb2 calb calbin vdd 0 sg13g2_buf_1
* ---- copy A: DC on-resistance; ip/in forced 1 mV away from the input side ----
Vinp inp 0 {vin}
Vinn inn 0 {vin}
Vcm vcm 0 {vin}
Vip ip 0 {vin+1m}
Vin in 0 {vin-1m}
XA vdd 0 inp inn vcm cal calb ip in in_sw
* ---- copy B: transient; 1 kohm sources, +-2.5 mV around vin, vcm from a 20 kohm source
*      (the lim_bias replica's output resistance), PMOS pair gates of stage 1 as load ----
Vsp sp 0 {vin+2.5m}
Vsn sn 0 {vin-2.5m}
Rsp sp tinp 1k
Rsn sn tinn 1k
Vcm2 cm2 0 {vin}
Rcm2 cm2 tvcm 20k
XB vdd 0 tinp tinn tvcm cal calb tip tin in_sw
Itail vdd tail 10u
XMl1 d1 tip tail tail sg13_lv_pmos w=8u l=0.4u ng=2
XMl2 d2 tin tail tail sg13_lv_pmos w=8u l=0.4u ng=2
XMd1 d1 d1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMd2 d2 d2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
.control
set wr_singlescale
let rmax = 0
foreach c 0 1
 foreach v 0.3 0.4 0.5
  alterparam vin=$v
  alterparam calv=$c
  reset
  op
  let rp = 1m/abs(i(vip))
  let rn = 1m/abs(i(vin))
  let mis = 100*(rp-rn)/rn
  if $c = 0
    echo "Ron series inp-ip / inn-in at $v V: $&rp / $&rn ohm (mismatch $&mis %)"
  else
    echo "Ron shunt ip-vcm / in-vcm at $v V: $&rp / $&rn ohm (mismatch $&mis %)"
    let rp = 0
    let rn = 0
  end
  if rp > rmax
    let rmax = rp
  end
  if rn > rmax
    let rmax = rn
  end
 end
end
echo "series_ron_max_ohm = $&rmax"
* transient: cal = 1 (tied to vcm) until 1 us, cal = 0 (signal) until 2 us, then cal = 1 again
alterparam calv=1
alterparam vin=0.4
reset
tran 0.1n 3u 0 0.1n
let vd = (v(tip)-v(tin))*1000
meas tran vd_sig find vd at=1.95u
meas tran vd_cal find vd at=0.95u
meas tran vd_cal2 find vd at=2.95u
meas tran vd_pk max vd from=1u to=1.1u
meas tran vd_pk2 max vd from=2u to=2.1u
meas tran vd_mn2 min vd from=2u to=2.1u
meas tran vcm_pk max v(tip) from=1u to=1.1u
let tol = 0.01*vd_sig
let lo = vd_sig - tol
let hi = vd_sig + tol
meas tran t_in when vd=lo cross=last from=1u to=1.9u
meas tran t_out when vd=tol cross=last from=2u to=2.9u
let ts_in = (t_in - 1.0e-6)*1e9
let ts_out = (t_out - 2.0e-6)*1e9
echo "settling to 1 % after cal falls (ns): $&ts_in ; after cal rises (ns): $&ts_out"
echo "ip-in (mV): in cal $&vd_cal, signal $&vd_sig, back in cal $&vd_cal2 ; peak after cal falls $&vd_pk, after cal rises $&vd_pk2 / $&vd_mn2"
.endc
.end
