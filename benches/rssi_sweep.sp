* Siatrim rssi sweep bench
* ==============================================================================================
* rssi_sweep.sp  rssi over a schedule of the tone's levels
* ==============================================================================================
* The chain is centred as in chain_ac and set dc_above over its centre. The command bench adds
* vamp, the tone's peak level against time (a PWL stepped at the tone's zero crossings: the 3 dB
* staircase, or the 20 dB steps), tstop and dc_above. Only rssi and the level are kept.
.include fixture_rssi.inc

* A relative tolerance of 1e-3 halves the run's time against the project's 1e-4; on a trial run
* the level means moved by under 0.4 mV, ripple and settling by under 0.02 dB. At that tolerance
* a 10 ns largest step stopped the transient at ss_0C_1v08 (time step too small on node iref), so
* the largest step is 5 ns.
.options reltol=1e-3

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op

* ---- coarse: vdp alone -------------------------------------------------------------------------
alter vdn dc = 0
dc vdp -30m 30m 0.2m
let vout   = v(op) - v(on)
let coarse = 1
meas dc coarse when vout=0
set coarse_found = "$&coarse"

* ---- fine: both sides about the coarse centre --------------------------------------------------
let vn    = -coarse / 2
let start = coarse / 2 - 0.4m
let stop  = coarse / 2 + 0.4m
set vn_fine = "$&vn"
alter vdn dc = vn
dc vdp $&start $&stop 4u
let vout = v(op) - v(on)
let vdp_fine = 1
meas dc vdp_fine when vout=0
set vdp_found = "$&vdp_fine"

* ---- the levels, dc_above over the centre -------------------------------------------------------
if $coarse_found > 0.5
  echo "Error: rssi_sweep: no coarse centre between -30 and 30 mV"
else
  if $vdp_found > 0.5
    echo "Error: rssi_sweep: no fine centre about the coarse one"
  else
    let vin_centre_mv = 1e3 * (($vdp_found) - ($vn_fine))
    echo "vin_centre_mv = $&vin_centre_mv"
    let vdp_set = ($vdp_found) + dc_above
    alter vdp dc = vdp_set
    save rssi amp
    tran 2n $&tstop 0 5n
    wrdata sweep.txt rssi amp
  end
end
.endc
.end
