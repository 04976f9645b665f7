* trim_mc: trim DAC steps under mismatch, one sample a run
* ==============================================================================================
* trim_mc.sp  largest trim step of one mismatch sample
* ==============================================================================================
.include ../spice/lim_chain.spice
.include fixture_chain.inc
.control
set noaskquit
op
let vsup = v(vdd)
set vsup = "$&vsup"

* ---- centring inputs of the two end codes ----------------------------------------------------
* Sweeps of one side of the source; the line between the two places every other code's input.
save sp sn op on op1 on1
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

* ---- stage 1's gain at mid code ---------------------------------------------------------------
* From a 0.1 mV step of the input beside the centring line (below), both sides of the source
* moving so that the common mode stays put. The input sits 3 mV aside of the line, where the later
* stages limit and each op converges in fewer steps; stage 1 is linear there, and a constant
* offset leaves the steps alone. Every code sits within a few steps of that line, so this gain
* scales only a code's distance from it, a step's part beside the mean.
set dvin  = 0.1m
set aside = 3m
foreach k 6 5 4 3 2 1 0
  let level = $vsup * (1 - (floor(64 / 16) gt $k))
  alter vt{$k} dc = level
end
foreach k 3 2 1 0
  let bit = floor(64 / 2^$k) - 2 * floor(64 / 2^($k + 1))
  let level = $vsup * (1 - bit)
  alter vb{$k} dc = level
end
let line = ($centre0) + (($centre127) - ($centre0)) * 64 / 127 + $aside
set line = "$&line"
let vn = -($line) / 2
let vp = ($line) / 2
alter vdn dc = vn
alter vdp dc = vp
op
let out0 = v(op1) - v(on1)
let vid0 = v(sp) - v(sn)
set out0 = "$&out0"
set vid0 = "$&vid0"
let vp = ($line) / 2 + $dvin
alter vdp dc = vp
op
let gain = (v(op1) - v(on1) - ($out0)) / (v(sp) - v(sn) - ($vid0))
set gain = "$&gain"

* ---- centring at the codes that hold every distinct step -------------------------------------
* At each code the input sits 3 mV aside of the line. Stage 1's output op1 - on1 there, over
* stage 1's gain, is the code's distance from that line, so the code's own centring is the line
* less that distance, up to one constant for every code. The binary bits step alike in every
* segment, so codes 0 to 16 hold every step inside a segment and the first unary one; the other
* six unary steps are at codes 31 to 32, ..., 111 to 112. Each op opens a new plot, so values
* are carried in variables.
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
  let line = ($centre0) + (($centre127) - ($centre0)) * $c / 127 + $aside
  let vn   = -line / 2
  let vp   = line / 2
  alter vdn dc = vn
  alter vdp dc = vp
  op
  let vtrim = v(sp) - v(sn) - (v(op1) - v(on1)) / ($gain)
  let odd   = $c - 2 * floor($c / 2)
  if ($c gt 0) and (($c le 16) or (odd eq 0))
    let step = vtrim - ($prev)
    set steps = ( $steps "$&step" )
    let below = $c - 1
    set lower = ( $lower "$&below" )
  end
  if $c eq 0
    set first = "$&vtrim"
  end
  set prev = "$&vtrim"
end
set last = $prev

* ---- steps in units of the mean step ---------------------------------------------------------
let mean = (($last) - ($first)) / 127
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
let mean_uv = 1e6 * mean
echo "steps counted: $index, largest from code $step_max_code"

let lsb_mv      = 1000 * abs(($centre0) - ($centre127)) / 127
let step_max_mv = step_max_lsb * lsb_mv
print mean_uv lsb_mv step_max_lsb step_min_lsb dnl_abs_lsb step_max_mv
.endc
.end
