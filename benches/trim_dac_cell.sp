* trim_dac_cell: mirror gain and steps of the drawn trim DAC alone
* ==============================================================================================
* trim_dac_cell.sp  the DAC's currents into on1 and op1 code by code
* ==============================================================================================

vdd vdd 0 {vdd}
vss vss 0 0

* ---- ib: the 10 uA of lim_bias's ibdac, with an output resistance ---------------------------
iib vdd nib dc 10u
rib vdd nib 10meg
vsib nib ib dc 0

* ---- op1 and on1 at the chain's level -------------------------------------------------------
* The first stage's outputs sit near 0.43 and 0.38 V at 1.08 V (0 and 85 C), 0.37 V at 1.2 V and
* 0.34 and 0.28 V at 1.32 V (chain_op1 on the schematic chain, run sim-op): the line through the
* means of each supply is within 30 mV of all five. The 1 kohm a side stands for the stage's load,
* whose diodes are near 3 kohm.
.param level = {0.37 - 0.39 * (vdd - 1.2)}
vop1 nop1 0 dc {level}
von1 non1 0 dc {level}
rop1 nop1 op1 1k
ron1 non1 on1 1k

* ---- code lines through kit inverters, limiting mode, no kick ---------------------------------
vt6 nt6 0 dc {vdd}
vt5 nt5 0 dc {vdd}
vt4 nt4 0 dc {vdd}
vt3 nt3 0 dc {vdd}
vt2 nt2 0 dc {vdd}
vt1 nt1 0 dc {vdd}
vt0 nt0 0 dc {vdd}
vb3 nb3 0 dc {vdd}
vb2 nb2 0 dc {vdd}
vb1 nb1 0 dc {vdd}
vb0 nb0 0 dc {vdd}
xit6 t6 nt6 vdd vss sg13g2_inv_1
xit5 t5 nt5 vdd vss sg13g2_inv_1
xit4 t4 nt4 vdd vss sg13g2_inv_1
xit3 t3 nt3 vdd vss sg13g2_inv_1
xit2 t2 nt2 vdd vss sg13g2_inv_1
xit1 t1 nt1 vdd vss sg13g2_inv_1
xit0 t0 nt0 vdd vss sg13g2_inv_1
xib3 b3 nb3 vdd vss sg13g2_inv_1
xib2 b2 nb2 vdd vss sg13g2_inv_1
xib1 b1 nb1 vdd vss sg13g2_inv_1
xib0 b0 nb0 vdd vss sg13g2_inv_1
xtlc cal vdd vss sg13g2_tielo
xtlk kick vdd vss sg13g2_tielo

xdac vdd vss op1 on1 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 cal kick ib trim_dac

* ---- codes that hold every distinct step -----------------------------------------------------
* One line a code for benches/trim_dac_post.py: the currents drawn from on1, op1 and ib. The
* binary bits step alike in every segment, so codes 0 to 16 hold every step inside a segment and
* the first unary one; the other six unary steps are at 31 to 32, ..., 111 to 112.
.control
set noaskquit
op
let vsup = v(vdd)
set vsup = "$&vsup"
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
  let ion = -i(von1)
  let iop = -i(vop1)
  let iib = i(vsib)
  let vg  = v(xdac.vg)
  echo "trim_dac: code $c on1 $&ion op1 $&iop ib $&iib vg $&vg"
end
.endc
.end
