* Siatrim trim bench
* ==============================================================================================
* trim.sp  centring input of the chain at every trim code
* ==============================================================================================
* For each code 0..127 (cal = 0, so the half-unit rounding cell sits on on1 as in operation), a DC
* sweep of the source finds the input vid that makes op = on. The deck writes trim.txt (code, vid,
* op - on); benches/trim_post.py takes the crossings and prints span_mv and step_mv.
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f trim.txt
op
let vsup = v(vdd)
set vsup = "$&vsup"
save sp sn op on

* ---- windows from the two full-scale codes ---------------------------------------------------
* Only vdp moves in these two coarse sweeps, so the common mode shifts by vid/2; they place the
* fine windows and are not written.
foreach c 0 127
  foreach k 6 5 4 3 2 1 0
    let level = $vsup * (1 - (floor($c / 16) gt $k))
    alter vt{$k} dc = level
  end
  foreach k 3 2 1 0
    let bit = floor($c / 2^$k) - 2 * floor($c / 2^($k + 1))
    let level = $vsup * (1 - bit)
    alter vb{$k} dc = level
  end
  alter vdn dc = 0
  dc vdp -60m 60m 0.3m
  let vout = v(op) - v(on)
  meas dc coarse_centre when vout=0
  set coarse{$c} = "$&coarse_centre"
end

* ---- every code: a fine sweep around the line between the ends -------------------------------
* Both sides of the source move, vdn held at -centre/2 and vdp swept about +centre/2, so the common
* mode stays within 0.2 mV of vcm.
set c = 0
while $c < 128
  foreach k 6 5 4 3 2 1 0
    let level = $vsup * (1 - (floor($c / 16) gt $k))
    alter vt{$k} dc = level
  end
  foreach k 3 2 1 0
    let bit = floor($c / 2^$k) - 2 * floor($c / 2^($k + 1))
    let level = $vsup * (1 - bit)
    alter vb{$k} dc = level
  end
  let centre = $coarse0 + ($coarse127 - $coarse0) * $c / 127
  let vn     = -centre / 2
  let start  = centre / 2 - 0.4m
  let stop   = centre / 2 + 0.4m
  alter vdn dc = vn
  dc vdp $&start $&stop 25u
  let code = 0 * v(sp) + $c
  let vid  = v(sp) - v(sn)
  let vout = v(op) - v(on)
  wrdata trim.txt code vid vout
  let next = $c + 1
  set c = "$&next"
end
echo "trim.txt written"
.endc
.end
