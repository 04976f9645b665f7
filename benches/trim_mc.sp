* trim_mc: trim DAC steps under mismatch, one sample a run
* ==============================================================================================
* trim_mc.sp  largest trim step and mirror gain of one mismatch sample
* ==============================================================================================
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op
let vsup = v(vdd)
set vsup = "$&vsup"

* ---- mirror gain at mid code -----------------------------------------------------------------
let iu_na       = 1e9 * @n.xdac.xmu0.nsg13_lv_nmos[ids] / 16
let ib_ua       = 1e6 * @n.xdac.xmref.nsg13_lv_nmos[ids]
let mirror_gain = iu_na / (1000 * ib_ua / 324)
set mirror_gain = "$&mirror_gain"

* ---- mean step referred to the input ---------------------------------------------------------
* Centring inputs of the two end codes from sweeps of one side of the source; the sample's mean
* step in mV is their distance over 127 codes.
save sp sn op on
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
  meas dc centre when vout=0
  set centre{$c} = "$&centre"
end

* ---- trim current at the codes that hold every distinct step ---------------------------------
* Current that the DAC draws from on1 less that from op1, from its steering switches, at the
* chain's operating point with the input at zero; the chain's gain cancels in its steps. The
* binary bits step alike in every segment, so codes 0 to 16 hold every step inside a segment
* and the first unary one; the other six unary steps are at codes 31 to 32, ..., 111 to 112.
* Each op opens a new plot, so values are carried in variables.
set prev  = 0
set steps = ( )
set lower = ( )
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127
  foreach k 6 5 4 3 2 1 0
    let level = $vsup * (1 - (floor($c / 16) gt $k))
    alter vt{$k} dc = level
  end
  foreach k 3 2 1 0
    let bit = floor($c / 2^$k) - 2 * floor($c / 2^($k + 1))
    let level = $vsup * (1 - bit)
    alter vb{$k} dc = level
  end
  op
  let ion = 0
  let iop = 0
  foreach e u0 u1 u2 u3 u4 u5 u6 b3 b2 b1 b0 h
    let ion = ion + @n.xdac.xms{$e}n.nsg13_lv_nmos[ids]
    let iop = iop + @n.xdac.xms{$e}p.nsg13_lv_nmos[ids]
  end
  let itrim = ion - iop
  let odd = $c - 2 * floor($c / 2)
  if ($c gt 0) and (($c le 16) or (odd eq 0))
    let step = itrim - $prev
    set steps = ( $steps "$&step" )
    let below = $c - 1
    set lower = ( $lower "$&below" )
  end
  if $c eq 0
    set first = "$&itrim"
  end
  set prev = "$&itrim"
end
set last = $prev

* ---- steps in units of the mean step ---------------------------------------------------------
let mean = ($last - $first) / 127
let step_max_lsb = 0
let step_min_lsb = 1e9
set step_max_code = none
set index = 0
foreach step $steps
  let index = $index + 1
  set index = "$&index"
  let size = $step / mean
  if size > step_max_lsb
    let step_max_lsb = size
    set step_max_code = $lower[$index]
  end
  if size < step_min_lsb
    let step_min_lsb = size
  end
end
let dnl_abs_lsb = step_max_lsb - 1
if 1 - step_min_lsb > dnl_abs_lsb
  let dnl_abs_lsb = 1 - step_min_lsb
end
let mean_na = 1e9 * mean
echo "steps counted: $index, largest from code $step_max_code"

let mirror_gain = $mirror_gain
let lsb_mv      = 1000 * abs($centre0 - $centre127) / 127
let step_max_mv = step_max_lsb * lsb_mv
print mirror_gain mean_na lsb_mv step_max_lsb step_min_lsb dnl_abs_lsb step_max_mv
.endc
.end
