* ==============================================================================================
* lim_chain.spice  six limiter stages, their rssi detectors and estimated wire loads
* ==============================================================================================
* op1/on1 (stage 1 outputs) are ports for the trim DAC. Each stage is loaded by the next one; stage 6
* by the slicer and cmp_sa at the level above. Bias: ibpK is sunk from stage K's tail reference
* (lim_bias); each stage takes its bleed from its own tail.
.subckt lim_chain vdd vss ip in op1 on1 op on ibp1 ibp2 ibp3 ibp4 ibp5 ibp6 rsum
x1 vdd vss ip  in  op1 on1 ibp1 lim_stage1
x2 vdd vss op1 on1 o2p o2n ibp2 lim_stage
x3 vdd vss o2p o2n o3p o3n ibp3 lim_stage
x4 vdd vss o3p o3n o4p o4n ibp4 lim_stage
x5 vdd vss o4p o4n o5p o5n ibp5 lim_stage
x6 vdd vss o5p o5n op  on  ibp6 lim_stage

* ---- rssi detectors ----------------------------------------------------------------------------
* The detectors' tails are fingers of the 4u/1u reference of stages 2 to 6; stage 1's reference
* has 2u fingers, so the input detectors and stage 1's take their tail bias from ibp2.
xdi vdd vss ip  in  ibp2 isum rssi_det
xda vdd vss ip  in  ibp2 isum rssi_det_att
xd1 vdd vss op1 on1 ibp2 isum rssi_det
xd2 vdd vss o2p o2n ibp2 isum rssi_det
xd3 vdd vss o3p o3n ibp3 isum rssi_det
xd4 vdd vss o4p o4n ibp4 isum rssi_det
xd5 vdd vss o5p o5n ibp5 isum rssi_det
xd6 vdd vss op  on  ibp6 isum rssi_det
xm  vdd vss isum rsum rssi_mirror
.include wireload.spice
.ends
