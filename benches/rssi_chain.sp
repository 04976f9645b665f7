* Siatrim rssi chain bench
* ==============================================================================================
* rssi_chain.sp  centring input, gain, bandwidth and output noise of the chain with its rssi
* ==============================================================================================
* The chain is centred as in chain_ac, then set 0.15 mV above its centre (the rssi sweep's DC
* input). There, .ac gives the gain and bandwidth with the detectors in place and .noise the
* output noise of op - on from 1 kHz to 1 GHz, the 1 kohm source resistors included. The command
* bench adds dc_above.
.options sparse
.include fixture_rssi.inc
vamp amp 0 dc 0
.control
set noaskquit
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

* ---- gain, bandwidth and noise at the rssi bench's DC input ------------------------------------
if $coarse_found > 0.5
  echo "Error: rssi_chain: no coarse centre between -30 and 30 mV"
else
  if $vdp_found > 0.5
    echo "Error: rssi_chain: no fine centre about the coarse one"
  else
    let vdp_set = ($vdp_found) + dc_above
    alter vdp dc = vdp_set
    op
    let vin_centre_mv = 1e3 * (($vdp_found) - ($vn_fine))
    let vout_dc_mv = 1e3 * (v(op) - v(on))
    echo "vin_centre_mv = $&vin_centre_mv"
    echo "vout_dc_mv = $&vout_dc_mv"
    ac dec 20 1e4 1e9
    let adiff = v(op) - v(on)
    let g = db(adiff)
    meas ac gain_db find g at=1e5
    meas ac gain_tone_db find g at=2e6
    let gn = g - gain_db + 3
    meas ac bw_hz when gn=0 fall=1
    noise v(op,on) vdp dec 20 1e3 1e9
    let out_noise_uv = 1e6 * onoise_total
    echo "out_noise_uv = $&out_noise_uv"
  end
end
.endc
.end
