* cmp_sa_cell: input offset of the drawn comparator through its filter
* ==============================================================================================
* cmp_sa_cell.sp  offset of cmp_sa alone, as in calibration
* ==============================================================================================
* The comparator reads its inputs through the filter (cal high), as the search does. Each side
* is driven through 10 kohm, the sixth stage's output resistance, about lim_bias's vcm, the
* replica of a stage's output common mode. The clock comes through the logic's sg13g2_buf_4 with
* 2 ns edges at the input, cal through its sg13g2_buf_2, and q drives an sg13g2_buf_1 and 5 fF,
* the logic's input buffer and its wire.
*
* The offset is found by bisection of the differential input over +-16 mV to 31 uV, one
* transient a step: two decisions at that input, read after the second (the first after the
* operating point is a warm-up). The figure is the input ip - in at which q changes, in mV.
* Through the filter it is the comparator's own offset over the window's gain, as the chain
* sees it.
.include ../build/xschem/lim_bias.spice

* trtol=1: with the default the timestep grows to 3 ns on the release delay's slow edge, and a
* Newton step there can land the held set-reset latch in its other state
.options trtol=1

vdd vdd 0 {vdd}
vss vss 0 0

* ---- common mode ------------------------------------------------------------------------------
iref vdd iref dc 10u
rref vdd iref 10meg
xbias vdd vss iref vss ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 ibdac ibsl vcm lim_bias

* ---- differential source, 10 kohm a side ---------------------------------------------------------
ecm scm 0 vcm 0 1
vdp sp scm dc 0
vdn sn scm dc 0
rsp sp ip 10k
rsn sn in 10k

* ---- logic inputs through kit cells -------------------------------------------------------------
* clk rises at 300 ns + k 500 ns and falls 250 ns later
vck ckin 0 pulse(0 {vdd} 300n 2n 2n 248n 500n)
xbck clk ckin vdd vss sg13g2_buf_4
vcl calin 0 {vdd}
xbcl cal calin vdd vss sg13g2_buf_2

* ---- comparator and its load ------------------------------------------------------------------------
xcmp vdd vss ip in clk cal q cmp_sa
xbq qbuf q vdd vss sg13g2_buf_1
cq q 0 5f

.control
set noaskquit
save v(q) v(vdd) v(vcm)

* ---- bisection: the ends first, then the middle of the bracket ----------------------------------
set low = -16e-3
set high = 16e-3
set step = 0
while $step < 12
  if $step = 0
    let vd = $low
  else
    if $step = 1
      let vd = $high
    else
      let vd = ($low + $high) / 2
    end
  end
  let half = vd / 2
  let halfn = -vd / 2
  alter vdp dc = half
  alter vdn dc = halfn
  tran 1n 0.9u
  let vh = 0.5 * v(vdd)[0]
  meas tran qend find v(q) at=0.85u
  meas tran vcm_v find v(vcm) at=0.85u
  let qn = qend gt vh
  set qn = "$&qn"
  set vd = "$&vd"
  if $step = 0
    set qlow = $qn
  else
    if $step = 1
      set qhigh = $qn
    else
      if $qn = $qlow
        set low = $vd
      else
        set high = $vd
      end
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* ---- figures ----------------------------------------------------------------------------------------
if $qlow = $qhigh
  echo "Error: cmp_sa_cell: q is $qlow at both -16 mV and +16 mV, no threshold between"
else
  let offset_mv = 1e3 * ($low + $high) / 2
  let vcm_mv = 1e3 * vcm_v
  echo "offset_mv = $&offset_mv"
  echo "q_at_minus_16mv = $qlow"
  echo "common_mode_mv = $&vcm_mv"
end
.endc
.end
