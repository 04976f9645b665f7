# lim_chain: stage-1 tail short of headroom at ss 0 C, bandwidth short of 30 MHz at ss 85 C

Seen: chain_op at ss_0C_1v08 (first cut, schematic): the least Vds - Vdsat over the pairs and
tails was 17.8 mV, at stage 1's tail (16u/1u at 20 uA). Its input common mode is vcm, 440 mV
there, and the pair's source sat at 0.91 V of 1.08 V. chain_ac at ss_85C_1v08 gave 28.4 MHz
against the 30 MHz that the schematic must show so that the extracted chain keeps 25 MHz.

Cause: the tails were narrow for their current (Vsd,sat near 0.16 V at ss 0 C), and stages 2 to 6
ran 10 uA with 2.0 uA in each diode load, whose gm sets each stage's pole.

Fix: every tail and its reference doubled in width, ratio kept (stage 1: 4u and 32u, 20 uA).
Stages 2 to 6 raised to 12.5 uA (tail 5 times a reference of 4u), with the bleed at 1.5 times its
reference (3.75 uA), so each load carries 2.5 uA and the gain ratio holds. Measured after the
fix with `signoff sim` (chain_op, chain_ac; schematic with estimated wire loads): headroom
39.5 mV at ss_0C_1v08 (stage 3's tail), bandwidth 31.0 MHz at ss_85C_1v08, gain 41.9 dB at
ff_85C_1v32 and 52.7 dB at ss_0C_1v08; gm1 stays 217 uS at tt.
